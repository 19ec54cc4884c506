# =============================================================================
# convergence.tcl -- CI against tightened time-step control, bench by bench
# =============================================================================
#
# Usage: tclsh tools/convergence.tcl -run FILE -out TABLE ?-corners tt,slow,fast?
#        ?-benches NAME,...? FOLDER ...   (the spec folders of signoff sim's outputs)

source [file join [file dirname [info script]] wave.tcl]

namespace eval convergence {
    # limits of the sign-off rows
    variable limits {
        fullscale.error_pct  max 5
        settle.time_ns       max 2.5
        settle.s_min_v       min 0.5
        glitch.ratio         max 2
        glitch.tail_lsb      max 0.1
        ramp.min_step_lsb    min 0
        ramp.dnl_lsb         max 0.5
        sine.power_mw        max 11
    }

    # allowed move, as a share of the CI run's margin
    variable share 0.1

    # spectral records, in LSB of the CI run's fit
    variable record_rms_lsb  0.02
    variable record_max_lsb  0.05
    variable clock_spread_ps 3

    # The ramp runs at tt only, in the four segments of its rows.
    variable benches {
        fullscale    {figures {error_pct}}
        settle       {figures {time_ns s_min_v}}
        glitch       {figures {ratio tail_lsb}}
        ramp         {figures {min_step_lsb dnl_lsb} corners {tt} segments {0 1 2 3}}
        sine         {record 1 figures {power_mw}}
        sine_nyquist {record 1 figures {}}
    }

    # suffix of the tightened twin of each bench
    variable tight_suffix _tight
}

# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------

# signoff sim keeps each run in OUT/spec/BENCH/CORNER, or in
# OUT/spec/BENCH/CORNER_segment_S.0 for a point of an --at sweep. The folders
# given are OUT/spec.
proc convergence::run_folder {outs bench corner {segment ""}} {
    set name $corner
    if {$segment ne ""} {
        append name _segment_[format %.1f $segment]
    }
    set found {}
    foreach out $outs {
        set folder [file join $out $bench $name]
        if {[file isdirectory $folder]} {
            lappend found $folder
        }
    }
    if {[llength $found] == 0} {
        error "no run of $bench at $name in [join $outs {, }]"
    }
    if {[llength $found] > 1} {
        error "more than one run of $bench at $name: [join $found {, }]"
    }
    return [lindex $found 0]
}

# Every "name = value" line of a run: a command bench's output, or a deck's
# ngspice log and the output of its post script. ngspice follows a measure's
# value with from=, to= or at=, so only the first field counts.
proc convergence::figures {folder} {
    set logs {}
    if {[file exists [file join $folder command.log]]} {
        lappend logs [file join $folder command.log]
    } else {
        foreach name {run.log post.log} {
            if {[file exists [file join $folder $name]]} {
                lappend logs [file join $folder $name]
            }
        }
    }
    if {[llength $logs] == 0} {
        error "$folder holds no command.log, run.log or post.log"
    }

    set figures [dict create]
    foreach log $logs {
        foreach line [split [wave::text $log] \n] {
            if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)} $line -> name value]} {
                dict lappend figures [string tolower $name] [list $value $log]
            }
        }
    }
    return $figures
}

proc convergence::figure {figures folder name} {
    if {![dict exists $figures $name]} {
        error "no figure $name in $folder"
    }
    set values {}
    foreach entry [dict get $figures $name] {
        lassign $entry text log
        set value [wave::number $text]
        if {$value eq ""} {
            error "$log: $name is not a number: '$text'"
        }
        lappend values $value
    }
    if {[llength [lsort -real -unique $values]] > 1} {
        error "$folder prints $name more than once, as [join $values {, }]"
    }
    return [lindex $values 0]
}

# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

