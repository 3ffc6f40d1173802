// The sequencer takes a 12-bit control word from the three-wire port and drives en and the codes of the analog
// blocks. A word loaded while the ring is stopped goes straight to the direct registers, which drive the outputs
// until the q16 domain has copied them after the next start. While the ring runs, a word crosses into the q16
// domain by one request toggle and is walked there one step per q16 cycle, in an order that keeps every
// intermediate setting of ring code, divide ratio and gap code legal. The acknowledge toggle returns only once the
// walk has reached the word, so busy covers the whole walk.

`timescale 1ns / 1ps

module sequencer (
    input  logic        rst_n,
    input  logic        sclk,
    input  logic        sdi,
    input  logic        load,
    input  logic        q16,
    input  logic        run,
    output logic        en,
    output logic [15:1] sel,
    output logic [3:1]  trim,
    output logic [1:0]  div,
    output logic [2:0]  gap,
    output logic        busy,
    output logic        refused
);

    `include "legality.svh"

    localparam logic [5:0] SLOWEST_CODE = 6'd63;
    localparam logic [1:0] DIVIDE_16 = 2'b11;

    function automatic logic [15:1] coarse_bits(input logic [3:0] coarse);
        for (int k = 1; k <= 15; k++)
            coarse_bits[k] = int'(coarse) >= k;
    endfunction

    function automatic logic [3:1] fine_bits(input logic [1:0] fine);
        for (int k = 1; k <= 3; k++)
            fine_bits[k] = int'(fine) >= k;
    endfunction

    // Port domain (sclk)
    logic [1:0]  port_reset;
    logic        port_rst_n;
    logic [11:0] shift;
    logic [1:0]  run_sync;
    logic [1:0]  acknowledge_sync;
    logic        enable;
    logic        arm;
    logic        direct;
    logic        request;
    logic        refusal;
    logic [5:0]  direct_code;
    logic [1:0]  direct_div;
    logic [2:0]  direct_gap;
    logic [15:1] direct_sel;
    logic [3:1]  direct_trim;
    logic [10:0] shadow;

    logic        word_en;
    logic [5:0]  word_code;
    logic [1:0]  word_div;
    logic [2:0]  word_gap;
    logic        word_legal;
    logic        stopped;
    logic        stopping;
    logic        pending;

    // q16 domain
    logic        ring_clear_n;
    logic [1:0]  ring_reset;
    logic        ring_rst_n;
    logic [1:0]  request_sync;
    logic        acknowledge;
    logic        taken;
    logic        settled;
    logic        reached;
    logic        copied;
    logic        owned;
    logic [5:0]  ring_code;
    logic [1:0]  ring_div;
    logic [2:0]  ring_gap;
    logic [15:1] ring_sel;
    logic [3:1]  ring_trim;
    logic [5:0]  target_code;
    logic [1:0]  target_div;
    logic [2:0]  target_gap;
    logic [5:0]  next_code;
    logic [1:0]  next_div;
    logic [2:0]  next_gap;

    // Port domain

    always_ff @(posedge sclk or negedge rst_n)
        if (!rst_n)
            port_reset <= 2'b00;
        else
            port_reset <= {port_reset[0], 1'b1};

    assign port_rst_n = port_reset[1];

    assign {word_en, word_code, word_div, word_gap} = shift;
    assign word_legal = {1'b0, word_code} >= min_code(word_div, word_gap);

    assign stopped  = !enable && !run_sync[1];
    assign stopping = !enable && run_sync[1];
    assign pending  = enable && (request != acknowledge_sync[1]);

    always_ff @(posedge sclk or negedge port_rst_n)
        if (!port_rst_n) begin
            shift            <= '0;
            run_sync         <= 2'b00;
            acknowledge_sync <= 2'b00;
            enable           <= 1'b0;
            arm              <= 1'b0;
            direct           <= 1'b1;
            request          <= 1'b0;
            refusal          <= 1'b0;
            direct_code      <= SLOWEST_CODE;
            direct_div       <= DIVIDE_16;
            direct_gap       <= 3'd0;
            direct_sel       <= coarse_bits(SLOWEST_CODE[5:2]);
            direct_trim      <= fine_bits(SLOWEST_CODE[1:0]);
            shadow           <= '0;
        end else begin
            run_sync         <= {run_sync[0], run};
            acknowledge_sync <= {acknowledge_sync[0], acknowledge};

            if (!load) begin
                shift <= {shift[10:0], sdi};

                // en follows a direct write one edge later, once the codes have settled
                if (arm) begin
                    enable <= 1'b1;
                    arm    <= 1'b0;
                    direct <= 1'b0;
                end

            // stop while running, with the codes refused
            end else if (enable && !word_en) begin
                enable  <= 1'b0;
                refusal <= 1'b1;

            // direct write while the ring is stopped
            end else if (stopped && word_legal) begin
                direct_code <= word_code;
                direct_div  <= word_div;
                direct_gap  <= word_gap;
                direct_sel  <= coarse_bits(word_code[5:2]);
                direct_trim <= fine_bits(word_code[1:0]);
                direct      <= 1'b1;
                arm         <= word_en;
                refusal     <= 1'b0;

                // The q16 domain is held in reset from here to en, so the handshake starts afresh.
                request          <= 1'b0;
                acknowledge_sync <= 2'b00;

            // transfer while running
            end else if (enable && word_legal && !pending) begin
                shadow  <= {word_code, word_div, word_gap};
                request <= !request;
                refusal <= 1'b0;

            end else begin
                refusal <= 1'b1;
            end
        end

    // q16 domain

    // A direct write holds this domain in reset until en rises. q16 is stopped over that time, so the release
    // cannot meet a q16 edge.
    assign ring_clear_n = rst_n && !direct;

    always_ff @(posedge q16 or negedge ring_clear_n)
        if (!ring_clear_n)
            ring_reset <= 2'b00;
        else
            ring_reset <= {ring_reset[0], 1'b1};

    assign ring_rst_n = ring_reset[1];

    assign reached = {ring_code, ring_div, ring_gap} == {target_code, target_div, target_gap};

    // next step towards the target
    always_comb begin
        next_code = ring_code;
        next_div  = ring_div;
        next_gap  = ring_gap;
        if (target_gap < ring_gap)
            next_gap = target_gap;
        else if (target_code > ring_code)
            next_code = ring_code + 6'd1;
        else if (target_div > ring_div)
            next_div = ring_div + 2'd1;
        else if (target_code < ring_code)
            next_code = ring_code - 6'd1;
        else if (target_div < ring_div)
            next_div = ring_div - 2'd1;
        else
            next_gap = target_gap;
    end

    always_ff @(posedge q16 or negedge ring_rst_n)
        if (!ring_rst_n) begin
            request_sync <= 2'b00;
            acknowledge  <= 1'b0;
            taken        <= 1'b0;
            settled      <= 1'b0;
            copied       <= 1'b0;
            owned        <= 1'b0;
            ring_code    <= SLOWEST_CODE;
            ring_div     <= DIVIDE_16;
            ring_gap     <= 3'd0;
            ring_sel     <= coarse_bits(SLOWEST_CODE[5:2]);
            ring_trim    <= fine_bits(SLOWEST_CODE[1:0]);
            target_code  <= SLOWEST_CODE;
            target_div   <= DIVIDE_16;
            target_gap   <= 3'd0;
        end else begin
            request_sync <= {request_sync[0], request};

            // take over the direct codes, which hold still while the ring runs
            if (!owned) begin
                ring_code   <= direct_code;
                ring_div    <= direct_div;
                ring_gap    <= direct_gap;
                ring_sel    <= coarse_bits(direct_code[5:2]);
                ring_trim   <= fine_bits(direct_code[1:0]);
                target_code <= direct_code;
                target_div  <= direct_div;
                target_gap  <= direct_gap;
                copied      <= 1'b1;
                owned       <= copied;

            end else begin
                // The shadow register holds still until the acknowledge has returned. We acknowledge two q16 edges
                // after the last step. The code register beside the ring takes the codes at the falling edge after
                // it, the divider's select lands at the end of that q16 cycle, and the non-overlap generator hands
                // a new gap code from one delay path to the other within the next clk period, so at /16 every
                // block runs at the word's codes by the second edge.
                if (request_sync[1] != acknowledge) begin
                    if (!taken) begin
                        {target_code, target_div, target_gap} <= shadow;
                        taken <= 1'b1;
                    end else if (reached && !settled) begin
                        settled <= 1'b1;
                    end else if (reached) begin
                        acknowledge <= !acknowledge;
                        taken       <= 1'b0;
                        settled     <= 1'b0;
                    end
                end

                ring_code <= next_code;
                ring_div  <= next_div;
                ring_gap  <= next_gap;
                ring_sel  <= coarse_bits(next_code[5:2]);
                ring_trim <= fine_bits(next_code[1:0]);
            end
        end

    // Outputs

    // owned rises at a q16 edge one cycle after the copy, when both sides hold equal codes, and falls only while
    // the ring is stopped, so the mux never passes a mixture to the outputs while the ring runs.
    assign sel  = owned ? ring_sel  : direct_sel;
    assign trim = owned ? ring_trim : direct_trim;
    assign div  = owned ? ring_div  : direct_div;
    assign gap  = owned ? ring_gap  : direct_gap;

    assign en      = enable;
    assign busy    = arm || pending || stopping;
    assign refused = refusal;

endmodule
