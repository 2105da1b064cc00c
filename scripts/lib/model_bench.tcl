# Model runs in Icarus and the figures that compare them with the transistors

package require Tcl 8.6

namespace eval model_bench {}

# Model Q against the transistor Q at the same code, in percent of the transistor Q
proc model_bench::q_error_pct {q_model q_transistor} {
    foreach value [list $q_model $q_transistor] {
        if {![string is double -strict $value] || $value <= 0.0 || $value == Inf} {
            error "Q '$value' is not a positive finite number"
        }
    }
    expr {100.0 * abs($q_model - $q_transistor) / $q_transistor}
}

# Compile a testbench with the model, the clocks and the wave writer
proc model_bench::build {root output testbench {more {}}} {
    set sources [list \
        [file join $root model curlew_if.sv] \
        [file join $root benches model clocks.sv] \
        [file join $root benches model wave.sv] \
        [file join $root benches model $testbench.sv]]
    foreach path $more {
        lappend sources [file join $root $path]
    }
    if {[catch {exec iverilog -g2012 -o $output {*}$sources 2>@1} message]} {
        error "iverilog $testbench: $message"
    }
    return $output
}

# Run a compiled testbench; returns what it printed. A $fatal ends vvp with a non-zero status.
proc model_bench::run {program arguments} {
    if {[catch {exec vvp -n $program {*}$arguments 2>@1} output]} {
        error "vvp [file tail $program]: $output"
    }
    if {[regexp -line {^(FATAL|ERROR|VVP error).*$} $output line]} {
        error "vvp [file tail $program]: $line"
    }
    return $output
}