# Reads samples.txt: comments, one "# lsb_v VALUE" line, then "INDEX CODE
# SAMPLE_V" for each period of the record, indices counting up from 0.
proc convergence::record {path} {
    set lsb ""
    set codes {}
    set samples {}
    set row 0
    foreach line [split [wave::text $path] \n] {
        incr row
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^\s*#\s*lsb_v\M(.*)$} $line -> text]} {
            if {$lsb ne ""} {
                error "$path line $row: a second lsb_v"
            }
            set lsb [wave::number [string trim $text]]
            if {$lsb eq "" || $lsb <= 0.0} {
                error "$path line $row: lsb_v is not a positive number: '[string trim $text]'"
            }
            continue
        }
        if {[string match #* [string trimleft $line]]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "$path line $row: expected INDEX CODE SAMPLE_V, got '$line'"
        }
        lassign $fields index code sample
        if {![regexp {^[0-9]+$} $index] || [scan $index %d] != [llength $samples]} {
            error "$path line $row: index '$index' where [llength $samples] is due"
        }
        if {![regexp {^[0-9]+$} $code] || [scan $code %d] > 255} {
            error "$path line $row: code '$code' is not a code from 0 to 255"
        }
        set value [wave::number $sample]
        if {$value eq ""} {
            error "$path line $row: sample is not a number: '$sample'"
        }
        lappend codes [scan $code %d]
        lappend samples $value
    }
    if {$lsb eq ""} {
        error "$path: no lsb_v line"
    }
    if {[llength $samples] == 0} {
        error "$path: no samples"
    }
    return [dict create lsb_v $lsb codes $codes samples $samples]
}

# Difference of two records in LSB of the first: rms and largest magnitude.
proc convergence::compare_records {ci tight} {
    set count [llength [dict get $ci samples]]
    if {[llength [dict get $tight samples]] != $count} {
        error "the records hold $count and [llength [dict get $tight samples]] samples"
    }
    set index 0
    foreach code [dict get $ci codes] other [dict get $tight codes] {
        if {$code != $other} {
            error "sample $index has code $code in one record and $other in the other"
        }
        incr index
    }

    set lsb [dict get $ci lsb_v]
    set sum 0.0
    set largest 0.0
    foreach a [dict get $ci samples] b [dict get $tight samples] {
        set difference [expr {($b - $a) / $lsb}]
        set sum [expr {$sum + $difference * $difference}]
        set largest [expr {max($largest, abs($difference))}]
    }
    return [dict create count $count rms_lsb [expr {sqrt($sum / $count)}] max_lsb $largest]
}

# -----------------------------------------------------------------------------
# Verdicts
# -----------------------------------------------------------------------------

proc convergence::limit {key} {
    variable limits
    foreach {figure kind bound} $limits {
        if {$figure eq $key} {
            return [list $kind $bound]
        }
    }
    error "no limit for $key"
}

# A figure has converged when it moves by less than a share of the CI run's
# margin to its limit. A CI value on or past its limit leaves no margin.
proc convergence::judge_figure {key ci tight} {
    variable share
    lassign [limit $key] kind bound
    set margin [expr {$kind eq "max" ? $bound - $ci : $ci - $bound}]
    set allowed [expr {$share * $margin}]
    set move [expr {$tight - $ci}]
    return [dict create move $move allowed $allowed converged [expr {abs($move) < $allowed}]]
}

proc convergence::judge_record {comparison} {
    variable record_rms_lsb
    variable record_max_lsb
    return [expr {[dict get $comparison rms_lsb] <= $record_rms_lsb
                  && [dict get $comparison max_lsb] <= $record_max_lsb}]
}

proc convergence::judge_spread {ci tight} {
    variable clock_spread_ps
    return [expr {$ci < $clock_spread_ps && $tight < $clock_spread_ps}]
}

# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

proc convergence::number {value} {
    return [format %.4g $value]
}

