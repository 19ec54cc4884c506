# =============================================================================
# plots.tcl -- datasheet plots from a sign-off run folder
# =============================================================================
#
# Usage: tclsh doc/plots.tcl RUN ?-label TEXT? ?-out FOLDER? ?-work FOLDER?
#
# The PNGs in doc/ that this script writes are committed beside it. Every
# figure on them comes from the project's own procedures in tools/.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools spectrum.tcl]
source [file join $root tools model.tcl]
source [file join $root benches sequences.tcl]

set corners {tt slow fast}
set corner_names {
    tt   "tt, 1.80 V, 27 C"
    slow "ss, 1.62 V, -40 C"
    fast "ff, 1.98 V, 125 C"
}
set colours {tt "#000000" slow "#1565c0" fast "#c62828"}

# -----------------------------------------------------------------------------
# Gnuplot input
# -----------------------------------------------------------------------------

proc quoted {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

proc terminal {png} {
    return [list \
        "set terminal pngcairo noenhanced size 640,400 font \"sans,9\"" \
        "set output [quoted $png]" \
        "set grid lc rgb \"#d0d0d0\"" \
        "set key noautotitle"]
}

# A datablock of rows, one list per row, with an empty list for a break.
proc datablock {name rows} {
    set lines [list "\$$name << EOD"]
    foreach row $rows {
        lappend lines [join [lmap value $row {format %.6g $value}] " "]
    }
    lappend lines EOD
    return $lines
}

proc render {script lines} {
    set channel [open $script w]
    puts $channel [join $lines \n]
    close $channel
    if {[catch {exec gnuplot $script 2>@1} message]} {
        error "gnuplot failed on $script: $message"
    }
}

proc need {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    return $path
}

# -----------------------------------------------------------------------------
# Sine spectrum
# -----------------------------------------------------------------------------

set sine_points 128
set sine_cycles 11
set floor_db -110.0

# Bins relative to the tone, and the SFDR of the same powers
proc spectrum_rows {powers} {
    global sine_cycles floor_db
    set tone [lindex $powers $sine_cycles-1]
    set rows {}
    set bin 0
    foreach power $powers {
        incr bin
        set level $floor_db
        if {$power > 0.0} {
            set level [expr {max($floor_db, 10.0 * log10($power / $tone))}]
        }
        lappend rows [list $bin $level]
    }
    set spur [tcl::mathfunc::max {*}[lreplace $powers $sine_cycles-1 $sine_cycles-1]]
    return [list $rows [expr {10.0 * log10($tone / $spur)}]]
}

proc sine_spectrum {path} {
    global sine_points sine_cycles
    set codes [sequence::sine $sine_points $sine_cycles 0.3]
    set result [spectrum::measure $path $codes [sequence::sine_lead] $sine_points $sine_cycles]
    return [spectrum_rows [dict get $result powers]]
}

# The model's spectrum from the parameters that the run's block runs gave,
# with the period means of its closed form, or from its waveform in a run
# that kept no parameters. Empty when the run holds neither.
proc model_spectrum {folder work} {
    global sine_points sine_cycles
    set parameters [file join $folder model.parameters]
    if {[file exists $parameters]} {
        set codes [sequence::sine $sine_points $sine_cycles 0.3]
        set record [model::record [model::read_parameters $parameters] $codes [sequence::sine_lead] \
            $sine_points $work [file tail [file dirname $folder]]_[file tail $folder]]
        return [spectrum_rows [spectrum::powers [dict get $record samples]]]
    }
    if {[file exists [file join $folder model_wave.txt]]} {
        return [sine_spectrum [file join $folder model_wave.txt]]
    }
    return {}
}

proc plot_spectrum {run label work png} {
    global corners corner_names colours floor_db sine_points
    set lines [terminal $png]
    set plots {}
    set missing {}

    # corners side by side within each bin
    set offsets {tt 0.0 slow -0.35 fast 0.35}
    set bin_mhz [expr {200.0 / $sine_points}]

    foreach corner $corners {
        set folder [file join $run spec sine $corner]
        lassign [sine_spectrum [need [file join $folder wave.txt]]] rows sfdr
        lappend lines {*}[datablock transistor_$corner $rows]
        set x "(\$1 * $bin_mhz + [dict get $offsets $corner])"
        lappend plots "\$transistor_$corner using $x:($floor_db):(0):(\$2 - $floor_db)\
            with vectors nohead lw 1.5 lc rgb [quoted [dict get $colours $corner]]\
            title [quoted [format "%s, transistors, SFDR %.2f dB" \
                [dict get $corner_names $corner] $sfdr]]"

        set model [model_spectrum $folder [file join $work model]]
        if {[llength $model] > 0} {
            lassign $model rows sfdr
            lappend lines {*}[datablock model_$corner $rows]
            lappend plots "\$model_$corner using $x:2 with points pt 6 ps 0.7\
                lc rgb [quoted [dict get $colours $corner]]\
                title [quoted [format "%s, model, SFDR %.2f dB" \
                    [dict get $corner_names $corner] $sfdr]]"
        } else {
            lappend missing $corner
        }
    }

    # room above the tone for one key line per curve
    if {[llength $missing] > 0} {
        set note "model not shown at [join $missing {, }], no model parameters or waveform in this run"
        lappend plots "keyentry with points pt 6 ps 0.7 lc rgb \"#808080\" title [quoted $note]"
    }
    lappend lines \
        "set title [quoted "Sine at fs x 11/128, 200 MS/s, transistors with extracted array and model ($label)"]" \
        "set xlabel \"Frequency (MHz)\"" \
        "set ylabel \"Power relative to the tone (dB)\"" \
        "set xrange \[0:101\]" \
        "set yrange \[$floor_db:[expr {5 + 10 * [llength $plots]}]\]" \
        "set ytics -100, 20, 0" \
        "set key top right box opaque samplen 1 spacing 1.2" \
        "set arrow 1 from graph 0, first -50 to graph 1, first -50 nohead dt 2 lc rgb \"#808080\"" \
        "set label 2 \"SFDR limit, 50 dB\" at first 60, first -45 left tc rgb \"#606060\"" \
        "plot [join $plots ", \\\n     "]"
    render [file join $work sine_spectrum.gp] $lines
}

# -----------------------------------------------------------------------------
# Static linearity
# -----------------------------------------------------------------------------

proc plot_linearity {run label work png} {
    set folders [glob -nocomplain -type d [file join $run spec linearity slow_sample_*]]
    set folders [lsort -dictionary $folders]
    if {[llength $folders] == 0} {
        error "no linearity samples in [file join $run spec linearity]"
    }

    set inl_rows {}
    set dnl_rows {}
    foreach folder $folders {
        set currents [model::read_currents [need [file join $folder group_currents.txt]]]
        set result [linearity::analyse \
            [model::transfer $currents [file join $work model [file tail $folder]]]]
        dict for {code value} [dict get $result inl] {
            lappend inl_rows [list $code $value]
        }
        dict for {code value} [dict get $result dnl] {
            lappend dnl_rows [list $code $value]
        }
        lappend inl_rows {}
        lappend dnl_rows {}
    }

    set count [llength $folders]
    set lines [terminal $png]
    lappend lines {*}[datablock inl $inl_rows] {*}[datablock dnl $dnl_rows]
    lappend lines \
        "set multiplot title [quoted "INL and DNL of $count mismatch samples at the slow corner ($label)"]" \
        "set xrange \[0:255\]" \
        "set xtics 32" \
        "set yrange \[-0.6:0.6\]" \
        "set ytics 0.25" \
        "set lmargin 10" \
        "set arrow 1 from graph 0, first 0.5 to graph 1, first 0.5 nohead dt 2 lc rgb \"#808080\"" \
        "set arrow 2 from graph 0, first -0.5 to graph 1, first -0.5 nohead dt 2 lc rgb \"#808080\"" \
        "set origin 0, 0.47" \
        "set size 1, 0.47" \
        "set format x \"\"" \
        "set ylabel \"INL (LSB)\"" \
        "set bmargin 0.5" \
        "set tmargin 1" \
        "set label 1 \"0.5 LSB limit\" at graph 0.02, graph 0.86 left tc rgb \"#606060\"" \
        "plot \$inl using 1:2 with steps lw 1 lc rgb \"#1565c0\"" \
        "set origin 0, 0.0" \
        "set size 1, 0.49" \
        "set format x \"%g\"" \
        "set xlabel \"Code\"" \
        "set ylabel \"DNL (LSB)\"" \
        "set tmargin 0.5" \
        "set bmargin 3" \
        "plot \$dnl using 1:2 with impulses lw 1 lc rgb \"#1565c0\"" \
        "unset multiplot"
    render [file join $work linearity.gp] $lines
}

# -----------------------------------------------------------------------------
# Steps against the retiming edge
# -----------------------------------------------------------------------------

# Rows of time from the edge (ns) and output in LSB above level0
proc step_rows {time vd edge level0 lsb from to} {
    set start [expr {$edge + $from}]
    set stop [expr {$edge + $to}]
    set rows {}
    foreach t $time v $vd {
        if {$t >= $start && $t <= $stop} {
            lappend rows [list [expr {1e9 * ($t - $edge)}] [expr {($v - $level0) / $lsb}]]
        }
    }
    return $rows
}

proc step_index {codes from to} {
    for {set k 1} {$k < [llength $codes]} {incr k} {
        if {[lindex $codes $k-1] == $from && [lindex $codes $k] == $to} {
            return $k
        }
    }
    error "no $from -> $to step in the codes"
}

proc plot_settle {run label work png} {
    global corners corner_names colours
    set codes [sequence::settle]
    set k [step_index $codes 0 255]
    set lines [terminal $png]
    set full {}
    set error {}
    foreach corner $corners {
        lassign [wave::run [need [file join $run spec settle $corner wave.txt]]] time vd edges period
        set levels [wave::levels $time $vd $edges $period]
        if {[llength $levels] <= $k} {
            error "settle run at $corner ends before the full-scale step settles"
        }
        set lsb [expr {([lindex $levels $k] - [lindex $levels $k-1]) / 255.0}]
        set rows [step_rows $time $vd [lindex $edges $k] [lindex $levels $k-1] $lsb -0.5e-9 4.5e-9]
        lappend lines {*}[datablock settle_$corner $rows]
        set style "with lines lw 1.2 lc rgb [quoted [dict get $colours $corner]]"
        lappend full "\$settle_$corner using 1:2 $style title [quoted [dict get $corner_names $corner]]"
        lappend error "\$settle_$corner using 1:(\$2 - 255) $style"
    }
    lappend lines \
        "set multiplot layout 1,2 title [quoted "Full-scale step, code 0 to 255, extracted array ($label)"]" \
        "set xlabel \"Time from the retiming edge (ns)\"" \
        "set xrange \[-0.5:4.5\]" \
        "set ylabel \"Output (LSB)\"" \
        "set yrange \[-10:270\]" \
        "set key bottom right box opaque samplen 2" \
        "plot [join $full ", \\\n     "]" \
        "unset key" \
        "set ylabel \"Output - code 255 (LSB)\"" \
        "set yrange \[-3:3\]" \
        "set arrow 1 from graph 0, first 0.5 to graph 1, first 0.5 nohead dt 2 lc rgb \"#808080\"" \
        "set arrow 2 from graph 0, first -0.5 to graph 1, first -0.5 nohead dt 2 lc rgb \"#808080\"" \
        "set arrow 3 from first 2.5, graph 0 to first 2.5, graph 1 nohead dt 3 lc rgb \"#808080\"" \
        "set label 1 \"0.5 LSB band, 2.5 ns limit\" at graph 0.97, graph 0.94 right tc rgb \"#606060\"" \
        "plot [join $error ", \\\n     "]" \
        "unset multiplot"
    render [file join $work settle.gp] $lines
}

proc plot_midscale {run label work png} {
    global corners corner_names colours
    set codes [sequence::glitch]
    set reference [step_index $codes 64 72]
    set k [step_index $codes 127 128]
    set lines [terminal $png]
    set plots {}
    foreach corner $corners {
        lassign [wave::run [need [file join $run spec glitch $corner wave.txt]]] time vd edges period
        set levels [wave::levels $time $vd $edges $period]
        if {[llength $levels] <= $k} {
            error "glitch run at $corner ends before the 127 to 128 step settles"
        }

        # LSB from the 8-code reference step of the same run, as the glitch figure takes it
        set lsb [expr {([lindex $levels $reference] - [lindex $levels $reference-1]) / 8.0}]
        set rows [step_rows $time $vd [lindex $edges $k] [lindex $levels $k-1] $lsb -0.5e-9 4.5e-9]
        lappend lines {*}[datablock midscale_$corner $rows]
        lappend plots "\$midscale_$corner using 1:2 with lines lw 1.2\
            lc rgb [quoted [dict get $colours $corner]] title [quoted [dict get $corner_names $corner]]"
    }
    lappend lines \
        "set title [quoted "Midscale step, code 127 to 128, extracted array ($label)"]" \
        "set xlabel \"Time from the retiming edge (ns)\"" \
        "set xrange \[-0.5:4.5\]" \
        "set ylabel \"Output - code 127 (LSB)\"" \
        "set yrange \[-1:1.8\]" \
        "set key top right box opaque samplen 2" \
        "set object 1 rect from first 1.0, graph 0 to first 2.5, graph 1 behind fc rgb \"#f0f0f0\" fs solid noborder" \
        "set label 1 \"tail window\" at first 1.75, graph 0.06 center tc rgb \"#606060\"" \
        "set arrow 1 from graph 0, first 1 to graph 1, first 1 nohead dt 2 lc rgb \"#808080\"" \
        "plot [join $plots ", \\\n     "]"
    render [file join $work midscale.gp] $lines
}

# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

wave::main {
    set options [wave::options $argv {-label "" -out "" -work "" -only ""}]
    set run [dict get $options file]
    if {![file isdirectory [file join $run spec]]} {
        error "$run is not a sign-off run folder (no spec folder)"
    }
    set label [dict get $options -label]
    if {$label eq ""} {
        set label "run in $run"
    }
    set out [dict get $options -out]
    if {$out eq ""} {
        set out [file join $root doc]
    }
    set work [dict get $options -work]
    if {$work eq ""} {
        set work [file join $root build plots]
    }
    file mkdir $out $work

    # -only draws some of the plots, for a run that holds only some benches
    set plots {sine_spectrum plot_spectrum linearity plot_linearity
               fullscale_step plot_settle midscale_step plot_midscale}
    set names [dict keys $plots]
    if {[dict get $options -only] ne ""} {
        set names [split [dict get $options -only] ,]
        foreach name $names {
            if {![dict exists $plots $name]} {
                error "no plot '$name' (have [join [dict keys $plots] {, }])"
            }
        }
    }

    set figures {}
    foreach name $names {
        [dict get $plots $name] $run $label $work [file join $out $name.png]
        lappend figures ${name}_kb [expr {[file size [file join $out $name.png]] / 1024}]
    }
    set figures
}
