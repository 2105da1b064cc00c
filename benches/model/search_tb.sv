// Model search with rtl/cal_search.sv, then one or two tones, which run from the start
// while the search mutes the input
//   +curlew_if_params=PATH +wave=PATH +stop_ns=T +tone1_hz=F +tone1_v=A [+tone2_hz=F +tone2_v=A]
`timescale 1ns / 1fs

module search_tb;

    localparam real VCM = 0.55;
    localparam real RELEASE_NS = 100.0;
    localparam real STEP_NS = 0.1;
    localparam real PI = 3.14159265358979;

    logic phi1, phi2, phi3, phie;
    real inp, inn, outp, outn;
    logic rst_n, dec, done;
    logic mute, quench, kick, sv1, sv2;
    logic [4:0] trim;
    real stop_ns, tone1_hz, tone1_v, tone2_hz, tone2_v;

    curlew_clocks clocks (.phi1, .phi2, .phi3, .phie);

    cal_search logic_core (
        .clk(phie), .rst_n, .dec, .mute, .quench, .kick, .sv1, .sv2, .trim, .done
    );

    curlew_if dut (
        .phi1, .phi2, .phi3, .phie, .inp, .inn, .outp, .outn,
        .lg_mute(mute), .lg_quench(quench), .lg_kick(kick), .lg_sv1(sv1), .lg_sv2(sv2),
        .lg_trim(trim), .dec
    );

    curlew_wave wave (.phie, .outp, .outn, .inp, .inn, .done);

    initial begin
        if (!$value$plusargs("stop_ns=%f", stop_ns))
            $fatal(1, "search_tb: no +stop_ns=T");
        if (!$value$plusargs("tone1_hz=%f", tone1_hz) || !$value$plusargs("tone1_v=%f", tone1_v))
            $fatal(1, "search_tb: no +tone1_hz=F +tone1_v=A");
        if (!$value$plusargs("tone2_hz=%f", tone2_hz))
            tone2_hz = 0.0;
        if (!$value$plusargs("tone2_v=%f", tone2_v))
            tone2_v = 0.0;
        rst_n = 1'b0;
        #(RELEASE_NS);
        rst_n = 1'b1;
    end

    // differential tones, amplitude A each, updated every 0.1 ns
    initial begin
        real t, half;
        forever begin
            t = $realtime * 1.0e-9;
            half = (tone1_v * $sin(2.0 * PI * tone1_hz * t)
                    + tone2_v * $sin(2.0 * PI * tone2_hz * t)) / 2.0;
            inp = VCM + half;
            inn = VCM - half;
            #(STEP_NS);
        end
    end

    initial begin
        #1;
        #(stop_ns - $realtime);
        if (done !== 1'b1)
            $fatal(1, "search_tb: the search has not finished by %0.1f ns", stop_ns);
        $display("code = %0d", trim);
        $finish;
    end

endmodule