# One row for each figure and record of a bench at one corner or point.
proc convergence::rows {outs bench corner segment} {
    variable benches
    variable tight_suffix
    variable record_rms_lsb
    variable record_max_lsb
    variable clock_spread_ps

    set plan [dict get $benches $bench]
    set ci_folder [run_folder $outs $bench $corner $segment]
    set tight_folder [run_folder $outs $bench$tight_suffix $corner $segment]
    set ci_figures [figures $ci_folder]
    set tight_figures [figures $tight_folder]
    set where [expr {$segment eq "" ? $corner : "$corner, segment $segment"}]

    set rows {}
    if {[dict exists $plan record]} {
        set ci [record [file join $ci_folder samples.txt]]
        set tight [record [file join $tight_folder samples.txt]]
        if {[catch {compare_records $ci $tight} comparison]} {
            error "$bench at $where: $comparison"
        }
        set count [dict get $comparison count]
        lappend rows [list $bench $where "period means (LSB)" "$count samples" "$count samples" \
            [format "%.4f rms, %.4f max" [dict get $comparison rms_lsb] [dict get $comparison max_lsb]] \
            "$record_rms_lsb rms, $record_max_lsb max" [judge_record $comparison]]

        set ci_spread [figure $ci_figures $ci_folder clock_spread_ps]
        set tight_spread [figure $tight_figures $tight_folder clock_spread_ps]
        lappend rows [list $bench $where clock_spread_ps [number $ci_spread] [number $tight_spread] \
            [format %+.3g [expr {$tight_spread - $ci_spread}]] "under $clock_spread_ps in both" \
            [judge_spread $ci_spread $tight_spread]]
    }

    foreach name [dict get $plan figures] {
        set ci [figure $ci_figures $ci_folder $name]
        set tight [figure $tight_figures $tight_folder $name]
        set verdict [judge_figure $bench.$name $ci $tight]
        lappend rows [list $bench $where $name [number $ci] [number $tight] \
            [format %+.3g [dict get $verdict move]] [format %.3g [dict get $verdict allowed]] \
            [dict get $verdict converged]]
    }
    return $rows
}

# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

# "a", "a and b", "a, b and c"
proc convergence::series {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# What the run holds, in a sentence
proc convergence::scope {chosen corners} {
    variable benches
    set plain {}
    set parts {}
    foreach bench $chosen {
        set plan [dict get $benches $bench]
        if {[dict exists $plan segments]} {
            lappend parts "$bench at [series [dict get $plan corners]] in segments\
                [series [dict get $plan segments]]"
        } elseif {[dict exists $plan corners]} {
            lappend parts "$bench at [series [dict get $plan corners]]"
        } else {
            lappend plain $bench
        }
    }
    if {[llength $plain] > 0} {
        set parts [linsert $parts 0 "[series $plain] at [series $corners]"]
    }
    return "The run simulated [join $parts {, and }]. Every bench ran twice on the same\
        netlists and models, once with the time-step control that CI uses and once\
        with a tightened control."
}

# Wraps words into lines of at most 78 characters.
proc convergence::wrap {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 78} {
            lappend lines $line
            set line $word
        } else {
            set line [string trimleft "$line $word"]
        }
    }
    lappend lines $line
    return $lines
}

proc convergence::table {rows run scope} {
    variable share
    variable record_rms_lsb
    variable record_max_lsb
    variable clock_spread_ps

    set failed 0
    foreach row $rows {
        if {![lindex $row end]} {
            incr failed
        }
    }
    set summary [expr {$failed == 0 ? "Every row converged."
        : "$failed of [llength $rows] rows did not converge."}]

    set lines [list ".. Run: $run" \
        ".. Generated by tools/convergence.tcl from that run's folders. Do not edit." \
        "" \
        "==============================" \
        "Dalsteer Time-Step Convergence" \
        "==============================" \
        "" \
        {*}[wrap "Every whole-converter transient states its time-step control. $scope"] \
        "" \
        "1. Rules" \
        "========" \
        "" \
        {*}[wrap "A spectral record (sine, sine_nyquist) has converged when the period\
            means of the two runs differ by at most $record_rms_lsb LSB rms and $record_max_lsb LSB in any\
            sample, in LSB of the CI run's fit, and the clock-edge spread stays under\
            $clock_spread_ps ps in both runs. The records must hold the same codes. Every other\
            figure has converged when it moves by less than $share of its margin to its\
            limit, which is taken from the CI run."] \
        "" \
        "2. Results" \
        "==========" \
        "" \
        {*}[wrap "The run named in the first line of this file gave the rows below. The\
            move is the tightened value less the CI value. $summary"] \
        "" \
        ".. list-table::" \
        "   :header-rows: 1" \
        "   :widths: 12 14 18 12 12 18 14 12" \
        "" \
        "   * - Bench" \
        "     - Corner" \
        "     - Figure" \
        "     - CI control" \
        "     - Tightened" \
        "     - Move" \
        "     - Allowed" \
        "     - Verdict"]
    foreach row $rows {
        lassign $row bench where name ci tight move allowed converged
        lappend lines "   * - $bench" "     - $where" "     - $name" "     - $ci" "     - $tight" \
            "     - $move" "     - $allowed" "     - [expr {$converged ? "converged" : "not converged"}]"
    }
    return [join $lines \n]\n
}

# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

# The one line of a run label file, which names the run behind a table
proc convergence::run_label {path} {
    set run [split [string trim [wave::text $path]] \n]
    if {[llength $run] != 1 || [lindex $run 0] eq ""} {
        error "$path must hold one line naming the run"
    }
    return [lindex $run 0]
}

# Writes text to path through a new file, so that a failed run leaves no
# half-written table behind.
proc convergence::write_file {path text} {
    set channel [open $path.new w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.new $path
}

# Options against a dict of defaults, and the other arguments in order
proc convergence::arguments {arguments options} {
    set others {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments argument]
        if {[string match -* $argument]} {
            if {![dict exists $options $argument] || [llength $arguments] == 0} {
                error "unknown option or missing value: $argument"
            }
            set arguments [lassign $arguments value]
            dict set options $argument $value
        } else {
            lappend others $argument
        }
    }
    return [list $options $others]
}

proc convergence::main {arguments} {
    variable benches

    lassign [arguments $arguments [dict create -run "" -out "" -corners tt,slow,fast \
        -benches [join [dict keys $benches] ,]]] options outs
    foreach name {-run -out} {
        if {[dict get $options $name] eq ""} {
            error "option $name is required"
        }
    }
    if {[llength $outs] == 0} {
        error "no run folder given"
    }
    foreach out $outs {
        if {![file isdirectory $out]} {
            error "no folder $out"
        }
    }

    set run [run_label [dict get $options -run]]
    set corners [split [dict get $options -corners] ,]
    set chosen {}
    foreach bench [split [dict get $options -benches] ,] {
        if {![dict exists $benches $bench]} {
            error "no bench $bench (have [join [dict keys $benches] {, }])"
        }
    }
    foreach bench [dict keys $benches] {
        if {$bench in [split [dict get $options -benches] ,]} {
            lappend chosen $bench
        }
    }

    # Every problem is reported before giving up, so that one look at a long
    # run shows all that is missing.
    set rows {}
    set problems {}
    foreach bench $chosen {
        set plan [dict get $benches $bench]
        set bench_corners [expr {[dict exists $plan corners] ? [dict get $plan corners] : $corners}]
        set segments [expr {[dict exists $plan segments] ? [dict get $plan segments] : {""}}]
        foreach corner $bench_corners {
            foreach segment $segments {
                if {[catch {rows $outs $bench $corner $segment} result]} {
                    lappend problems $result
                } else {
                    lappend rows {*}$result
                }
            }
        }
    }
    if {[llength $problems] > 0} {
        error [join $problems "\nconvergence.tcl: error: "]
    }

    set path [dict get $options -out]
    write_file $path [table $rows $run [scope $chosen $corners]]

    set failed 0
    foreach row $rows {
        lassign $row bench where name ci tight move allowed converged
        if {!$converged} {
            puts "not converged: $bench at $where, $name: $ci against $tight, move $move, allowed $allowed"
            incr failed
        }
    }
    puts "[llength $rows] rows, $failed not converged, table in $path"
    return $failed
}

# Exit 1 on a missing or unreadable input, with no table written, and 2 when
# the table is written but some row has not converged.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {convergence::main $argv} failed]} {
        puts stderr "convergence.tcl: error: $failed"
        exit 1
    }
    exit [expr {$failed > 0 ? 2 : 0}]
}
