# =============================================================================
# tools_convergence.tcl -- time-step convergence and near-Nyquist table tests
# =============================================================================

source [file join $tools convergence.tcl]

set convergence_runs  [file join $cases convergence_runs]
set convergence_label [file join $cases convergence_run.txt]

# Copies the synthetic runs into the work folder. Each pair names a file or
# folder of the copy and the case that replaces it, or "" to delete it.
proc convergence_copy {args} {
    set copy [file join $::work convergence_runs]
    file delete -force $copy
    file copy $::convergence_runs $copy
    foreach {path replacement} $args {
        if {$replacement eq ""} {
            file delete -force [file join $copy $path]
        } else {
            file copy -force [file join $::cases $replacement] [file join $copy $path]
        }
    }
    return $copy
}

# Runs the comparison at tt and returns the run with the table's text.
proc convergence_compare {folder args} {
    set table [file join $::work convergence.rst]
    file delete -force $table
    set run [tool convergence.tcl -run $::convergence_label -out $table -corners tt {*}$args $folder]
    dict set run table [expr {[file exists $table] ? [wave::text $table] : ""}]
    return $run
}

proc convergence_rows {table verdict} {
    return [regexp -all -line "^     - $verdict\$" $table]
}

proc convergence_pair {unit samples} {
    set codes {}
    for {set index 0} {$index < [llength $samples]} {incr index} {
        lappend codes [expr {($index * 37) % 256}]
    }
    return [dict create lsb_v $unit codes $codes samples $samples]
}

# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

# The second record is the first plus 0.03 and -0.01 LSB in turn, and states
# half the first record's LSB. In the first record's LSB the difference reads
# sqrt(0.0005) rms and 0.03 at most, and in the second's twice that.
test convergence_record_offset {
    set first [convergence::record [file join $cases convergence_offset_ci.txt]]
    set second [convergence::record [file join $cases convergence_offset_tight.txt]]
    expect {[near [dict get $first lsb_v] 0.8e-3 1e-12]}
    expect {[dict get $first codes] eq {128 200 250 200 128 55 5 55}}

    set forward [convergence::compare_records $first $second]
    expect {[dict get $forward count] == 8}
    expect {[near [dict get $forward rms_lsb] [expr {sqrt(0.0005)}] 1e-6]}
    expect {[near [dict get $forward max_lsb] 0.03 1e-6]}
    expect {![convergence::judge_record $forward]}

    set backward [convergence::compare_records $second $first]
    expect {[near [dict get $backward rms_lsb] [expr {2 * sqrt(0.0005)}] 1e-6]}
    expect {[near [dict get $backward max_lsb] 0.06 1e-6]}
}

# One sample off by 0.049 or 0.051 LSB of either sign against a 0.05 LSB
# bound, and every sample off by 0.019 or 0.021 LSB against 0.02 LSB rms.
test convergence_record_bounds {
    set unit 1e-3
    set base [convergence_pair $unit [lrepeat 8 0.0]]
    foreach {offset converged} {0.049 1 -0.049 1 0.051 0 -0.051 0} {
        set moved [convergence_pair $unit [lreplace [lrepeat 8 0.0] 3 3 [expr {$offset * $unit}]]]
        foreach {a b} [list $base $moved $moved $base] {
            set comparison [convergence::compare_records $a $b]
            expect {[near [dict get $comparison max_lsb] [expr {abs($offset)}] 1e-9]} $offset
            expect {[convergence::judge_record $comparison] == $converged} $offset
        }
    }
    foreach {offset converged} {0.019 1 0.021 0} {
        set moved [convergence_pair $unit [lrepeat 8 [expr {$offset * $unit}]]]
        set comparison [convergence::compare_records $base $moved]
        expect {[near [dict get $comparison rms_lsb] $offset 1e-9]} $offset
        expect {[convergence::judge_record $comparison] == $converged} $offset
    }
}

test convergence_record_mismatch {
    set unit 1e-3
    set base [convergence_pair $unit {0.0 0.0 0.0 0.0}]
    expect {[catch {convergence::compare_records $base [convergence_pair $unit {0.0 0.0 0.0}]}]}
    set shifted [dict replace $base codes {0 37 74 112}]
    expect {[catch {convergence::compare_records $base $shifted}]}
    expect {[catch {convergence::compare_records $shifted $base}]}
}

