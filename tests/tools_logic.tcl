# =============================================================================
# tools_logic.tcl -- summary counts of the logic benches' logs
# =============================================================================

source [file join $tools logic.tcl]

test logic_count_known_answer {
    expect {[logic::count [file join $cases logic_bench.log] failures] == 0}
    expect {[logic::count [file join $cases logic_bench.log] checks] == 524}
    expect {[logic::count [file join $cases logic_bench_misses.log] failures] == 2}
    expect {[logic::count [file join $cases logic_reset.log] reset_unknown] == 0}
    expect {[logic::count [file join $cases logic_reset.log] before_reset_unknown] == 3}
}

# A log cut short, garbled or voided by the simulator never reads as zero.
test logic_count_refuses {
    foreach case {logic_bench_cut logic_bench_twice logic_bench_garbled
                  logic_bench_negative logic_bench_error} {
        expect {[catch {logic::count [file join $cases $case.log] failures}]} $case
    }
    expect {[catch {logic::count [file join $cases logic_bench.log] reset_unknown}]}
    expect {[catch {logic::count [file join $work absent.log] failures}]}
}
