# =============================================================================
# sweep.tcl -- model spectra across the band at every corner
# =============================================================================
#
# Usage: tclsh model/sweep.tcl ?-run FOLDER? ?-label TEXT? ?-out FOLDER? ?-plot PNG?
#
# The model runs from the committed parameter sets, beside the ideal codes'
# figures. A sign-off run folder adds its transistor sines at fs x 11/128 and
# 29/64 to the table and plot.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools spectrum.tcl]
source [file join $root tools model.tcl]
source [file join $root benches sequences.tcl]

set corners {tt slow fast}
set points  256
set bins    {}
for {set bin 3} {$bin <= 123} {incr bin 8} {
    lappend bins $bin
}
set lead    [sequence::sine_lead]
set figures {sfdr_db sndr_db excess_sfdr_db}

# transistor benches by tone: bench, bin and points
set benches {sine {11 128} sine_nyquist {29 64}}

set corner_names {
    tt   "tt, 1.80 V, 27 C"
    slow "ss, 1.62 V, -40 C"
    fast "ff, 1.98 V, 125 C"
}
set colours {tt "#000000" slow "#1565c0" fast "#c62828"}

# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

# SFDR and SNDR of the ideal codes, whose excess figure is the ceiling
proc ideal_figures {bin} {
    global points lead
    set codes [sequence::sine_codes $points $bin 0.3]
    set result [spectrum::analyse $codes $bin]
    return [list [dict get $result sfdr_db] [dict get $result sndr_db] missing]
}

proc model_figures {parameters bin work} {
    global points lead
    set codes [sequence::sine $points $bin 0.3]
    set run [model::record $parameters $codes $lead $points $work tone_$bin]
    set samples [dict get $run samples]
    set record [lrange $codes [expr {$lead - 1}] [expr {$lead + $points - 1}]]
    set result [spectrum::analyse $samples $bin]
    set excess [spectrum::excess $samples [lrange $record 1 end] [lrange $record 0 end-1] $bin]
    return [list [dict get $result sfdr_db] [dict get $result sndr_db] \
        [dict get $excess excess_sfdr_db]]
}

# -----------------------------------------------------------------------------
# Transistors
# -----------------------------------------------------------------------------

# A figure that the run does not hold reads as missing, never as a number.
proc run_figures {run bench corner} {
    global figures
    set values [dict create]
    if {[file exists [file join $run spec $bench $corner command.log]]} {
        set values [model::bench_figures $run $bench $corner]
    }
    return [lmap name $figures {
        expr {[dict exists $values $name] ? [dict get $values $name] : "missing"}
    }]
}

# -----------------------------------------------------------------------------
# Plot
# -----------------------------------------------------------------------------

proc quoted {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

# Lines of at most width characters, as one gnuplot string
proc wrapped {text width} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    lappend lines $line
    return [join [lmap line $lines {quoted $line}] {."\n".}]
}