test convergence_clock_spread {
    expect {[convergence::judge_spread 2.9 2.9]}
    expect {![convergence::judge_spread 2.5 3.5]}
    expect {![convergence::judge_spread 3.5 2.5]}
    expect {![convergence::judge_spread 3.0 2.0]}
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

# error_pct at 4 % has 1 % of margin to its 5 % limit, so it may move by
# less than 0.1 % either way. Seen from 4.095 %, the margin is 0.905 %.
test convergence_figure_max {
    foreach {tight converged} {4.0999 1 4.1001 0 3.9001 1 3.8999 0} {
        set verdict [convergence::judge_figure fullscale.error_pct 4.0 $tight]
        expect {[near [dict get $verdict allowed] 0.1 1e-12]} $tight
        expect {[near [dict get $verdict move] [expr {$tight - 4.0}] 1e-12]} $tight
        expect {[dict get $verdict converged] == $converged} $tight
    }
    expect {[dict get [convergence::judge_figure fullscale.error_pct 4.0 4.095] converged]}
    expect {![dict get [convergence::judge_figure fullscale.error_pct 4.095 4.0] converged]}
    expect {![dict get [convergence::judge_figure fullscale.error_pct 5.2 5.2] converged]}
}

# s_min_v at 0.9 V has 0.4 V of margin to its 0.5 V floor.
test convergence_figure_min {
    foreach {tight converged} {0.8601 1 0.8599 0 0.9399 1 0.9401 0} {
        set verdict [convergence::judge_figure settle.s_min_v 0.9 $tight]
        expect {[near [dict get $verdict allowed] 0.04 1e-12]} $tight
        expect {[dict get $verdict converged] == $converged} $tight
    }
    expect {[near [dict get [convergence::judge_figure ramp.min_step_lsb 1.0 1.0] allowed] 0.1 1e-12]}
    expect {![dict get [convergence::judge_figure ramp.min_step_lsb -0.01 -0.01] converged]}
    expect {[catch {convergence::judge_figure settle.delay_ns 1.0 1.0}]}
}

# -----------------------------------------------------------------------------
# Whole comparison
# -----------------------------------------------------------------------------

test convergence_table {
    set run [convergence_compare $convergence_runs]
    expect {[dict get $run code] == 0} [dict get $run stderr]
    set table [dict get $run table]
    expect {[string match ".. Run: synthetic runs of the convergence tests\n*" $table]}
    expect {[convergence_rows $table converged] == 18}
    expect {[convergence_rows $table "not converged"] == 0}
    expect {[string match "*- sine\n     - tt\n     - period means (LSB)\n*- 0.0122 rms, 0.0200 max\n*" $table]}
    expect {[string match "*- sine_nyquist\n     - tt\n     - period means (LSB)\n*- 0.0141 rms, 0.0400 max\n*" $table]}
    expect {[string match "*- ramp\n     - tt, segment 3\n     - dnl_lsb\n     - 0.004\n     - 0.005\n*" $table]}
}

# The tightened full-scale error moves by 0.4986 %, just past a tenth of its
# 4.9856 % margin, and the near-Nyquist record takes the offset pattern.
test convergence_not_converged {
    set copy [convergence_copy \
        fullscale_tight/tt/post.log convergence_moved_post.log \
        sine_nyquist_tight/tt/samples.txt convergence_offset_tight.txt]
    set run [convergence_compare $copy]
    expect {[dict get $run code] == 2} [dict get $run stderr]
    set table [dict get $run table]
    expect {[convergence_rows $table "not converged"] == 2}
    expect {[convergence_rows $table converged] == 16}
    expect {[string match "*- fullscale\n     - tt\n     - error_pct\n*- +0.499\n     - 0.499\n     - not converged\n*" $table]}
    expect {[string match "*not converged: fullscale at tt, error_pct*" [dict get $run stdout]]}
}

test convergence_refuses {
    set cases_broken {
        sine_tight/tt                     ""
        sine/tt/samples.txt               ""
        settle/tt/run.log                 ""
        glitch_tight/tt/post.log          ""
        ramp/tt_segment_3.0               ""
        sine_nyquist_tight/tt/samples.txt convergence_garbled_samples.txt
        sine_nyquist_tight/tt/samples.txt convergence_no_lsb_samples.txt
        sine_nyquist_tight/tt/samples.txt convergence_short_samples.txt
        sine_nyquist_tight/tt/samples.txt convergence_codes_samples.txt
        sine_nyquist_tight/tt/samples.txt convergence_skipped_samples.txt
        sine_nyquist/tt/samples.txt       convergence_negative_lsb_samples.txt
        sine_nyquist/tt/samples.txt       convergence_twice_lsb_samples.txt
        settle/tt/post.log                convergence_garbled_post.log
        settle_tight/tt/post.log          convergence_twice_post.log
    }
    foreach {path replacement} $cases_broken {
        set run [convergence_compare [convergence_copy $path $replacement]]
        expect {[refused $run]} "$path $replacement"
        expect {[dict get $run table] eq ""} "$path $replacement"
    }

    set table [file join $work convergence.rst]
    expect {[refused [convergence_compare $convergence_runs -corners tt,slow]]}
    expect {[refused [convergence_compare $convergence_runs -benches sine,noise]]}
    expect {[refused [convergence_compare [file join $work absent]]]}
    expect {[refused [tool convergence.tcl -run [file join $cases absent.txt] -out $table $convergence_runs]]}
    expect {[refused [tool convergence.tcl -run $convergence_label -out $table]]}
    expect {[refused [tool convergence.tcl -out $table $convergence_runs]]}
    expect {![file exists $table]}
}

# -----------------------------------------------------------------------------
# Near-Nyquist table
# -----------------------------------------------------------------------------

test nyquist_table {
    set table [file join $work nyquist.md]
    set run [tool ../nyquist/table.tcl -run $convergence_label -out $table -bench sine -corners tt \
        $convergence_runs]
    expect {[dict get $run code] == 0} [dict get $run stderr]
    set text [wave::text $table]
    expect {[string match "Run: synthetic runs of the convergence tests\n*" $text]}
    expect {[string match "*\n| Figure | tt |\n|---|---|\n| sfdr_db | 55.2 |\n*" $text]}
    expect {[string match "*\n| clock_spread_ps | 2 |\n*| power_mw | 4.64 |\n*" $text]}

    file delete $table
    expect {[refused [tool ../nyquist/table.tcl -run $convergence_label -out $table -bench sine \
        -corners tt,slow $convergence_runs]]}
    expect {[refused [tool ../nyquist/table.tcl -run $convergence_label -out $table -bench sine_101 \
        -corners tt $convergence_runs]]}
    set copy [convergence_copy sine/tt/command.log convergence_garbled_post.log]
    expect {[refused [tool ../nyquist/table.tcl -run $convergence_label -out $table -bench sine \
        -corners tt $copy]]}
    expect {![file exists $table]}
}
