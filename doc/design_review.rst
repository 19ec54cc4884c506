=============================
Dalsteer Design Review Record
=============================

1. Findings
===========

The plan was reviewed before any design work by reviewers who had no part in
it. Each row below is a fault that they showed with a failing case, together
with the fix that the plan took and the run or test that now covers it. The
last row came from a second reading of the plan, made after the first cut was
started.

.. list-table::
   :header-rows: 1
   :widths: 16 34 8 26 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Glitch measurement
     - Taken against an ideal step, a clean single-pole 8 LSB step with
       tau = 115 ps scored 0.50 pV.s, so a real 0.82 pV.s midscale glitch
       read 1.77 and passed the limit of 2.
     - High
     - Each impulse is taken against a single-pole step of the transition's
       own size, with delay and time constant fitted to the settled tail of
       the 64 to 72 step in the same run.
     - Glitch tests (clean 8 LSB step near zero, 1 LSB step with a 7 LSB,
       100 ps pulse at 0.55 pV.s), glitch bench
   * - Full-scale reference
     - With 1 Mohm across the IREF source the pin carries about 2 % more than
       the nominal current at the fast corner, so a mirror 5.5 % low read
       3.6 % and passed.
     - High
     - A 0 V source in series with the IREF pin, and each side judged
       against 255/8 times the measured pin current.
     - Full-scale tests (pin 2 % off nominal), fullscale bench
   * - Ramp time
     - At about 9 s of CPU per clock period the 256-code ramp needs 33 to
       39 minutes and is stopped at 30.
     - High
     - Four segments of 64 steps, each measuring codes 0 and 255 itself.
       Bench minutes are set to twice the measured time.
     - Ramp bench at segments 0 to 3, CPU time in the README
   * - Switch headroom
     - A 0.15 um lvt switch put the common source at 0.75 V at ss, 1.62 V,
       -40 C, 0.1 V above the cascode's minimum drain, and the crossing
       pulled it lower.
     - High
     - Switches of L = 0.5 um, cascode Vdsat near 0.13 V, driver crossing at
       1.3 V or higher.
     - s_min_v of the settle bench at the slow corner
   * - Decoder timing
     - With the decoder after the register the path came to 2.2 to 2.4 ns
       against the 2.1 ns left in the half period at ss_n40C_1v60.
     - High
     - The decoder sits ahead of the register and has a whole period.
     - Transistor benches at the slow corner, flow slack rows (not built)
   * - Settling budget
     - A fan-out of about 35 on each clock phase and the latch with its high
       crossing took 0.35 ns more than budgeted, leaving about 0.2 ns.
     - Medium
     - Clock driver tapered at fan-out 4 or less, budget of 0.60, 0.55 and
       0.30 ns with 0.32 ns of margin.
     - Settle bench at the slow corner
   * - Output-impedance target
     - 0.1 % compression and 3.2 Mohm per unit were asked together, but
       255 x 50 ohm / 3.2 Mohm is 0.4 %.
     - Medium
     - One target, 3.2 Mohm per unit up to 52 MHz.
     - AC runs of one cell of each size for the model (not built)
   * - Bias power
     - The bias draws IREF and its VCN branch, about 0.23 mW, not 0.15 mW.
     - Minor
     - Budget corrected to 6.2 mW in all.
     - Power figure of the sine bench
   * - Spectrum sample window
     - A sample started at the retiming edge mixes 28 % of the previous code
       at the slow corner, a low-pass that takes 6.4 dB from the 5th
       harmonic at 55/128 and would fail an ideal converter near Nyquist.
     - High
     - Each one-period window starts at the retiming edge plus the
       clock-to-output delay measured in the same run, on the lead-in
       full-scale step.
     - Spectrum tests (1.4 ns delayed single-pole case), sine bench

2. Findings on the First Circuit and the Revised Plan
=====================================================

The first circuit was reviewed from its CI run and from further transistor
runs of the schematic, and the revised plan was then read against the
sign-off tool's documented behaviour. Each row below names the run or test
that covers the finding now.

