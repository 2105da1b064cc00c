#!/usr/bin/env tclsh
# Datasheet plots from the bench folders of one signoff run, drawn by gnuplot
#   tclsh scripts/datasheet.tcl --run build/signoff/curlew_if --label "CI 7, commit 1234abc" [--out doc/plots]

set here [file dirname [file normalize [info script]]]
source [file join $here lib samples.tcl]
package require cmdline

set corners {tt ss_cold ss_hot ff_hot}

proc bench_folder {run bench corner} {
    set folder [file join $run spec $bench $corner]
    if {![file isdirectory $folder]} {
        error "the run has no folder $folder"
    }
    return $folder
}

proc write_rows {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

proc gnuplot {work name script} {
    set path [file join $work $name.gp]
    set channel [open $path w]
    puts $channel $script
    close $channel
    if {[catch {exec gnuplot $path 2>@1} message]} {
        error "gnuplot on $name: $message"
    }
}

proc header {png label title} {
    return [string cat \
        "set terminal pngcairo size 800,520 font 'DejaVu Sans,10'\n" \
        "set output '$png'\n" \
        "set title \"$title\"\n" \
        "set label 1 \"scripts/datasheet.tcl, $label\" at screen 0.01,0.98 font ',8' tc rgb '#606060'\n" \
        "set termoption noenhanced\n" \
        "set grid\n" \
        "set key top right\n"]
}

# OTA loop gain and phase, both readout loads, every corner
proc plot_loop {run work out label} {
    set plots {}
    foreach corner $::corners {
        set path [file join [bench_folder $run dmloop $corner] loop.txt]
        set wave [samples::read_wrdata $path {frequency loop_db loop_deg loopl_db loopl_deg}]
        set rows {}
        foreach f [dict get $wave frequency] g [dict get $wave loop_db] p [dict get $wave loop_deg] \
            gl [dict get $wave loopl_db] pl [dict get $wave loopl_deg] {
            lappend rows [list $f $g $p $gl $pl]
        }
        write_rows [file join $work loop_$corner.dat] $rows
        lappend plots $corner
    }
    set png [file join $out ota_loop.png]
    set script [header $png $label "OTA differential loop gain, readout configuration, OTA extracted"]
    append script "set logscale x\nset format x '10^{%L}'\nset xlabel 'frequency (Hz)'\n"
    append script "set ylabel 'loop gain (dB)'\nset y2label 'phase (deg)'\nset ytics nomirror\nset y2tics\n"
    append script "set yrange \[-40:80\]\nset y2range \[-200:0\]\n"
    set lines {}
    set colour 1
    foreach corner $plots {
        set dat [file join $work loop_$corner.dat]
        lappend lines "'$dat' using 1:2 with lines lc $colour lw 2 title '$corner gain, heavy load'"
        lappend lines "'$dat' using 1:3 axes x1y2 with lines lc $colour dt 2 title '$corner phase, heavy load'"
        incr colour
    }
    append script "plot [join $lines {, }]\n"
    gnuplot $work ota_loop $script
    return $png
}

# Row figures of the run, by row and corner, from signoff's spec/values.csv
proc row_values {run} {
    set path [file join $run spec values.csv]
    if {![file readable $path]} {
        error "the run has no $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with signoff's header"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] row where value
        dict set values $row $where $value
    }
    return $values
}

proc row_value {values row corner} {
    if {![dict exists $values $row $corner]} {
        error "the run has no figure of row $row at $corner"
    }
    return [dict get $values $row $corner]
}

# Trimmed ring-down: the output samples at phie fall after done, one panel a corner
proc plot_ringdown {run work out label} {
    set values [row_values $run]
    set png [file join $out ringdown.png]
    set script [header $png $label ""]
    append script "set multiplot layout 2,2 title 'Ring-down after the search, output samples at phie fall, OTA extracted'\n"
    append script "set xlabel 'time after done (us)'\nset ylabel 'differential output (V)'\nset key off\n"
    foreach corner $::corners {
        set path [file join [bench_folder $run startup $corner] search wave.txt]
        set wave [samples::read_wrdata $path {time v(phie) v(outp) v(outn) v(done)}]
        set times [dict get $wave time]
        lassign [samples::slot_instants $wave 0 [lindex $times end] v(done)] instants rate
        set output [samples::difference \
            [samples::values_at $times [dict get $wave v(outp)] $instants] \
            [samples::values_at $times [dict get $wave v(outn)] $instants]]
        set start [lindex $instants 0]
        set rows {}
        foreach t $instants v $output {
            lappend rows [list [expr {($t - $start) * 1e6}] $v]
        }
        set dat [file join $work ringdown_$corner.dat]
        write_rows $dat $rows
        set q [format %.2f [row_value $values q_trimmed $corner]]
        append script "set title '$corner, Q $q'\n"
        append script "plot '$dat' using 1:2 with impulses lc 1 lw 1, '' using 1:2 with points pt 7 ps 0.3 lc 1\n"
    }
    append script "unset multiplot\n"
    gnuplot $work ringdown $script
    return $png
}

# Printed figures of a command bench's run, from its command.log
proc printed {folder} {
    set path [file join $folder command.log]
    if {![file readable $path]} {
        error "the run has no $path"
    }
    set channel [open $path r]
    set result [dict create]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]
            && [string is double -strict $value]} {
            dict set result $name $value
        }
    }
    close $channel
    return $result
}

proc parameter {path key} {
    if {![file readable $path]} {
        error "the run has no $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    foreach line $lines {
        if {[lindex $line 0] eq $key} {
            return [lrange $line 1 end]
        }
    }
    error "$path has no key $key"
}

