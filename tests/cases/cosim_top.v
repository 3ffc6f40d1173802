`timescale 1ns / 1ps
// The host of anaphix/cosim.py beside a behavioural ring, printing the codes at every load
module cosim_top;
    reg q16 = 1'b0;
    reg run = 1'b0;
    wire en_n, busy, refused;
    wire [15:1] sel_n;
    wire [3:1] trim_n;
    wire [1:0] div_n;
    wire [2:0] gap_n;

    chain_logic host(.q16(q16), .run(run), .en_n(en_n), .sel1_n(sel_n[1]), .sel2_n(sel_n[2]), .sel3_n(sel_n[3]),
                     .sel4_n(sel_n[4]), .sel5_n(sel_n[5]), .sel6_n(sel_n[6]), .sel7_n(sel_n[7]), .sel8_n(sel_n[8]),
                     .sel9_n(sel_n[9]), .sel10_n(sel_n[10]), .sel11_n(sel_n[11]), .sel12_n(sel_n[12]),
                     .sel13_n(sel_n[13]), .sel14_n(sel_n[14]), .sel15_n(sel_n[15]), .trim1_n(trim_n[1]),
                     .trim2_n(trim_n[2]), .trim3_n(trim_n[3]), .div0_n(div_n[0]), .div1_n(div_n[1]),
                     .gap0_n(gap_n[0]), .gap1_n(gap_n[1]), .gap2_n(gap_n[2]), .busy(busy), .refused(refused));

    function integer code(input [15:1] sel, input [3:1] trim);
        integer k;
        begin
            code = 0;
            for (k = 1; k <= 15; k = k + 1)
                code = code + 4 * sel[k];
            for (k = 1; k <= 3; k = k + 1)
                code = code + trim[k];
        end
    endfunction

    task show(input [8*8:1] moment);
        $display("%0s code %0d div %0d gap %0d refused %b", moment, code(~sel_n, ~trim_n), ~div_n, ~gap_n, refused);
    endtask

    always @(negedge en_n)
        #1.3 run = 1'b1;

    always @(posedge run)
        forever #20 q16 = !q16;

    always @(posedge busy)
        if (run)
            show("load");

    initial begin
        #20000;
        show("end");
        $finish;
    end
endmodule