.. list-table::
   :header-rows: 1
   :widths: 16 34 8 26 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Binary common source
     - At typical the 127 to 128 step was 0.16 LSB from its settled level
       1.0 ns after the edge. S of B0 dipped 42 mV and took about 1.5 ns to
       recover, because the dummy gates that equalise the driver load had
       their channel on S.
     - Medium
     - Dummy gates with their channel on VSS, 0.4 of the missing switch
       width. The glitch bench prints tail_lsb.
     - Glitch tests, row midscale_tail at every corner, crossings run
   * - SFDR on the quantisation floor
     - An ideal 8-bit record reads 59.1 dB, so the sfdr row cannot see a
       circuit spur below about -65 dBc.
     - Medium
     - The sine bench prints excess_sfdr_db, the tone over the largest bin
       of the residual of a fit to offset, code and previous code.
     - Spectrum tests, sine bench at every corner (printed, gates nothing)
   * - Slowest corner
     - At ss, 1.62 V and 125 C the full-scale step settled later than at
       the slow corner.
     - Minor
     - None needed. It stays inside the limit and is recorded.
     - Crossings run (slow_hot)
   * - Bias ports
     - The plan gave the bias an IREF port that it does not have.
     - Minor
     - IREF enters the reference group's drain, which is VBN, at the top
       level.
     - Top-level netlist, every converter bench
   * - Array configuration refused
     - With only an area row, an analog configuration fails with "no
       binding row is measured by a bench", and it cannot borrow the locked
       corners.
     - High
     - The array's configuration has its own tt, slow and fast corners and
       a bench of the extracted array alone that measures the worst group
       current against its units.
     - Sign-off of the array's configuration in CI
   * - Excess spurs and linear memory
     - Fitted to offset and LSB alone, a record carrying 28 % of the
       previous code read 66 to 68 dB, and an exact record was refused.
     - High
     - The previous code is fitted too, and a zero residual reads as a fixed
       200 dB ceiling.
     - Spectrum tests (28 % previous code above 100 dB, ideal record at the
       ceiling)
   * - Self-checking bench that crashes
     - A bench reporting with $error or $fatal is read as a crash, so a
       logic fault that it finds is not caught.
     - High
     - The logic bench counts its failures and prints them as figures, and
       exits 0 whenever it ran.
     - Planted fault logic_decoder_slip, caught on logic_bench with 1,250
       failures in the CI run of 0cd214a
   * - CI time
     - The extracted array, the model's runs, the faults and the array's
       configuration run after the converter's would take CI to 35 to 40
       minutes.
     - Medium
     - Both configurations run side by side, the block fault aims at the
       fullscale bench, the model's block runs go beside the transistor
       sine, and CI prints each phase's time.
     - CI run of 0cd214a with the model, the logic bench and the flow:
       1,117 s on eight cores, phase times in the README
   * - Crossings
     - The planned crossings were neither fast and hot at low supply nor
       passives against transistors, and --at cannot set res or cap.
     - Medium
     - A configuration outside the sign-off folder adds four corners, run on
       the fullscale, settle and glitch benches by make crossings.
     - make crossings, figures in the README

3. Cases Found While Building
=============================

These cases came up while the drawn array, the linearity bench, the model and
the logic's flow were built.

.. list-table::
   :header-rows: 1
   :widths: 16 34 8 26 16

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Map slip in both views
     - A slip in the site map that gives T5 a ninth unit builds in both the
       netlist and the layout, so DRC and LVS pass.
     - High
     - The unit count of every group is a test of the map, and the
       linearity bench reads each group's current.
     - Map tests, planted fault map_ninth_unit on linearity_yield
   * - Operating point fallback
     - A failed operating point silently becomes a transient one and still
       prints currents.
     - High
     - The linearity bench refuses a log that shows the fallback, failed
       source stepping or any ngspice error.
     - Model tests on operating-point logs
   * - Model capacitance on one side
     - The AC run of T1 at tt read 7.45 fF on the side that its switch
       steers to and 5.57 fF on the other. Capacitance on the steered side
       alone would move about 240 fF between the outputs across the code
       range, where the circuit moves about 60 fF.
     - Medium
     - The AC run measures both sides, and the model keeps each cell's
       other-side capacitance on the other output.
     - Cell impedance tests, sine bench at every corner (model rows)
   * - Code timing at the pins
     - The flow times D and RST_N arriving 0.2 to 2.0 ns after the rising
       edge, while the transistor benches change them 2.5 ns after it.
     - Minor
     - None needed. A timing session of the routed logic with a 2.5 ns
       input delay read 0.75 ns of setup slack at ss_n40C_1v60.
     - Scratch timing run on the routed logic of bb747d2, in the datasheet
   * - Cascode line slip
     - The VCN line drawn at the source's height joins VCN to VBN and leaves
       every cascode gate open.
     - High
     - None needed. LVS reports it.
     - Planted fault vcn_line_on_source on lvs

