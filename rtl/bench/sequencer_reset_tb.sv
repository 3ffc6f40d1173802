// Reset test of the sequencer: every output must be known from reset on, with q16 held still.

`timescale 1ns / 1ps

module sequencer_reset_tb;

    logic        rst_n;
    logic        sclk;
    logic        sdi;
    logic        load;
    logic        q16;
    logic        run;
    logic        en;
    logic [15:1] sel;
    logic [3:1]  trim;
    logic [1:0]  div;
    logic [2:0]  gap;
    logic        busy;
    logic        refused;

    sequencer dut (.*);

    int unknowns = 0;

    // Count the output bits that are x or z
    task automatic count(input string moment);
        logic [25:0] bits = {en, sel, trim, div, gap, busy, refused};
        int found = 0;
        for (int i = 0; i < 26; i++)
            found += bits[i] !== 1'b0 && bits[i] !== 1'b1;
        unknowns += found;
        $display("%s: %0d unknown outputs", moment, found);
    endtask

    task automatic tick();
        #10 sclk = 1'b1;
        #10 sclk = 1'b0;
    endtask

    // One q16 period with an sclk edge in each half, as while the ring runs
    task automatic q16_period();
        q16 = 1'b1;
        tick();
        q16 = 1'b0;
        tick();
    endtask

    task automatic send(input logic [11:0] bits);
        for (int i = 11; i >= 0; i--) begin
            sdi = bits[i];
            tick();
        end
        load = 1'b1;
        tick();
        load = 1'b0;
    endtask

    initial begin
        // rst_n falls 1 ns in, so that Icarus sees the edge that every flop's reset waits for
        #1 rst_n = 1'b0;
        #20 count("reset, every other input unknown");

        sclk = 1'b0;
        sdi = 1'b0;
        load = 1'b0;
        q16 = 1'b0;
        run = 1'b0;
        #20 count("reset, inputs known");

        rst_n = 1'b1;
        #20 count("reset released");

        repeat (4)
            tick();
        count("four sclk edges after release");

        send({1'b0, 6'd20, 2'b01, 3'd2});
        count("word with en low loaded");

        send({1'b1, 6'd40, 2'b00, 3'd5});
        tick();
        count("word with en high loaded, en risen, q16 still");

        // the takeover, then a word of one step
        run = 1'b1;
        repeat (6)
            q16_period();
        send({1'b1, 6'd41, 2'b00, 3'd5});
        count("word taken while running");
        for (int i = 0; i < 12 && busy !== 1'b0; i++)
            q16_period();
        count("walk reached, busy fallen");

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
