// Power-up damping trim for one Curlew-IF section, clocked on the phie fall.
// After rst_n is released and synchronised, the inputs are muted and five ring-down trials
// of 20 slots set the trim code MSB first. Each trial quenches and kicks the resonator, then
// samples V1 and, 16 slots later, V2 on the comparator divider, and a high dec keeps the bit.
// After the last decision mute falls and done rises with the code held.

`timescale 1ns / 1ps
`default_nettype none

module cal_search (
    input  wire logic       clk,
    input  wire logic       rst_n,
    input  wire logic       dec,
    output logic            mute,
    output logic            quench,
    output logic            kick,
    output logic            sv1,
    output logic            sv2,
    output logic [4:0]      trim,
    output logic            done
);

    localparam int unsigned TRIALS      = 5;
    localparam int unsigned TRIAL_SLOTS = 20;
    localparam int unsigned QUENCH_END  = 3;   // quench in slots 0 to 2
    localparam int unsigned KICK_SLOT   = 3;
    localparam int unsigned V1_SLOT     = 7;
    // V2 falls in slot 23 of a trial, which is slot 3 of the next one, and the comparator
    // answer is read on the phie fall that ends slot 24
    localparam int unsigned V2_SLOT     = 3;
    localparam int unsigned DECIDE_SLOT = 5;

    logic [1:0] sync;
    logic       running;
    logic [2:0] trial;
    logic [4:0] step;
    logic [4:0] probe;

    // slot issued on this edge
    logic [2:0] trial_next;
    logic [4:0] step_next;
    logic       issue;
    logic       in_trial;
    logic       decide;
    logic       finish;

    always_comb begin
        if (!running) begin
            trial_next = '0;
            step_next  = '0;
        end else if (step == 5'(TRIAL_SLOTS - 1)) begin
            trial_next = trial + 3'd1;
            step_next  = '0;
        end else begin
            trial_next = trial;
            step_next  = step + 5'd1;
        end
    end

    assign issue    = sync[1] && !done;
    assign in_trial = trial_next < 3'(TRIALS);
    assign decide   = trial_next != '0 && step_next == 5'(DECIDE_SLOT);
    assign finish   = trial_next == 3'(TRIALS) && step_next == 5'(DECIDE_SLOT);

    // An output for slot s is valid from just after the phie fall that ends slot s-1
    // until just after the one that ends slot s.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync    <= '0;
            running <= 1'b0;
            trial   <= '0;
            step    <= '0;
            probe   <= 5'b10000;
            trim    <= 5'b10000;
            mute    <= 1'b0;
            quench  <= 1'b0;
            kick    <= 1'b0;
            sv1     <= 1'b0;
            sv2     <= 1'b0;
            done    <= 1'b0;
        end else begin
            sync <= {sync[0], 1'b1};

            if (issue) begin
                running <= 1'b1;
                trial   <= trial_next;
                step    <= step_next;

                mute   <= !finish;
                quench <= in_trial && step_next < 5'(QUENCH_END);
                kick   <= in_trial && step_next == 5'(KICK_SLOT);
                sv1    <= in_trial && step_next == 5'(V1_SLOT);
                sv2    <= trial_next != '0 && step_next == 5'(V2_SLOT);

                // resolve the trial bit and try the next one
                if (decide) begin
                    trim  <= (dec ? trim : trim & ~probe) | (probe >> 1);
                    probe <= probe >> 1;
                end

                if (finish)
                    done <= 1'b1;
            end
        end
    end

endmodule

`default_nettype wire