4. Findings on the Signed-Off Converter
=======================================

The signed-off converter was run again at tones, seeds and time steps that
its CI did not use, and the changed verification was then read once more.
Each row below names the run or test that covers the finding now. The last
two rows are cases found while the mismatch rows and the model's error row
were built.

.. list-table::
   :header-rows: 1
   :widths: 16 34 8 26 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Loss near Nyquist at slow
     - The sine record at fs x 29/64 read 44 dB SNDR at the slow corner
       against an ideal 49.84 dB, and no row or model saw it. The cause was
       the bench's time step, not the circuit.
     - High
     - The sine records run at a trtol of 1 and print the clock-edge spread
       and the circuit-added error. The 64-point record at fs x 29/64 has
       its own SNDR row and a model agreement row at every corner.
     - Rows nyquist_sndr and model_nyquist_agreement, scratch run of the
       landed control at slow (43.78 dB, 42.5 ps) against the bench
       (49.85 dB, 2.3 ps) in the design failures, item 11
   * - Model too slow and simulator-bound
     - The model stepped 34 cells and both outputs every 10 ps, ran tens of
       times faster than the transistors, called $max, which Verilator
       refuses, and had no parameter file without a transistor run.
     - Medium
     - Closed form between the ramps' break points, exact period means,
       plain IEEE 1800, and committed parameter sets of tt, slow and fast
       with their generator.
     - Model tests in Icarus and Verilator (closed form against fine steps,
       known answers), make model-parameters, make model-speed
   * - Time step never tested
     - Every dynamic figure rested on a transient whose step control was
       never tightened.
     - High
     - Every converter deck states its control beside its tran line.
       `make convergence` reruns each dynamic bench at every corner with the
       control tightened and writes the convergence table.
     - make convergence, its table in the datasheet
   * - Masters started metastable
     - With no hint for the master latches, the operating point left them
       at their midpoint, and under mismatch some cells started with both
       switches off.
     - High
     - The generated reset state sets M and MB of every master with .ic,
       without uic.
     - Operating points of the sine records (masters at the rails), rows
       start_current and start_current_mismatch, one mismatch sample before
       and after the fix in the design failures, item 12
   * - Start state lost silently
     - .ic is dropped without an error when the operating point falls back
       to a transient one or names a node that does not exist.
     - High
     - The sine records fail on both log messages and print
       start_current_pct.
     - Rows start_current and start_current_nyquist at every corner
   * - Convergence on pattern scatter
     - A tenth of the SNDR margin is smaller than the scatter that a new
       error pattern alone gives a 64-point record.
     - Medium
     - A spectral record is judged on its period means (0.02 LSB rms, 0.05
       LSB in any sample) and on the clock-edge spread (under 3 ps) at every
       corner. Other figures keep the tenth-of-margin rule.
     - Convergence tests, make convergence
   * - CI budget of the added runs
     - Three 128-point mismatch sines at slow and the near-Nyquist record
       would take CI near 40 minutes.
     - High
     - Three mismatch samples go on the 64-point record at slow, in CI. The
       128-point record over five samples runs outside CI (`make
       mismatch-sine`). CI's phase times come from its measured runs.
     - CI run of 36f08c2 with the three samples: 2,750 s in all and 2,677 s
       of sign-off, over the 40 minutes that this finding expected
   * - Mismatch rows blind to their fault
     - An SFDR row over the mismatch samples passes the failing start
       state.
     - Medium
     - Each sample is held on its circuit-added error (at most 0.15 LSB
       rms) beside SNDR, and on its start current. No SFDR row is kept over
       the samples.
     - Rows nyquist_mismatch_sndr, nyquist_mismatch_error and
       start_current_mismatch in the CI run of 1da0325. The start fault in one
       sample before and after its fix, in the design failures, item 12
   * - Model agreement on SNDR alone
     - An ideal-code model agrees within 0.2 dB of SNDR at fs x 29/64,
       while the transistors' circuit-added error is four times the
       model's.
     - Medium
     - The model is held on the circuit-added error itself. Most of the
       transistors' excess was the record's last sample, which lacked its
       next transition (next row), not a mechanism missing from the model.
     - Row model_error_agreement at every corner in the CI run of 1da0325,
       design failures, item 15
   * - Last sample without its next transition
     - The stimulus held the last code after the record, so the last period
       mean lacked the start of the next transition that every other sample
       held, and read 0.73 LSB off at fs x 29/64 at tt.
     - Medium
     - The record's first code follows its last, so the record is one
       period of a periodic sequence.
     - Scratch analysis and rerun at tt in the design failures, item 15;
       rows model_error_agreement and nyquist_mismatch_error
   * - Leakage read as a move
     - Under mismatch at slow, the edge run's off side fell from 2.6 to
       1.2 pA, which the edge measurement read as a move of one side, and
       the sine bench failed.
     - Medium
     - A side moves when it changes by more than half of the cell's
       current.
     - Cell edge test with leakage (cell_edges_leak), design failures,
       item 16

