// Model ring-down at a fixed code: the burst of benches/ringdown.sp, then the section rings
//   +curlew_if_params=PATH +wave=PATH +code=N +stop_ns=T
`timescale 1ns / 1fs

module ringdown_tb;

    localparam real VCM = 0.55;
    localparam real BURST_START_NS = 200.0;
    localparam real BURST_HZ = 10.7e6;
    localparam real BURST_AMPLITUDE = 0.2;
    localparam real STEP_NS = 0.1;

    logic phi1, phi2, phi3, phie;
    real inp, inn, outp, outn;
    logic dec;
    logic [4:0] code;
    real stop_ns;
    int code_value;

    curlew_clocks clocks (.phi1, .phi2, .phi3, .phie);

    curlew_if dut (
        .phi1, .phi2, .phi3, .phie, .inp, .inn, .outp, .outn,
        .lg_mute(1'b0), .lg_quench(1'b0), .lg_kick(1'b0), .lg_sv1(1'b0), .lg_sv2(1'b0),
        .lg_trim(code), .dec
    );

    curlew_wave wave (.phie, .outp, .outn, .inp, .inn, .done(1'b0));

    // five cycles of the burst, updated every 0.1 ns
    initial begin
        real t, burst_end, half;
        if (!$value$plusargs("code=%d", code_value) || code_value < 0 || code_value > 31)
            $fatal(1, "ringdown_tb: +code=N takes a code from 0 to 31");
        if (!$value$plusargs("stop_ns=%f", stop_ns))
            $fatal(1, "ringdown_tb: no +stop_ns=T");
        code = code_value[4:0];
        inp = VCM;
        inn = VCM;
        burst_end = BURST_START_NS + 5.0e9 / BURST_HZ;
        if (stop_ns <= burst_end)
            $fatal(1, "ringdown_tb: +stop_ns=%0g ends before the burst does", stop_ns);
        #(BURST_START_NS);
        while ($realtime < burst_end) begin
            #(STEP_NS);
            t = $realtime < burst_end ? ($realtime - BURST_START_NS) * 1.0e-9 : 0.0;
            half = BURST_AMPLITUDE / 2.0 * $sin(2.0 * 3.14159265358979 * BURST_HZ * t);
            inp = VCM + half;
            inn = VCM - half;
        end
        #(stop_ns - $realtime);
        $finish;
    end

endmodule
