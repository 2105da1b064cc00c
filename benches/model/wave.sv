// Wave file of a model testbench in the wrdata layout that scripts/lib/samples.tcl reads
`timescale 1ns / 1fs

module curlew_wave #(
    parameter real LEVEL = 1.2
) (
    input logic phie,
    input real  outp,
    input real  outn,
    input real  inp,
    input real  inn,
    input logic done
);

    int file;
    string path;

    function automatic real level(input logic bit_value);
        return bit_value === 1'b1 ? LEVEL : 0.0;
    endfunction

    task automatic row(input real time_ns, input logic clock);
        $fdisplay(file, "%.6e %.6e %.9e %.9e %.9e %.9e %.6e", time_ns * 1.0e-9, level(clock),
                  outp, outn, inp, inn, level(done));
    endtask

    initial begin
        if (!$value$plusargs("wave=%s", path))
            $fatal(1, "curlew_wave: no +wave=PATH");
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "curlew_wave: cannot write %s", path);
        $fdisplay(file, "time v(phie) v(outp) v(outn) v(inp) v(inn) v(done)");
    end

    // Two rows at each phie edge, one at either level, so that the mid-level crossing falls
    // exactly on the edge. Their values are taken 1 ps after it, once every block has moved.
    always @(phie) begin : edge_rows
        real edge_time;
        logic previous;
        edge_time = $realtime;
        previous = !phie;
        if (phie !== 1'b0 && phie !== 1'b1)
            disable edge_rows;
        if (edge_time == 0.0)
            previous = phie;
        #0.001;
        row(edge_time, previous);
        row(edge_time, phie);
    end

    final
        $fclose(file);

endmodule