5. Findings on the Modes
========================

The plan's modes were reviewed before they were built. Each row below names
the run or test that covers the finding now.

.. list-table::
   :header-rows: 1
   :widths: 16 34 8 26 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Sleep current with CLK running
     - The logic's 35 flip-flops kept clocking, about 156 uA, and with
       only VCN pulled down the copy branch drew 155 uA in each leg.
     - High
     - The code register's clock goes through the kit's clock gate, the
       sleep register alone keeps its clock, and the bias pulls VBN and VCN
       to VSS and cuts every branch.
     - Row sleep_current (sleep testbench), logic rows with the gate's check
       in the flow report, logic bench through sleeps and wakes
   * - Logic cells' capacitance
     - Found after sign-off: the sleep current and the logic's stated view
       did not say that the kit's cell netlists hold no junction or wiring
       capacitance.
     - Minor
     - Documents say so.
     - No run; datasheet, sections 4.1 and 4.4
   * - Sleep and wake as whole-converter transients
     - 2 us asleep and a wake record of about 230 periods would each pass
       signoff's 30-minute limit.
     - High
     - Wake on a deck of bias, array and switch pairs with no clocked
       device, sleep current over eight periods that start asleep, gain
       steps as operating points.
     - Rows wake_time, sleep_current and gain_fullscale, planted fault
       gain_decoder_slip
   * - GAIN = 0 never run
     - At GAIN = 0 only 7.8 uA recharges VBN, about 6 us against the 1 us
       row, and the tails grow about eight times.
     - High
     - A recharge aid that follows the gain and leaves VBN at its own
       level, wake_time at GAIN = 0 and 7, and stretch rows at GAIN = 0.
     - Row wake_time at GAIN = 0 at every corner (0.80 to 0.89 us in the
       design failures, item 18), stretch rows settling_gain0,
       glitch_ratio_gain0, midscale_tail_gain0 and linearity_yield_gain0

6. Findings of the Review of the Modes
======================================

The landed modes were run again by reviewers with fixed-seed mismatch
samples and at the crossings, and read by hand against the plan. Each row
below names the run or test that covers the finding now.

