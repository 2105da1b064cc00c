// Model image test: one tone into the section with the search logic held in reset (code 16)
//   +curlew_if_params=PATH +wave=PATH +stop_ns=T +tone_hz=F +tone_v=A +onset_ns=T
`timescale 1ns / 1fs

module image_tb;

    localparam real VCM = 0.55;
    localparam real STEP_NS = 0.1;
    localparam real PI = 3.14159265358979;

    logic phi1, phi2, phi3, phie;
    real inp, inn, outp, outn;
    logic dec, done;
    logic mute, quench, kick, sv1, sv2;
    logic [4:0] trim;
    real stop_ns, tone_hz, tone_v, onset_ns;

    curlew_clocks clocks (.phi1, .phi2, .phi3, .phie);

    cal_search logic_core (
        .clk(phie), .rst_n(1'b0), .dec, .mute, .quench, .kick, .sv1, .sv2, .trim, .done
    );

    curlew_if dut (
        .phi1, .phi2, .phi3, .phie, .inp, .inn, .outp, .outn,
        .lg_mute(mute), .lg_quench(quench), .lg_kick(kick), .lg_sv1(sv1), .lg_sv2(sv2),
        .lg_trim(trim), .dec
    );

    curlew_wave wave (.phie, .outp, .outn, .inp, .inn, .done);

    initial begin
        if (!$value$plusargs("stop_ns=%f", stop_ns))
            $fatal(1, "image_tb: no +stop_ns=T");
        if (!$value$plusargs("tone_hz=%f", tone_hz) || !$value$plusargs("tone_v=%f", tone_v))
            $fatal(1, "image_tb: no +tone_hz=F +tone_v=A");
        if (!$value$plusargs("onset_ns=%f", onset_ns) || onset_ns <= 0.0)
            $fatal(1, "image_tb: no +onset_ns=T");
    end

    // differential tone of amplitude A, updated every 0.1 ns
    // A raised-cosine onset keeps the start from ringing the section at 10.7 MHz, which
    // would otherwise sit on the image for many time constants.
    initial begin
        real t, envelope, half;
        inp = VCM;
        inn = VCM;
        #0;
        forever begin
            t = $realtime;
            envelope = t < onset_ns ? 0.5 * (1.0 - $cos(PI * t / onset_ns)) : 1.0;
            half = envelope * tone_v * $sin(2.0 * PI * tone_hz * t * 1.0e-9) / 2.0;
            inp = VCM + half;
            inn = VCM - half;
            #(STEP_NS);
        end
    end

    initial begin
        #1;
        #(stop_ns - $realtime);
        if (trim !== 5'd16 || done !== 1'b0)
            $fatal(1, "image_tb: the logic in reset holds code %0d, done %b", trim, done);
        $display("code = %0d", trim);
        $finish;
    end

endmodule
