// Self-checking bench of the search logic around one model section
//   +curlew_if_params=PATH  the section (read by the model)
//   +reset_at=SLOT          pull rst_n low again in that slot of the search (default: never)
`timescale 1ns / 1fs
`default_nettype none

module logic_tb;

    localparam real SLOT = 35.05;
    localparam int SYNC_SLOTS = 2;
    localparam int TRIALS = 5;
    localparam int TRIAL_SLOTS = 20;
    localparam int DONE_SLOT = TRIALS * TRIAL_SLOTS + 5;   // the issue that raises done
    localparam int CYCLE_LIMIT = 128;
    localparam int RESET_SLOTS = 4;
    localparam int HOLD_SLOTS = 12;                         // slots checked after done
    localparam int TIMEOUT_SLOTS = 400;

    // clocks and section
    logic phi1, phi2, phi3, phie;
    curlew_clocks clocks (.phi1(phi1), .phi2(phi2), .phi3(phi3), .phie(phie));

    logic rst_n;
    logic mute, quench, kick, sv1, sv2, done;
    logic [4:0] trim;
    logic dec;
    real inp, inn, outp, outn;

    cal_search search (
        .clk(phie), .rst_n(rst_n), .dec(dec),
        .mute(mute), .quench(quench), .kick(kick), .sv1(sv1), .sv2(sv2),
        .trim(trim), .done(done)
    );

    // The standard-cell buffers to the switch drivers delay every output a little.
    logic lg_mute, lg_quench, lg_kick, lg_sv1, lg_sv2;
    logic [4:0] lg_trim;
    assign #0.3 {lg_mute, lg_quench, lg_kick, lg_sv1, lg_sv2, lg_trim} =
        {mute, quench, kick, sv1, sv2, trim};

    curlew_if section (
        .phi1(phi1), .phi2(phi2), .phi3(phi3), .phie(phie),
        .inp(inp), .inn(inn), .outp(outp), .outn(outn),
        .lg_mute(lg_mute), .lg_quench(lg_quench), .lg_kick(lg_kick),
        .lg_sv1(lg_sv1), .lg_sv2(lg_sv2), .lg_trim(lg_trim), .dec(dec)
    );

    // no input signal, both sides at the section's common mode
    initial begin
        inp = 0.55;
        inn = 0.55;
    end

    int failures = 0;
    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("FAIL %s at %.2f ns", what, $realtime);
    endtask

    // reset, release, and the optional second reset mid-search
    int reset_at;
    int releases = 0;
    realtime released_at;
    initial begin
        if (!$value$plusargs("reset_at=%d", reset_at))
            reset_at = -1;
        #0 rst_n = 1'b0;
        #(3 * SLOT + 15.0);
        rst_n = 1'b1;
        released_at = $realtime;
        releases++;
        if (reset_at >= 0) begin
            #((SYNC_SLOTS + 1 + reset_at) * SLOT);
            rst_n = 1'b0;
            #(RESET_SLOTS * SLOT);
            rst_n = 1'b1;
            released_at = $realtime;
            releases++;
        end
    end

    // plan of the slot issued on the j-th phie fall after the synchroniser, or -1 before it
    function automatic logic [5:0] planned(input int j);
        int trial, step;
        if (j < 0)
            return 6'b000000;
        if (j >= DONE_SLOT)
            return 6'b000001;
        trial = j / TRIAL_SLOTS;
        step = j % TRIAL_SLOTS;
        // {mute, quench, kick, sv1, sv2, done}
        // slots 0 to 4 after the last trial only take its V2 and decision
        return {1'b1, trial < TRIALS && step < 3, trial < TRIALS && step == 3,
                trial < TRIALS && step == 7, trial >= 1 && step == 3, 1'b0};
    endfunction

    // every slot: outputs against the plan, 2 ns after the phie fall
    int falls = 0;
    int done_slots = 0;
    logic [4:0] held;
    real cycles = -1;
    logic [5:0] expected, actual;

    always @(negedge phie) begin
        if (rst_n)
            falls++;
        else
            falls = 0;
        #2.0;
        actual = {mute, quench, kick, sv1, sv2, done};
        // a reduction gives x for any unknown bit, where Icarus's $isunknown did not
        if ((^{actual, trim}) === 1'bx || falls > 0 && (^dec) === 1'bx)
            fail($sformatf("unknown output %b trim %b dec %b", actual, trim, dec));
        if (!rst_n) begin
            if (actual !== 6'b000000 || trim !== 5'd16)
                fail($sformatf("in reset: outputs %b trim %0d", actual, trim));
        end else begin
            expected = planned(falls - SYNC_SLOTS - 1);
            if (actual !== expected)
                fail($sformatf("slot %0d: mute quench kick sv1 sv2 done %b, planned %b",
                    falls - SYNC_SLOTS - 1, actual, expected));
            if (falls - SYNC_SLOTS - 1 < 0 && trim !== 5'd16)
                fail($sformatf("trim %0d before the search", trim));
        end
    end

    // done within the cycle limit, code held afterwards
    // The code is taken 2 ns after done rises, since in the zero-delay netlist done can
    // rise a delta before the last decision reaches trim.
    always @(posedge done) begin
        cycles = ($realtime - released_at) / SLOT;
        if (cycles > CYCLE_LIMIT)
            fail($sformatf("done after %.2f cycles", cycles));
        #2.0;
        held = trim;
    end

    always @(negedge phie) begin
        if (done === 1'b1 && rst_n) begin
            #2.5;
            if (trim !== held)
                fail($sformatf("trim moved from %0d to %0d after done", held, trim));
            done_slots++;
            if (done_slots == HOLD_SLOTS)
                finish();
        end
    end

    initial begin
        #(TIMEOUT_SLOTS * SLOT);
        fail("done never rose");
        finish();
    end

    task automatic finish();
        if (releases != (reset_at >= 0 ? 2 : 1))
            fail($sformatf("%0d releases of rst_n before the end", releases));
        $display("code = %0d", trim);
        $display("cycles = %.2f", cycles);
        $display("failures = %0d", failures);
        $finish;
    endtask

endmodule

`default_nettype wire