# Worst figure of a row over every place the run judged it (samples included)
proc row_worst {values row pick} {
    if {![dict exists $values $row]} {
        error "the run has no figure of row $row"
    }
    return [tcl::mathfunc::$pick {*}[dict values [dict get $values $row]]]
}

# Model response of three sections in cascade, and of one, from the cascade's pulse response
proc plot_response {run work out label} {
    set values [row_values $run]
    set folder [bench_folder $run model tt]
    set wave [samples::read_wrdata [file join $folder model cascade.txt] \
        {time v(phie) v(outp) v(outn) v(inp) v(inn)}]
    set times [dict get $wave time]
    lassign [samples::slot_instants $wave 1.9e-6 [lindex $times end] ""] instants rate
    foreach side {in out} {
        set samples($side) [samples::difference \
            [samples::values_at $times [dict get $wave v(${side}p)] $instants] \
            [samples::values_at $times [dict get $wave v(${side}n)] $instants]]
        set first [lindex $samples($side) 0]
        set samples($side) [lmap value $samples($side) {expr {$value - $first}}]
    }
    set rows {}
    for {set frequency 8.0e6} {$frequency <= 13.4e6} {set frequency [expr {$frequency + 20e3}]} {
        lassign [samples::transform $instants $samples(in) $frequency] xr xi
        lassign [samples::transform $instants $samples(out) $frequency] yr yi
        set input [expr {hypot($xr, $xi)}]
        if {$input <= 0.0} {
            error "the cascade's input has no content at $frequency Hz"
        }
        set cascade [expr {20.0 * log10(hypot($yr, $yi) / $input)}]
        lappend rows [list [expr {$frequency / 1e6}] $cascade [expr {$cascade / 3.0}]]
    }
    set dat [file join $work response.dat]
    write_rows $dat $rows
    set image [row_worst $values image min]

    set png [file join $out response.png]
    set script [header $png $label "Model response at tt at the code of its search, output samples at phie fall"]
    append script "set xlabel 'frequency (MHz)'\nset ylabel 'gain (dB)'\nset yrange \[-110:10\]\n"
    append script "set object 1 rect from 10.6,-110 to 10.8,10 fc rgb '#d8e8ff' fs solid 0.6 noborder behind\n"
    append script "set label 2 '+-100 kHz' at 10.7,5 center\n"
    append script "set arrow 3 from 8.32,-[format %.1f $image] to 8.32,0 nohead dt 2 lc rgb '#c00000'\n"
    append script "set label 4 \"8.32 MHz input: image at 10.7 MHz [format %.1f $image] dB below it\\n(image bench, worst of its samples)\" at 8.4,-[format %.1f [expr {$image + 3}]] left tc rgb '#c00000'\n"
    append script "plot '$dat' using 1:3 with lines lw 2 lc 1 title 'one section', "
    append script "'' using 1:2 with lines lw 2 lc 2 title 'three in cascade', "
    append script "'-' using 1:2 with points pt 7 ps 1.2 lc rgb '#c00000' title 'image'\n"
    append script "8.32 -[format %.3f $image]\ne\n"
    gnuplot $work response $script
    return $png
}

# Q against trim code from the capacitor ratio of C1 by code, with the ring-downs on transistors
proc plot_q_code {run work out label} {
    set values [row_values $run]
    set lines {}
    set points {}
    set colour 1
    foreach corner $::corners {
        set path [file join [bench_folder $run model $corner] model_params.txt]
        set c1 [parameter $path c1]
        set c2 [parameter $path c2]
        set c2_mean 0.0
        foreach value $c2 {
            set c2_mean [expr {$c2_mean + $value / [llength $c2]}]
        }
        set rows {}
        set code 0
        foreach value $c1 {
            lappend rows [list $code [expr {1.5 * acos(-1) / -log($c2_mean / ($value + $c2_mean))}]]
            incr code
        }
        set dat [file join $work q_code_$corner.dat]
        write_rows $dat $rows
        lappend lines "'$dat' using 1:2 with lines lw 2 lc $colour title '$corner, capacitor ratio'"

        set trimmed [dict get [printed [bench_folder $run startup $corner]] code]
        set measured [list [list 16 [row_value $values q_untrimmed $corner]] \
            [list [expr {round($trimmed)}] [row_value $values q_trimmed $corner]]]
        set dat [file join $work q_measured_$corner.dat]
        write_rows $dat $measured
        lappend points "'$dat' using 1:2 with points pt 7 ps 1.2 lc $colour title '$corner, ring-down at code 16 and after the search'"
        incr colour
    }
    set png [file join $out q_code.png]
    set script [header $png $label "Section Q against trim code"]
    append script "set xlabel 'trim code'\nset ylabel 'Q'\nset xrange \[0:31\]\n"
    append script "set object 1 rect from 0,25.2 to 31,30.8 fc rgb '#e0f0e0' fs solid 0.6 noborder behind\n"
    append script "plot [join [concat $lines $points] {, }]\n"
    gnuplot $work q_code $script
    return $png
}

proc main {argv} {
    set options {
        {run.arg   "" "signoff run folder, e.g. build/signoff/curlew_if"}
        {label.arg "" "name of the run for the plots' footnote"}
        {out.arg   "doc/plots" "folder for the PNG files"}
    }
    array set option [cmdline::getoptions argv $options "--run FOLDER --label TEXT"]
    foreach name {run label} {
        if {$option($name) eq ""} { error "missing --$name" }
    }
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed"
    }
    set work [file join build datasheet]
    file mkdir $work $option(out)
    foreach plot {plot_loop plot_ringdown plot_response plot_q_code} {
        puts "wrote [$plot $option(run) $work $option(out) $option(label)]"
    }
}

if {[catch {main $argv} message]} {
    puts stderr "datasheet: $message"
    exit 1
}
