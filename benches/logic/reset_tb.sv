// Reset test of the search logic: rst_n low from time 0 with every register unknown
`timescale 1ns / 1ps
`default_nettype none

module reset_tb;

    localparam real SLOT = 35.05;
    localparam real PHIE_FALL = 31.85;   // within the slot, as in the clock deck
    localparam int RESET_SLOTS = 6;
    localparam int AFTER_SLOTS = 8;

    logic clk = 1'b0;
    logic rst_n;
    logic dec = 1'b0;
    wire mute, quench, kick, sv1, sv2, done;
    wire [4:0] trim;

    cal_search dut (
        .clk(clk), .rst_n(rst_n), .dec(dec),
        .mute(mute), .quench(quench), .kick(kick), .sv1(sv1), .sv2(sv2),
        .trim(trim), .done(done)
    );

    // phie
    initial begin
        #0.5;
        forever begin
            clk = 1'b1;
            #(PHIE_FALL - 0.5);
            clk = 1'b0;
            #(SLOT - PHIE_FALL + 0.5);
        end
    end

    // rst_n falls from unknown at time 0, after every process has started, because an
    // initialiser gives no edge and the RTL's asynchronous reset would wait for phie.
    // The release falls mid-slot, well clear of the phie fall.
    initial begin
        #0 rst_n = 1'b0;
        #(RESET_SLOTS * SLOT + 15.0);
        rst_n = 1'b1;
    end

    // every output, every 0.5 ns from just after time 0
    wire [10:0] outputs = {mute, quench, kick, sv1, sv2, trim, done};
    localparam logic [10:0] RESET_VALUE = 11'b00000_10000_0;
    string names[11] = '{"done", "trim[0]", "trim[1]", "trim[2]", "trim[3]", "trim[4]",
                         "sv2", "sv1", "kick", "quench", "mute"};
    logic [10:0] unknown = '0;
    logic [10:0] wrong = '0;
    logic value;

    initial begin
        #0.1;
        while ($realtime < (RESET_SLOTS + AFTER_SLOTS) * SLOT) begin
            for (int index = 0; index < 11; index++) begin
                value = outputs[index];
                if (value !== 1'b0 && value !== 1'b1 && !unknown[index]) begin
                    $display("unknown %s at %.2f ns", names[index], $realtime);
                    unknown[index] = 1'b1;
                end
                if (!rst_n && value !== RESET_VALUE[index] && !wrong[index]) begin
                    $display("%s is %b in reset at %.2f ns", names[index], value, $realtime);
                    wrong[index] = 1'b1;
                end
            end
            #0.5;
        end
        $display("unknown_outputs = %0d", $countones(unknown));
        $display("wrong_reset_outputs = %0d", $countones(wrong));
        $finish;
    end

endmodule

`default_nettype wire
