// -----------------------------------------------------------------------------
// ctrl_burst_tb.sv  conversion control with en lowered inside a frame
// -----------------------------------------------------------------------------
`timescale 1ns/1ps
module ctrl_burst_tb;

    logic       clk = 1'b0, rst_n = 1'b0, en = 1'b0, q = 1'b0;
    logic [9:0] b, d;
    logic       trk, hold, zero, rst, cen, eoc;
    real        vin;
    int         eocs = 0, errors = 0;
    logic [9:0] codes [0:7];

    sar10_ctrl dut (.*);

    always #416.667 clk = ~clk;

    // comparator: keep the trial bit while the input lies above the code
    always @(negedge clk) if (cen) q <= (vin * 1024.0 > b);

    always @(posedge clk) begin
        #1;
        if (eoc) begin
            codes[eocs] = d;
            eocs++;
        end
    end

    initial begin
        vin = 0.3;
        #1000 rst_n = 1'b1;
        en = 1'b1;

        // two frames; en falls in C5 of the second
        wait (eocs == 1);
        vin = 0.7;
        repeat (6) @(posedge clk);
        #100 en = 1'b0;
        repeat (30) @(posedge clk);
        #1;

        if (eocs != 2) begin
            $display("ERROR %0d codes presented, not 2", eocs);
            errors++;
        end
        if (codes[0] != 10'd307 || codes[1] != 10'd716) begin
            $display("ERROR codes %0d and %0d, not 307 and 716", codes[0], codes[1]);
            errors++;
        end
        if (trk || hold || !zero || !rst || eoc || d != 10'd716) begin
            $display("ERROR idle state trk=%b hold=%b zero=%b rst=%b eoc=%b d=%0d", trk, hold, zero, rst, eoc, d);
            errors++;
        end
        $display("codes %0d %0d presented %0d errors %0d", codes[0], codes[1], eocs, errors);
        $finish;
    end

endmodule
