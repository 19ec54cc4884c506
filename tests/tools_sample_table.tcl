# =============================================================================
# tools_sample_table.tcl -- table of a bench's figures over mismatch samples
# =============================================================================

set sample_runs  [file join $cases sample_runs]
set sample_label [file join $cases sample_run.txt]

# Copies the synthetic runs into the work folder, with a sample's log
# replaced by a case, or its folder deleted when the case is "".
proc sample_copy {sample replacement} {
    set copy [file join $::work sample_runs]
    file delete -force $copy
    file copy $::sample_runs $copy
    set folder [file join $copy sine slow_sample_$sample]
    if {$replacement eq ""} {
        file delete -force $folder
    } else {
        file copy -force [file join $::cases $replacement] [file join $folder command.log]
    }
    return $copy
}

proc sample_table {folder args} {
    set table [file join $::work samples.md]
    file delete -force $table
    set run [tool sample_table.tcl -run $::sample_label -out $table -bench sine -corner slow \
        {*}$args $folder]
    dict set run table [expr {[file exists $table] ? [wave::text $table] : ""}]
    return $run
}

# sndr_db rises over the three samples (0.5, 1, 2) and circuit_error_lsb
# falls (2, 1, 0.5), so each summary column must find its value at both ends.
# The nominal run's 50 dB and 0.05 LSB stay out of the summary.
test sample_table_known {
    set run [sample_table $sample_runs -samples 3 -figures sndr_db,circuit_error_lsb,start_current_pct]
    expect {[dict get $run code] == 0} [dict get $run stderr]
    set table [dict get $run table]
    expect {[string match "Run: synthetic runs of the sample table tests\n*" $table]}
    expect {[string match "*\n| Figure | nominal | sample 1 | sample 2 | sample 3 | min | mean | max |\n*" $table]}
    expect {[string match "*\n| sndr_db | 50 | 0.5 | 1 | 2 | 0.5 | 1.167 | 2 |\n*" $table]}
    expect {[string match "*\n| circuit_error_lsb | 0.05 | 2 | 1 | 0.5 | 0.5 | 1.167 | 2 |\n*" $table]}
    expect {[string match "*\n| start_current_pct | -0.0075 | -0.01 | 0.02 | -0.004 | -0.01 | 0.002 | 0.02 |*" $table]}
}

test sample_table_refuses {
    # a garbled figure, a missing figure, a missing sample
    foreach {sample replacement} {
        2 sample_garbled_command.log
        3 sample_no_sndr_command.log
        1 ""
    } {
        set run [sample_table [sample_copy $sample $replacement] -samples 3 -figures sndr_db]
        expect {[refused $run]} "sample $sample $replacement"
        expect {[dict get $run table] eq ""}
    }
    # more samples in the run than the table was asked for, too few samples,
    # a bench that did not run, no figures named, no run label
    expect {[refused [sample_table $sample_runs -samples 2 -figures sndr_db]]}
    expect {[refused [sample_table $sample_runs -samples 1 -figures sndr_db]]}
    expect {[refused [sample_table $sample_runs -samples 4 -figures sndr_db]]}
    expect {[refused [sample_table $sample_runs -samples 3]]}
    expect {[refused [sample_table [file join $work absent] -samples 3 -figures sndr_db]]}
    expect {[refused [tool sample_table.tcl -run [file join $cases absent.txt] \
        -out [file join $work samples.md] -bench sine -corner slow -samples 3 -figures sndr_db \
        $sample_runs]]}
    expect {![file exists [file join $work samples.md]]}
}