# Three panels against the output frequency, the model's corners as lines
# and the transistors of a run, where given, as squares named in the key.
# Figures missing from the run are listed under the panels.
proc plot {rows png script label run missing} {
    global corners corner_names colours figures
    set lines [list \
        "set terminal pngcairo noenhanced size 760,760 font \"sans,9\"" \
        "set output [quoted $png]" \
        "set grid lc rgb \"#d0d0d0\"" \
        "set key noautotitle"]

    # one datablock of model rows and one of transistor rows for each corner
    lappend lines "\$ideal << EOD"
    foreach row $rows {
        if {[lindex $row 0] eq "ideal"} {
            lappend lines [join [lrange $row 2 end] " "]
        }
    }
    lappend lines EOD
    foreach corner $corners {
        foreach source {model transistors} {
            lappend lines "\$${source}_$corner << EOD"
            foreach row $rows {
                lassign $row row_source row_corner
                if {$row_source eq $source && $row_corner eq $corner} {
                    lappend lines [join [lrange $row 2 end] " "]
                }
            }
            lappend lines EOD
        }
    }

    set title "Model from the committed parameter sets, 256-point records at 200 MS/s"
    lappend lines \
        "set multiplot layout 3,1 margins 0.10,0.70,0.13,0.94 spacing 0,0.04 title [quoted $title]" \
        "set xrange \[0:100\]" \
        "set offsets graph 0, graph 0, graph 0.08, graph 0.08" \
        "set datafile missing \"missing\""
    set titles {sfdr_db "SFDR (dB)" sndr_db "SNDR (dB)" excess_sfdr_db "Circuit-added spur, excess SFDR (dB)"}
    set column 2
    foreach figure $figures {
        set plots {}
        foreach corner $corners {
            set colour [quoted [dict get $colours $corner]]
            lappend plots "\$model_$corner using 1:$column with linespoints pt 7 ps 0.5 lw 1.2\
                lc rgb $colour title [quoted [dict get $corner_names $corner]]"
            if {$run ne ""} {
                lappend plots "\$transistors_$corner using 1:$column with points pt 4 ps 1.4 lw 1.5\
                    lc rgb $colour"
            }
        }
        if {$run ne ""} {
            lappend plots "keyentry with points pt 4 ps 1.4 lw 1.5 lc rgb \"#606060\"\
                title \"transistors\""
        }
        if {$figure ne "excess_sfdr_db"} {
            lappend plots "\$ideal using 1:$column with lines dt 2 lw 1.2 lc rgb \"#808080\"\
                title \"ideal codes\""
        }
        if {$figure eq "sfdr_db"} {
            lappend lines "set key at screen 0.73, screen 0.94 left top Left reverse samplen 2 spacing 1.3"
            if {$run ne ""} {
                lappend lines "set label 1 [wrapped "Transistors from $label" 36] at screen 0.74,\
                    screen 0.80 left font \",8\""
            }
        } else {
            lappend lines "unset key" "unset label 1"
        }
        if {$figure eq "excess_sfdr_db"} {
            lappend lines "set xlabel \"Output frequency (MHz)\"" "set format x \"%g\""
            if {[llength $missing] > 0} {
                lappend lines "set label 2 [wrapped "Not in the run, so not drawn: [join $missing {; }]" 120]\
                    at screen 0.02, screen 0.05 left font \",8\""
            }
        } else {
            lappend lines "unset xlabel" "set format x \"\""
        }
        lappend lines \
            "set ylabel [quoted [dict get $titles $figure]]" \
            "plot [join $plots ", \\\n     "]"
        incr column
    }
    lappend lines "unset multiplot"

    set channel [open $script w]
    puts $channel [join $lines \n]
    close $channel
    if {[catch {exec gnuplot $script 2>@1} message]} {
        error "gnuplot failed on $script: $message"
    }
}

# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

set options [dict create -run "" -label "" -out [file join $root build sweep] -plot ""]
foreach {name value} $argv {
    if {![dict exists $options $name]} {
        puts stderr "sweep.tcl: unknown option '$name'"
        exit 1
    }
    dict set options $name $value
}
set run [dict get $options -run]
set label [dict get $options -label]
if {$label eq ""} {
    set label "run in $run"
}
set out [dict get $options -out]
file mkdir $out

if {[catch {
    set rows {}
    foreach bin $bins {
        lappend rows [list ideal codes [expr {200.0 * $bin / $points}] {*}[ideal_figures $bin]]
    }
    foreach corner $corners {
        set parameters [model::read_parameters [file join $root model dalsteer_$corner.par]]
        foreach bin $bins {
            set frequency [expr {200.0 * $bin / $points}]
            lappend rows [list model $corner $frequency {*}[model_figures $parameters $bin \
                [file join $out work $corner]]]
        }
    }
    if {$run ne ""} {
        if {![file isdirectory [file join $run spec]]} {
            error "$run is not a sign-off run folder (no spec folder)"
        }
        foreach corner $corners {
            dict for {bench tone} $benches {
                lassign $tone bin count
                lappend rows [list transistors $corner [expr {200.0 * $bin / $count}] \
                    {*}[run_figures $run $bench $corner]]
            }
        }
    }

    set table [list [join {source corner frequency_mhz sfdr_db sndr_db excess_sfdr_db} \t]]
    foreach row $rows {
        lappend table [join [lmap value $row {
            expr {[string is double -strict $value] ? [format %.4f $value] : $value}
        }] \t]
    }
    set channel [open [file join $out sweep.tsv] w]
    puts $channel [join $table \n]
    close $channel
    puts [join $table \n]

    set missing {}
    foreach row [lsearch -all -inline -index 0 $rows transistors] {
        set absent [lmap name $figures value [lrange $row 3 end] {
            if {$value ne "missing"} continue
            set name
        }]
        if {[llength $absent] > 0} {
            lappend missing [format "%s at %s, %.1f MHz" [join $absent {, }] [lindex $row 1] [lindex $row 2]]
            puts "not in $run: [lindex $missing end], left out of the plot"
        }
    }
    if {[dict get $options -plot] ne ""} {
        plot $rows [dict get $options -plot] [file join $out sweep.gp] $label $run $missing
    }
} message]} {
    puts stderr "sweep.tcl: $message"
    exit 1
}
