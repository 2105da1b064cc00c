// Slot clocks for model testbenches, with the edge times of benches/common/clocks.sp
`timescale 1ns / 1fs

module curlew_clocks #(
    parameter real SLOT  = 35.05,
    parameter real EDGE  = 0.2,
    parameter real GAP   = 0.5,
    parameter real EARLY = 3.0
) (
    output logic phi1,
    output logic phi2,
    output logic phi3,
    output logic phie
);

    // edges at the middle of the SPICE sources' 0.2 ns ramps
    localparam real RISE      = GAP + EDGE / 2.0;
    localparam real PHIE_FALL = SLOT - EARLY - EDGE / 2.0;
    localparam real PHI_FALL  = SLOT - GAP - EDGE / 2.0;

    initial begin
        phi1 = 1'b0;
        phi2 = 1'b0;
        phi3 = 1'b0;
        phie = 1'b0;
    end

    initial begin : slots
        int slot;
        slot = 0;
        forever begin
            #(RISE);
            phie = 1'b1;
            case (slot % 3)
                0: phi1 = 1'b1;
                1: phi2 = 1'b1;
                default: phi3 = 1'b1;
            endcase

            #(PHIE_FALL - RISE);
            phie = 1'b0;

            #(PHI_FALL - PHIE_FALL);
            phi1 = 1'b0;
            phi2 = 1'b0;
            phi3 = 1'b0;

            #(SLOT - PHI_FALL);
            slot++;
        end
    end

endmodule
