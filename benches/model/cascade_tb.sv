// Three model sections in cascade at one code, driven by a single input sample
//   +curlew_if_params=PATH +wave=PATH +code=N +stop_ns=T
// The wave file holds the first section's input and the third section's output.
`timescale 1ns / 1fs

module cascade_tb;

    localparam real VCM = 0.55;
    localparam real PULSE_NS = 2000.0;
    localparam real PULSE_V = 0.1;

    logic phi1, phi2, phi3, phie;
    real inp, inn;
    real outp [3];
    real outn [3];
    logic dec [3];
    logic [4:0] code;
    int code_value;
    real stop_ns;

    curlew_clocks clocks (.phi1, .phi2, .phi3, .phie);

    curlew_if first (
        .phi1, .phi2, .phi3, .phie, .inp, .inn, .outp(outp[0]), .outn(outn[0]),
        .lg_mute(1'b0), .lg_quench(1'b0), .lg_kick(1'b0), .lg_sv1(1'b0), .lg_sv2(1'b0),
        .lg_trim(code), .dec(dec[0])
    );

    curlew_if second (
        .phi1, .phi2, .phi3, .phie, .inp(outp[0]), .inn(outn[0]), .outp(outp[1]), .outn(outn[1]),
        .lg_mute(1'b0), .lg_quench(1'b0), .lg_kick(1'b0), .lg_sv1(1'b0), .lg_sv2(1'b0),
        .lg_trim(code), .dec(dec[1])
    );

    curlew_if third (
        .phi1, .phi2, .phi3, .phie, .inp(outp[1]), .inn(outn[1]), .outp(outp[2]), .outn(outn[2]),
        .lg_mute(1'b0), .lg_quench(1'b0), .lg_kick(1'b0), .lg_sv1(1'b0), .lg_sv2(1'b0),
        .lg_trim(code), .dec(dec[2])
    );

    curlew_wave wave (.phie, .outp(outp[2]), .outn(outn[2]), .inp, .inn, .done(1'b0));

    // one slot of input, from the middle of a slot to the middle of the next, so exactly one
    // phie fall samples it
    initial begin
        if (!$value$plusargs("code=%d", code_value) || code_value < 0 || code_value > 31)
            $fatal(1, "cascade_tb: +code=N takes a code from 0 to 31");
        if (!$value$plusargs("stop_ns=%f", stop_ns))
            $fatal(1, "cascade_tb: no +stop_ns=T");
        code = code_value[4:0];
        inp = VCM;
        inn = VCM;
        #(PULSE_NS);
        inp = VCM + PULSE_V / 2.0;
        inn = VCM - PULSE_V / 2.0;
        #(35.05);
        inp = VCM;
        inn = VCM;
        #(stop_ns - $realtime);
        $finish;
    end

endmodule
