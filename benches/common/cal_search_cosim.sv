// d_cosim wrapper for cal_search, one input and one output vector
`timescale 1ns / 1ps

module cal_search_cosim (
    input  wire [2:0]  din,     // {clk, rst_n, dec}
    output wire [10:0] dout     // {mute, quench, kick, sv1, sv2, trim[4:0], done}
);

    cal_search core (
        .clk    (din[2]),
        .rst_n  (din[1]),
        .dec    (din[0]),
        .mute   (dout[10]),
        .quench (dout[9]),
        .kick   (dout[8]),
        .sv1    (dout[7]),
        .sv2    (dout[6]),
        .trim   (dout[5:1]),
        .done   (dout[0])
    );

    // The code goes to a file one phie fall after done rises, once trim is settled, so that
    // the start-up command can begin its drift ring-down before the search deck ends.
    logic reported = 1'b0;

    always @(negedge din[2]) begin
        if (dout[0] && !reported) begin : report
            integer file;
            reported = 1'b1;
            file = $fopen("search_code.txt", "w");
            $fdisplay(file, "%0d", dout[5:1]);
            $fclose(file);
        end
    end

endmodule