.. list-table::
   :header-rows: 1
   :widths: 16 34 8 26 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Gain at GAIN = 0 over mismatch, fast
     - Ten samples at fast read +2.50 to +5.43 % (mean + 3 sigma 6.8 %),
       mostly the leakage of the idle aid PMOS units into VBN.
     - High
     - Every aid branch is cut from VBN while the aid is off: the aid units
       drain into an aid diode that two stacked lvt links join to VBN only
       while the aid runs, and the gain groups that are off are cut from
       VBN by lvt switches.
     - Row gain_mismatch (ten samples, slow and fast, GAIN = 0 and 7,
       3 sigma within 5 %), design failures, item 20
   * - Gain mirror's share of the full-scale budget
     - At slow, GAIN = 7, ten samples read mean - 3 sigma -4.26 %, from the
       mirror's different drain levels and small PMOS units.
     - Medium
     - Both mirrors cascoded unit by unit with level-shifted cascode
       gates, so every unit's drain sits at one level; PMOS units of 80 um2.
     - Rows gain_mismatch and gain_fullscale; stretch row
       gain_mismatch_fullscale7 (3 sigma within 2 %), unmet and pending,
       design failures, item 23
   * - Aid length against VDD and the capacitor corner
     - Checked, no fault shown: the wake read 0.86 us at ss, 1.98 V, -40 C,
       high capacitors.
     - Checked
     - One aid length in every document (0.31 us at tt, from the bias's
       timer comment); the crossings run the mode benches at the timer's
       two extremes.
     - `make crossings-modes` (gain, wake and gain_step at four crossings
       and at ss, 1.98 V, -40 C, high passives and ff, 1.62 V, 125 C, low
       passives), design failures, item 22
   * - Copies made with m
     - XMAD (m = 56), XMCA and XMDA (m = 15) drew one mismatch value each,
       which doubled the aided level's spread.
     - Medium
     - Every copy is an instance of its own, no instance carries a
       multiplier, and the bias's netlist names the units that must stay
       apart in the drawing.
     - gen/dalsteer_bias.tcl writes every instance; row wake_mismatch (five
       samples at slow, GAIN = 0, each at most 1 us)
   * - A GAIN change while awake
     - No aid ran on a GAIN change: 7 to 0 settled in 1.03 to 1.23 us.
     - Medium
     - Each GAIN bit pulls the aid's timer up for a moment after it changes,
       so the aid starts on every GAIN change as on waking; the model takes
       the step's delay and time constant.
     - Row gain_step_time (gain_step bench, both directions, every corner),
       step tests (modes_step_known, modes_step_fit_known,
       modes_step_refuses, modes_worst), model tests model_gain_step,
       model_gain_step_instant, model_gain_step_cancelled,
       model_gain_step_in_wake and model_gain_step_verilator

7. Findings on the Drawn Row and Bias
=====================================

Two findings of the review of the plan for the modes and the drawn row
bear on the drawings, which were made after the modes. Each row names the
run or test that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 16 34 8 26 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Skew row blind to the clock line's resistance
     - The top level's estimate put the far tap 14 ps behind the middle
       one, and a spine extracted as capacitance only would read a few ps
       and pass.
     - High
     - The row is drawn with an H-tree from one driver at the centre (CK
       121.16 um and CKB 120.32 um from the split to every latch, one width
       profile), its own configuration extracts it with wire resistance,
       and the converter keeps capacitance only. The sleep gate and its
       port are in the first drawing.
     - Row skew (skew bench on the resistance extraction, every corner),
       skew tests (skew_known_answer, skew_worst_either_order,
       skew_refuses). The row is missed: 31.8 ps at tt against 14.35 ps
       with capacitance only (design failures, item 29), so it stands in
       the pending list.
   * - Core as the only drawn cell
     - With the core listed alone, the linearity bench and the model's
       block runs would fall back to schematics, and a bias bench on the
       schematic array could not read its operating points.
     - High
     - The array and the bias stay drawn cells of the converter, each
       with its layout key. The bias's margin is taken from currents
       alone, with VCN lowered 50 mV by a bench source. The core is left
       for its own configuration.
     - Row headroom (bias configuration, extracted bias and array, GAIN
       = 7 and 0, every corner), headroom tests (headroom_known_answer,
       headroom_worst_either_order, headroom_refuses). The row's layout key and
       the core are in the pending list (design failures, item 28).
