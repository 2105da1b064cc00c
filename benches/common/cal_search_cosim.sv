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

endmodule
