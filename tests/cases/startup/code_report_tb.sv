// Drives the search wrapper with a fixed answer pattern and checks its code file
`timescale 1ns / 1ps

module code_report_tb;
    logic clk = 1'b1;
    logic rst_n = 1'b0;
    logic dec = 1'b0;
    logic [10:0] dout;
    integer decisions = 0;
    integer file;
    integer code;

    cal_search_cosim dut (.din({clk, rst_n, dec}), .dout(dout));

    always #17.525 clk = ~clk;

    // a mixed answer pattern, so that the code is neither 0 nor 31
    always @(negedge dout[7]) begin
        dec <= (decisions == 0 || decisions == 2 || decisions == 3);
        decisions = decisions + 1;
    end

    initial begin
        #100 rst_n = 1'b1;
        wait (dout[0]);
        file = $fopen("search_code.txt", "r");
        if (file != 0) begin
            $display("FAIL code file written before the phie fall after done");
            $finish;
        end
        repeat (2) @(negedge clk);
        #1;
        file = $fopen("search_code.txt", "r");
        if (file == 0) begin
            $display("FAIL no code file");
            $finish;
        end
        if ($fscanf(file, "%d", code) != 1) begin
            $display("FAIL code file unreadable");
            $finish;
        end
        $display("trim %0d file %0d", dout[5:1], code);
        $finish;
    end
endmodule
