========================
Dalsteer Design Failures
========================

Each design failure met while building the converter is kept here with its
cause and its fix. A limit that is still missed lists every attempt with the
run that measured it.

1. Master switching reached the outputs
=======================================

In the first whole-converter settle run at typical (schematic, `signoff sim
signoff/dalsteer.toml settle --corner tt`), the 0 to 255 step left the 0.5 LSB
band at 3.26 ns, while the fall settled in 0.77 ns. A 1.8 mV (2.3 LSB)
disturbance appeared about 0.5 ns after the rising CLK edge, when the logic
changed the latch inputs and every master latch flipped.

Cause. The slave latch had its data devices next to Q and QB and shared one
clocked tail and one clocked head between both branches. With the slave
opaque, a flipping master connected Q or QB to the floating tail or head node,
and the charge sharing moved the gate drivers and so the switch gates and the
common-source nodes.

Fix. Each slave branch has its own clocked devices, placed next to Q and QB,
so the master's switching moves only the internal stack nodes. In a scratch
copy of the latch bench at typical, with a peak-to-peak measure of OP added
over the hold phase and no output capacitance, the disturbance fell from
0.37 mV to 0.09 mV per cell. The same settle run as above then read 0.80 ns
in both directions. The clock lines carry 1.5 um more gate per latch, which
moved the crossing of the latch bench at the slow corner from 0.45 to 0.48 ns
after the CLK pin edge.

2. Bias drift after a random start
==================================

The first full-scale run at the slow corner (schematic, `signoff sim
signoff/dalsteer.toml fullscale --corner slow`) read 1.12 % on the OUTP side
and 0.36 % on the OUTN side, while a DC operating point of the same bias,
array and switches with the switch gates tied (a scratch deck) read
-0.16 %. In a rerun of the same deck that saved the bias nodes, VBN fell by
2.6 mV and VCN by 20 mV over the 50 ns of the run, so the unit currents
drifted down throughout it.

Cause. The operating point of the whole converter leaves every latch in
whatever state the solver finds, some of them half way. The first clock edges
then move all 34 common-source nodes at once, and the kick reaches VBN and
VCN through the cascodes. By hand estimate, VBN recovers with a time constant
of about 35 ns (17 pF of unit gates against the reference group's 0.5 mS) and
VCN with about 130 ns (about 7 pF against the 52 uS of its diode).

Fix. The benches give the operating point hints for the reset state (T1 to
T16 on), so the run starts where the reset leaves the converter. The
same full-scale run at the slow corner then read 0.0014 %.

3. Slow common source of the binary cells
=========================================

In the glitch bench at typical (schematic, `signoff sim signoff/dalsteer.toml
glitch --corner tt`) the 127 to 128 step was still 0.156 LSB from its settled
level 1.0 ns after the retiming edge. The same bench read 0.288 LSB at the
slow corner and 0.122 LSB at the fast corner.

Cause. The dummy gate area that gives every switch driver the load of the
8-unit pair had its channel on S in the 1-, 2- and 4-unit cells. The inverted
dummy held its gate capacitance on S, and the small group current recharged
it slowly after each edge. In a scratch deck of four retiming cells at
typical, S of B0 took 1.54 ns to come within 2 mV of its final level, against
0.61 ns for T16.

Fix. The dummy devices have source, drain and body on VSS. Their channel
inverts from about 0.4 V, earlier in the gate swing than the switch's own, so
their width is 0.4 of the missing switch width. In the same scratch deck every
binary pair then crossed within 4 ps of the 8-unit pair at tt, ss and ff, and
S of B0 came within 2 mV in 0.90 ns. On the schematic the glitch bench read
tail_lsb of 0.029, 0.040 and 0.025 LSB at tt, slow and fast (`signoff sim
signoff/dalsteer.toml glitch --corner X`), and the figure is now the row
midscale_tail.

4. Array shields raised the common-source capacitance
=====================================================

The first drawn array ran a VSS shield between every two column tracks. In a
scratch copy of the converter with that extracted array (`signoff sim
signoff/dalsteer.toml settle --corner slow`), settling read 2.77 ns against
1.06 ns with the schematic array. Each full-scale code carried a 0.55 LSB
spike 0.26 ns after the rising CLK edge.

Cause. The shields gave every group's drain net 23 to 50 fF to ground. A
disturbance that moves the switch gates moves the common source with them,
and the charge of that capacitance is drawn through the conducting switch
from the output. Removing only the drain-to-VSS capacitors from the extracted
netlist brought the run back to 1.06 ns.

Fix. The shields were dropped and the column tracks spread to a 2.6 um pitch,
with each group's place in the bundle chosen by how far its units reach.
Ground capacitance is now 9 to 24 fF per thermometer group
(`make layout-caps`), and the largest coupling between two groups 11.2 fF.
Item 5 removed the rest of the spike.

5. Slave clock injection reached the outputs
============================================

The first CI run with the extracted array in every bench (fresh clone of
commit b0f20c7) missed the settling row at the slow corner: 2.76 ns against
the specification's 2.5 ns. Settling at tt and fast was 0.72 to 0.81 ns. The
full-scale code left the 0.5 LSB band again 0.5 ns after the rising CLK edge,
with a dip of 0.53 LSB followed by a rise of 0.40 LSB.

Cause. Probing T20 in a scratch rerun of that deck showed the closing slave
putting its clocked devices' channel charge on Q and QB: the low node fell to
-28 mV and the high node rose to +35 mV. Through the drivers' gate-drain
capacitance the conducting switch's gate dipped 1.3 mV, its common source
followed by 0.6 mV, and the charge of the extracted drain wiring moved
through the switch to the output in every cell at once. The route estimate of
10 fF that replaced the old 30 fF also stays on that node.

Attempts, each a scratch copy with `signoff sim signoff/dalsteer.toml settle
--corner slow`, with the largest deviation from the settled level between
2.5 and 4.5 ns after the retiming edge:

.. list-table::
   :header-rows: 1

   * - Shorted dummies on Q and QB
     - Settling (ns)
     - Spike (LSB)
   * - none
     - 2.76
     - 0.53
   * - nfet on CKB and pfet on CK, W = 0.5 um
     - 1.10
     - 0.38
   * - nfet on CKB and pfet on CK, W = 0.75 um
     - 1.11
     - 0.38
   * - nfet on CKB only, W = 0.75 um
     - 1.03
     - 0.44
   * - nfet on CKB only, W = 1.0 um
     - 2.85
     - 0.51

Fix. Each slave node has an nfet dummy on CKB and a pfet dummy on CK, both
0.5 um wide. The low node's kick fell to -21 mV. The same bench with that
latch read 0.81 ns at tt, 0.75 ns at fast, 1.45 ns at ss 1.62 V 125 C and
1.14 ns at ff 1.62 V 125 C, with spikes of 0.30, 0.25, 0.29 and 0.24 LSB. The
spike is still the largest disturbance of a settled output, 0.12 LSB inside
the band at the slow corner.

6. Icarus read a known register as unknown
==========================================

The first run of the model's transfer testbench stopped with "registered code
unknown at code 0", while T and B printed as known values.

Cause. Icarus 13 returns 1 from $isunknown on a concatenation of variables,
here {T, B}, although each of them alone returns 0.

Fix. Each vector is tested on its own. The test model_transfer_nominal runs
the transfer that failed.

7. The static transfer did not follow the register
==================================================

After the model gained its retiming, its transfer testbench read the same
level at every code, and the linearity tests (`tclsh tests/run.tcl`, in the
working tree that became commit f66eb65) stopped with "level of code 255 is
not above code 0".

Cause. The static sum read each cell's bit through a function of T and B.
Icarus builds the sensitivity of an always @* block from the names in the
block itself, not from those that a called function reads, so the sum was
never evaluated again after time zero.

Fix. The 34 register bits are one vector, assigned from T and B, and the sum
reads it by index. The model tests model_transfer_nominal and
model_twice_current run the transfer.

8. The model's time steps slowed every linearity sample
=======================================================

With the output nodes integrated in 10 ps steps, one static transfer over the
256 codes took 86 s in Icarus (`tclsh tools/model_linearity.tcl
tests/cases/model_nominal.cur`, in the same working tree), against 0.1 s
before. The linearity bench
runs one for each of its 40 samples.

Cause. The static transfer needs only the summed currents, but the model
stepped its 34 cells and both output nodes 130,000 times.

Fix. A STEP parameter of zero leaves the output nodes alone, and the transfer
testbench sets it. In the stepped model, a cell whose ramps and charges are
over is taken at its static share without evaluating its edge, which brought
the 128-point sine to 17 s.

9. Edge timing read from the power-up move
==========================================

The first edge run at typical (the block deck alone in ngspice, on the
typical header and netlist of the CI run of ceef5a4) found three moves of T1
where two were planned, and the reader refused it.

Cause. The latches start from the operating point in either state, so the
first retiming edge can move a cell before the planned 0, 1, 0 sequence.

Fix. The reader takes the last move to each side. The test
cell_edges_power_up_move puts a move out of the power-up state first.

10. Thin setup slack of the logic at the slow corner
====================================================

The first routed logic read 0.19 ns of setup slack at ss_n40C_1v60 with the
5 % derate (`make flow` with the flow's first settings, in the working tree
that became commit bb747d2), on a path from a register through a buf_2 output
buffer to the T outputs, which are captured by the retiming latches half a
period later.

Cause. The flow's repair stops once the slack margin that it is given is
met, and that margin was 0.1 ns.

Fix. SETUP_SLACK_MARGIN is 0.3 ns. The repair moved those paths to buf_6 and
dfxtp_2, and the slack became 0.285 ns. Most of the rest is the clock tree's
0.72 ns insertion delay at ss.

11. Sine records lost to the time step near Nyquist
===================================================

At the slow corner the sine bench read SNDR near 44 dB at tones above
fs x 11/128, and the model near 49.8 dB. The record at fs x 29/64 (64 points,
extracted array) shows it. Both runs below used the same netlist, models and
start state and differ only in the deck's time-step control. The first is
the deck of `signoff sim signoff/dalsteer.toml sine_nyquist --corner slow`,
in the working tree that became commit caf7b33, rerun in ngspice with its
trtol line removed (a scratch copy), and the second is that bench itself.

.. list-table::
   :header-rows: 1

   * - Time-step control
     - SNDR (dB)
     - SFDR (dB)
     - Circuit error (LSB rms)
     - Clock-edge spread (ps)
   * - default trtol (7), at most 100 ps
     - 43.78
     - 53.16
     - 0.474
     - 42.5
   * - trtol of 1, at most 100 ps
     - 49.85
     - 55.16
     - 0.086
     - 2.3

An ideal record of the same codes reads 49.84 dB SNDR and 55.27 dB SFDR.

Cause. At the default trtol ngspice crossed the clock driver's edges in steps
of tens of picoseconds, so the retiming clock's middle tap rose at a delay
from the bench clock that wandered by 42.5 ps over the record. That acts as a
sampling-time error, which grows with the signal's slope and so with the
input frequency. The circuit was not the cause. The runs that ruled out the
bias lines, the outputs, the array's coupling and the extraction are those
of the design review (finding 23), which were not repeated here.

Fix. Every converter deck states its time-step control beside its tran line.
The sine records run at a trtol of 1, and each prints the clock-edge spread
(clock_spread_ps) and the circuit-added error (circuit_error_lsb). A row
holds SNDR at fs x 29/64 to 48 dB at every corner, and `make convergence`
reruns every dynamic bench with the control tightened. The CPU time of a
sine record grows by about 1.7 times.

12. Retiming masters started metastable
=======================================

The converter's reset state gave operating-point hints for each retiming
cell's slave latch, switch gates and data, but none for its master, which
holds on its keeper alone while CK is high at time zero. In the design
review's mismatch runs at the slow corner (finding 26), 5 to 7 of the 34
slaves followed their master to its midpoint, and the record started with
the full-scale current at 1.62 to 1.77 mA and read SNDR of 41.9 to 44.5 dB.
Those runs were not repeated here. One sample was run again before and after
the fix, both on commit 54a7822: the deck of sample 1 (seed 1) of `make
mismatch-sine` at the slow corner, rerun in ngspice as a scratch copy with
the masters' .ic lines taken out of its reset state, against that sample of
the same run. The scratch copy's figures were read by tools/sine.tcl from its
waveform and by the deck's own measures.

.. list-table::
   :header-rows: 1

   * - Start state
     - start_current_pct
     - SFDR (dB)
     - SNDR (dB)
     - circuit_error_lsb
   * - slaves hinted, masters free (scratch copy)
     - -9.39
     - 57.19
     - 47.80
     - 0.232
   * - masters set by .ic (make mismatch-sine, sample 1)
     - 0.0066
     - 59.15
     - 49.84
     - 0.068

Cause. .nodeset on the master's nodes does not move the operating point of
this converter, and the operating point leaves a held master at its
metastable midpoint.

Fix. The generated reset state sets each master's M and MB with .ic, without
uic, so they are held at their reset levels through the operating point
only. The sine records fail when their log holds "IC on non-existent node" or
a transient operating point, under which .ic is lost without an error, and
print start_current_pct, the full-scale current 1 ns after time zero
against its mean over the last lead-in period. In the sine_nyquist runs at
tt and slow of the working tree that became commit caf7b33, M and MB of every master sat at the rails in the operating point, and
start_current_pct read -0.008 % at tt and -0.0075 % at slow.

13. Near-Nyquist record not converged at the slow corner
========================================================

`make convergence` on commit c184e89 reran every dynamic bench at every corner
with its time-step control tightened. 37 of its 38 rows converged. At the slow
corner the 64-point record at fs x 29/64, run at a trtol of 1 with at most
100 ps steps, moved by 0.0161 LSB rms and by 0.0697 LSB in one sample when the
control was halved to a trtol of 0.5 and 50 ps, against the allowed 0.02 LSB
rms and 0.05 LSB. Its SNDR moved from 49.85 to 49.90 dB and its clock-edge
spread from 2.33 to 1.84 ps. The 128-point record at fs x 11/128 moved by at
most 0.0069 LSB rms and 0.0218 LSB at any corner.

Cause. The near-Nyquist record has about five times the signal's slope of
the 11/128 record, so an error in the sampling instant moves its samples
about five times as much. The clock-edge spread, which fell by 0.5 ps under
the tightened control, is the likely part of it. This was not traced further.

Fix. The near-Nyquist record runs in CI at a trtol of 0.5 with at most 50 ps
steps, and `make convergence CONVERGENCE_RAMP=no CONVERGENCE_BENCHES=sine_nyquist`
compares it with a trtol of 0.25 and 25 ps at every corner. On commit
e650a5d, with the fast corner's tightened run repeated alone (item 14), the
record moved by at most 0.0092 LSB rms and 0.023 LSB at the slow corner, and
its clock-edge spread stayed at 1.6 to 1.8 ps, so it converged at every
corner. Its SNDR at slow reads 49.90 dB.

14. Sine benches ran the machine out of memory
==============================================

The convergence rerun of the near-Nyquist record (`make convergence
CONVERGENCE_RAMP=no CONVERGENCE_BENCHES=sine_nyquist CONVERGENCE_JOBS=6` on
commit e650a5d) started six sine benches at once beside a crossings run, and
the kernel killed the tightened record at the fast corner for want of memory
three minutes in. That run was repeated alone.

Cause. Each sine bench started its three block runs beside its transistor
sine. The transistor sine holds about 2.1 GB, the edge run 1.5 GB and the
operating point 0.6 GB (measured on the block decks of that run), so six
benches asked for about 29 GB of the machine's 23 GB, and CI starts six sine
benches together as well.

Fix. The sine bench runs one ngspice at a time, the transistor sine first,
which adds about two minutes to each record.

15. Last period mean of each sine record read without its next transition
=========================================================================

The transistors' circuit-added error at fs x 29/64 read 0.097, 0.086 and
0.113 LSB rms at tt, slow and fast in the CI run of commit aade968, against
the model's 0.024, 0.021 and 0.029 LSB in the same runs, so the planned row
on the model's error (at most 0.03 LSB apart) could not be met. The model was
to be taught what the transistors did that it did not.

The residual of that fit was read sample by sample, with a scratch script,
from the samples.txt of that CI run at tt, beside the model's period means
from the closed form run alone on the same run's model.parameters and
model.codes.
Against the offset, code and previous-code fit, the first 63 of the 64
transistor samples left 0.032 LSB rms, beside the model's 0.022 LSB, and the
last sample alone left 0.73 LSB, which is 0.091 LSB rms over the record. That
sample is a step from code 226 to 56, and the 43 other steps of more than 120
codes left 0.084 LSB or less. No feature of the codes (code squared, step
size, thermometer cells switched, binary bits) correlated with the residual
by more than 0.17 in magnitude.

Cause. Each period mean starts at the retiming edge plus the output's delay,
which lies within the output's transition, so it ends within the next code's
transition as well. The stimulus held the last code after the record, so the
last sample lacked the start of a transition that every other sample held.
For a sine the next code is almost a linear mix of the code and the one
before it, which the fit absorbs everywhere except where the next code is
not the sine's. The model's last sample missed the same part, but its
window placed less of the transition there (0.068 LSB). The circuit was not
the cause, and the model needed no new mechanism.

Fix. The stimulus follows the record with its first code, as the lead-in
already gave the first sample its true predecessor, so the record is one
period of a periodic sequence. `signoff sim signoff/dalsteer.toml
sine_nyquist --corner tt` on the working tree that became commit 54a7822
then read:

.. list-table::
   :header-rows: 1

   * - Stimulus after the record
     - Transistor circuit_error_lsb
     - Model circuit_error_lsb
     - SNDR (dB)
     - excess_sfdr_db
   * - last code held (CI of aade968, tt)
     - 0.0965
     - 0.0235
     - 49.80
     - 68.95
   * - record's first code (tt)
     - 0.0257
     - 0.0222
     - 49.86
     - 73.97

The row model_error_agreement now holds the two within 0.03 LSB at every
corner.

16. Edge timing read the off side's leakage as a move
=====================================================

The first run of the near-Nyquist record with three mismatch samples at the
slow corner (`signoff sim signoff/dalsteer.toml sine_nyquist --corner slow
--samples 3` on commit aade968) failed in sample 1: the model's edge run
stopped with "only one side of T1 moves" at the clock edge at 10.2 ns. No
cell moved there. T1's off side carried 2.6 pA before that edge and 1.2 pA
after it.

Cause. The edge measurement counted a side as moved when it changed by more
than half of its own larger level, so a leakage current that fell by more
than half read as a move of that side alone.

Fix. A side moves when it changes by more than half of the cell's current,
the largest level of either side. A test with 2.5 pA of leakage on both
sides, which falls to 1 pA between two edges, holds the figures of the
leak-free run. The same edges.txt then gives T1 an arriving delay of 567 ps
and a departing delay of 568 ps.

17. The gain mirror's output lost its accuracy at low gain
==========================================================

The first gain mirror switched NMOS units by GAIN0 to GAIN2 into one PMOS
diode and turned the scaled current up into VBN through a 1:1 PMOS pair
(`signoff sim signoff/dalsteer.toml gain --at gain=0,7`, schematic of the
working tree, runs in build/dev/gain1 and build/dev/gain2).

Cause. The PMOS pair ran at (GAIN + 1)/8 of the reference current, so at
GAIN = 0 its overdrive was small and the 0.6 V between the diode's drain and
VBN moved the output by several per cent. Unit devices of different widths
also differed by up to 4.5 %, because the kit's threshold shift follows a
device's whole width and not its finger width. Cutting unused PMOS units at
their sources left 20 to 130 nA of switch leakage per unit at the fast
corner, which the units passed on into VBN.

Fix. Every mirror unit is its own device. The PMOS diode carries the whole
reference current at every gain, so its error no longer follows the gain,
and the gain selects PMOS units of an eighth of it, switched at their gates,
which are held at VDD when off.

.. list-table::
   :header-rows: 1

   * - Attempt
     - GAIN = 0, tt / slow / fast (%)
     - GAIN = 7, tt / slow / fast (%)
   * - NMOS units switched, PMOS pair W=20 L=1 (tt only)
     - +6.69
     - -0.79
   * - same, PMOS pair W=40 L=4, NMOS drain switch
     - +2.09 / -0.01 / +4.18
     - -0.20 / -54.67 / +1.34
   * - same, PMOS W=80 L=4 with source switches
     - +2.80 / +0.39 / +5.31
     - +0.26 / -1.53 / +1.82
   * - PMOS units of an eighth, cut at their sources, L=6
     - -0.33 / -2.38 / +16.20
     - -0.29 / -2.10 / +2.73
   * - PMOS units of an eighth, switched at their gates, L=6
     - +0.13 / -1.52 / +4.19
     - -0.09 / -1.75 / +1.19

The last row is the circuit. At the fast corner the off units still leak
about 0.2 uA into VBN at GAIN = 0, which is the 3 % between its two gains
there.

18. The first recharge aid left VBN away from its level
=======================================================

The aid runs the gain units seven times over into seven times the reference
group's W/L, so VBN heads for its own level eight times faster. The first aid
drew its extra current through the PMOS diode, and the aid diode was one wide
device (`signoff sim signoff/dalsteer.toml wake --at gain=0,7`, runs in
build/dev/wake1).

Cause. When the aid stopped, the PMOS diode's current fell eightfold and its
gate, about 10 pF, took 100 ns to rise, so the output units poured their
excess into VBN and full scale overshot by 72 % at GAIN = 0. With the aid
taken from units of its own, a wide aid diode and aid units of L=2 still set
full scale 10 % low while the aid ran.

Fix. The aid's units share the diode's gate and are switched at their gates,
so the diode's current and gate do not move. The aid diode is 56 array
source units (m=56), the copy and cascode aids whole copies, and the aid
units take L=4, which set the aided full scale within 0.5 % at tt in an
operating point with the aid held on.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Wake at GAIN = 0, tt (us)
     - Wake at GAIN = 7, tt (us)
   * - aid through the PMOS diode, 0.62 us timer
     - 1.41
     - 0.89
   * - aid units of their own, L=2, wide aid diode
     - 1.21
     - 0.60
   * - aid units L=4, unit aid diodes, 0.38 us timer
     - 0.80
     - 0.60

The last row is the circuit. At the slow corner it reads 0.89 us at GAIN = 0
and 0.65 us at GAIN = 7, and at the fast corner 0.82 and 0.57 us.

19. Full-scale settling at GAIN = 0 is over 2.5 ns
==================================================

The settle deck at GAIN = 0 read 2.87 ns for both steps at tt (`signoff sim
signoff/dalsteer.toml settle --corner tt --at gain=0`, schematic of the
working tree that became commit 01b7a0a), against 2.5 ns for the same deck
at GAIN = 7. The glitch deck at GAIN = 0 read a ratio of 0.13 and a tail of
0.087 LSB.

Cause. The switch pairs' gate charge and the common sources' swing do not
scale with the gain, so at GAIN = 0 they are eight times as many LSB, and
each common source recovers with an eighth of its current. This is the case
that the plan's review gave for GAIN = 0 (findings on the modes).

The row is a stretch row of the plan, printed and listed as unmet. No
change to the switch pairs was tried: they are sized for full scale, where
the specification's settling row holds.

20. The gain mirror over mismatch and its idle leakage
======================================================

Ten fixed-seed samples of the gain bench on the bias of item 17 read a
full-scale error at GAIN = 0, fast, of mean + 3 sigma 6.8 %, and at GAIN = 7,
slow, of mean - 3 sigma -4.3 % (design review, findings 32 and 33).

Cause. At fast the eight idle aid PMOS units (lvt, W=35 L=4, drains on VBN)
leaked about 0.27 uA into VBN against 7.8 uA of reference at GAIN = 0. At
slow the NMOS input mirror's two halves sat at different drain levels: an
operating point put the input units' drains at 0.49 V and the output units'
at 0.83 V, which alone set -1.35 % (the PMOS mirror and array -0.4 %), and
at fast +0.68 %. The aid's copies were written with m=, so 56 and 15 devices
drew one mismatch value each.

Attempts, scratch copies of the bias in the decks of `signoff sim
signoff/dalsteer.toml gain` (operating points, nominal devices) on the
working tree of commit 45f1986, unless a wake run is named:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Reading
   * - lvt cascodes on both mirrors, switched off at the cascode gates
     - the off stacks of lvt cascodes leaked 6.1 nA each: GAIN = 0, fast,
       +4.6 %
   * - gain groups cut at VBN by nfet_01v8_lvt, narrow
     - GAIN = 7, slow, -0.56 % (-48 % with a standard nfet)
   * - lvt pfets in the gate switches
     - their leakage into the mirror gate: GAIN = 0, fast, +9.3 %
   * - standard pfet mirror units
     - the diode needs 1.28 V of Vsg at slow, cold: no headroom
   * - gates always on, drains cut, a keep-alive current
     - the mirror gate moved when the aid ended: wake 1.16 to 1.40 us
   * - one aid device of seven widths a unit
     - the aided full scale +1.1 % at fast and -0.8 % at tt, off its level
       when the aid ends
   * - wide standard transmission gates on the mirror gate
     - GAIN = 0, fast, -1.7 % from their leakage

Fix. Both mirrors are cascoded unit by unit (NMOS W=24 L=8 with lvt
cascodes W=24 L=1, PMOS lvt W=20 L=4 with lvt cascodes W=80 L=0.5), each
cascode gate a resistor's drop from its mirror gate, so every unit's drain
sits at one level (0.29 V for the NMOS units, 0.42 V below VDD for the
PMOS units, at tt). The groups that are off are held off at both gates and
cut from VBN by nfet_01v8_lvt switches (W=10 a unit); the aid runs on
copies of whole units into an aid diode of 56 array units that two stacked
lvt links join to VBN only while the aid runs; every copy is its own
instance. `signoff sim crossings/dalsteer_crossings.toml gain --samples 0`
on the working tree that became commit 200a506 read at GAIN = 0 and 7: tt
+0.23 and +0.13 %, slow +0.03 and -0.07 %, fast +0.49 and +0.28 % (the fast
figure at GAIN = 0 is 0.26 % above tt), and `signoff sim
signoff/dalsteer.toml gain --corner slow --samples 10 --at gain=0,7` on the
same tree a sigma of 0.97 % at GAIN = 0 and 0.62 % at GAIN = 7. The row gain_mismatch holds
ten samples at slow and fast within 5 % at 3 sigma; its figures stand in
datasheet section 4.4.

21. The aid's end moved full scale
==================================

With the cascoded mirrors of item 20 the wake at GAIN = 0 read 0.77, 1.14
and 0.84 us at tt, slow and fast (18 x 18 um timer), and 0.94, 0.92 and
1.03 us with 22 x 22 um.

Cause. Two things. When the aid stopped, the fifteen copies of the cascode
bias's aid lost their drains' level at once and went from saturation into
triode, which draws channel charge from their gates on VBN: 8 to 10 mV off
VBN, 12 % of full scale at fast, GAIN = 0, recovering with the unaided time
constant. And at slow, VCN only comes up after VBN (its copies take their
gate from VBN) and the aid diode's cascodes take their gate from VCN, so
VBN overshot until VCN arrived; an aid that ended before that left full
scale off its level.

Attempts, scratch copies of the bias in the decks of `signoff sim
signoff/dalsteer.toml wake --corner C --at gain=0,7` on the working tree
of commit b2d3fff (wake at GAIN = 0, us):

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - slow
     - fast
   * - aid diode's cascode gates on VDD
     - 1.11
     - 1.58
     - 0.80
   * - aid diode without cascodes
     - 0.81
     - 1.50
     - 0.80
   * - idle aid groups cut from the aid diode (aided level at fast from
       +1.1 % to +0.04 %)
     - 0.81
     - 1.26
     - 1.14
   * - no aid on the cascode bias
     - 1.09
     - 1.41
     - 1.08
   * - staged end (cascode-bias aid, then link, then units), short delays
     - 0.78
     - 1.14
     - 0.83
   * - staged end with 10 x 10 um in the delay
     - 0.51
     - 1.15
     - 0.47
   * - the same, 22 x 22 um timer
     - 0.71
     - 0.72
     - 0.66
   * - the same, the aid started without delay
     - 0.64
     - 0.98
     - 0.80

Staged with 22 x 22 um became commit b2d3fff, with the gain step at most
0.79 us at the three corners. Its crossings (`make crossings-modes`) missed
gain_step_time at ss, 1.62 V, 125 C (1.003 us) and at ss, 1.62 V, -40 C with
low passives (1.016 us), and a rerun with SLEEP ending the aid read the slow
wake at 0.99 us and 0.72 us before it: item 22.

22. The slow corner's wake hung on the cascode gate
===================================================

On the staged aid of item 21, small changes of the aid's timing moved the
wake at GAIN = 0, slow, between 0.72 and 0.99 us, and with timers of 22, 24
and 26 um the gain step from 7 to 0 at ss, 1.62 V, 125 C read 1.01, 1.05
and 1.15 us (`signoff sim crossings/dalsteer_crossings.toml gain_step wake
--samples 0 --at gain=0` with scratch copies of the bias).

Cause. When the aid diode's link opened, its 56 cascodes, whose gates are
on VCN, kicked VCN up by about 14 mV, and VCN, with about 11 pF of cascode
gates and a quarter of the reference group's current at GAIN = 0 (2 uA),
recovered with a time constant of about 0.4 us. A cascode gate on a switch
of its own (VCNA) only moved the fault to the fast corner (wake 1.05 to
1.27 us).

Fix. The cascode bias carries the reference group's whole current, four
copies into four diodes of the former size, and the aid adds twelve, four
times the current. The wake then moves smoothly with the timer (GAIN = 0:
0.70, 0.79 and 0.89 us at fast with 18, 20 and 22 um), and 18 x 18 um was
kept. `signoff sim crossings/dalsteer_crossings.toml gain_step wake gain
--samples 0` at the three corners and six crossings on the working tree
that became commit 200a506 read
every wake within 0.47 to 0.78 us, every gain step within 0.62 to 0.80 us
and every gain error within -0.09 to +0.49 %. The bias draws 96 uA more at
GAIN = 7 (0.17 mW at 1.8 V).

23. Full scale at GAIN = 7 over mismatch, within 2 %
====================================================

The stretch row gain_mismatch_fullscale7 (ten samples at slow and fast,
3 sigma within 2 %) is not met. At GAIN = 7 the eight PMOS output units
face the eight diode units, and the reference group of eight array units
faces the array; by hand the PMOS pair gives about 0.6 % sigma, the array's
reference group 0.33 % and the NMOS input mirror 0.18 %.

Attempts, `signoff sim signoff/dalsteer.toml gain --corner slow --samples
10 --at gain=0,7` with scratch copies of the bias (sigma at GAIN = 7, and
the wake at GAIN = 0 from the wake decks):

.. list-table::
   :header-rows: 1

   * - PMOS unit
     - sigma at slow, GAIN = 7 (%)
     - wake, GAIN = 0 (us)
   * - W=20 L=4 (80 um2), on commit b2d3fff
     - 0.774
     - 0.72 slow
   * - W=28 L=5.6 (157 um2)
     - 0.679
     - 1.21 slow, 1.08 at tt, GAIN = 7
   * - W=14 L=5.6 (78 um2, more overdrive)
     - 0.686
     - 0.998 slow

Doubling the PMOS area takes about an eighth off the sigma, because the
array's share stays, and doubles the gate charge that the mirror gate must
move on waking and on every GAIN change. The circuit keeps W=20 L=4, with
the cascode bias of item 22. The CI run of commit 34e63f6 read the row at
-2.17 % (mean - 3 sigma) at slow and -1.14 to +1.37 % at fast, against
2 %; the row stays in the project's pending list with that figure.

With the bias drawn and extracted, the CI run of commit 4a989af read the
row at -1.65 and +1.50 % at slow and -0.74 and +1.28 % at fast, with the
same ten seeds drawing other values on the extracted devices. The row is
met there and left the pending list, but ten samples do not settle a
3 sigma figure this close to its limit, and the circuit did not change.

24. The sleep deck's start state
================================

The last review of the modes held the sleep deck's .ic on SLEEP_Q needless,
because it does not hold the sleep register's own latch, and this issue
asked for it to go. Without it, the sleep bench read 386 uA at tt on the
staged aid of item 21 (`signoff sim signoff/dalsteer.toml sleep --corner
tt`, working tree of commit b2d3fff).

Cause. The deck's operating point is taken with the timer held at VDD.
Without the .ic, SLEEP_Q is low in it, so the operating point has the aid
running, and after the first rising edge registers SLEEP the delayed stages
of the aid ran on into the sleep, still driving VBN and NAD at 20 to 40 ns.
With the .ic, SLEEP_Q does fall within 0.5 ns of time zero, as the review
said (a scratch copy of the deck with the internal nodes written out), but
the bias starts those 2.5 ns from its sleeping levels.

Fix. SLEEP ends the aid's delayed stages at once (a NOR with SLEEP in each),
so that no aid runs into a sleep, and the .ic stays, with a comment that
says what it does and does not hold. On commit 200a506 the sleep bench read
4.01 uA at tt (`signoff sim signoff/dalsteer.toml sleep --corner tt`), and
a scratch copy of the same deck without the .ic 10.64 uA. The repair asked
for was therefore not made.

25. Linearity yield at GAIN = 0
===============================

The stretch row linearity_yield_gain0 reads 0.90 of 40 samples at slow
against 0.95 (CI runs of commits 1da0325 and 34e63f6, with the bias before
and after this issue).

Cause. At GAIN = 0 each array unit carries 0.98 uA, near weak inversion,
where the same threshold spread gives about three times the current spread
of GAIN = 7 (by gm over I). The array is drawn for GAIN = 7, where the
specification sets the yield, and the row gates nothing.

No fix has been tried: a larger unit would change the drawn array and its
locked rows. The row stays in the project's pending list.

26. Sleep current at the fast corner
====================================

The stretch row sleep_current_corners reads 35.6 uA at fast in the CI run of
commit 1da0325 and 37.35 uA in that of commit 34e63f6, against 25 uA; the
specification sets the row at tt, where it reads 3.4 and 4.01 uA.

Cause. At ff, 1.98 V and 125 C every off device leaks, and the logic, the
34 latches and switch pairs and the bias hold about 3,000 MOSFETs. The
figure was not broken down by block.

No fix has been tried. The row gates nothing and stays in the project's
pending list.

27. The model's edge run on the drawn row
=========================================

The model's edge run measures each cell size's delay, edge times and
charge from the output current of that cell alone. The drawn row joins all
34 switch drains on its two buses, so a run of the row can only give the
sum of every cell.

Attempts. A scratch change of the block runs gave each measured cell (T1,
B2, B1, B0) a deck of its own, with the whole row (schematic, tt, header
and cells of the CI run of commit 16fa694) and only the measured cell's
group current in it. With the other cells' S lines carrying no current the
transient took sub-picosecond steps and reached 4.5 of 27.5 ns in six
minutes, when it was stopped. With the other cells fed by bench sources
and their currents subtracted from the outputs exactly, the B0 deck ran in
2.8 minutes and read an arrive delay of 159 ps and a fall time of 285 ps,
against 407 and 72 ps in the cell deck of that CI run. The other 33 cells'
clock feedthrough on the shared buses lands in the small cell's record.

Not fixed. Removing the feedthrough takes a reference run of the static
row, subtracted point by point, which doubles four runs that already take
about 1.3 times the old edge run each. The edge run stays on the schematic
cells with the top level's estimated clock line, and the model's block
runs say so. The item stays in the project's pending list.

28. The converter on the drawn row
==================================

With the row's layout key in the converter's configuration (capacitance
only, the row drawn at commit be4429f) and the top level's clock line, gate
and output estimates taken out, three converter benches at tt
(`signoff sim signoff/dalsteer.toml BENCH --corner tt --samples 0`, bias
and array extracted too) read a full-scale error of 3.49 % on both sides
against 0.13 %, no full-scale settling within the 5 ns window, and no
midscale tail, since the glitch record had too few points after the edge.
The same three runs on the row of commit 3ea0a82 read the same.

Cause. Every clock edge reaches the outputs. In a scratch copy of the
full-scale deck at tt the OUTP current, held at code 255, rose by 0.4 mA
for about 0.7 ns after each falling CLK edge and fell by 0.3 mA after each
rising one. The extraction couples CKB to the 34 S lines with 140 fF in
all (about 4 fF each) and CK with 23 fF, because the upper row's S lines
cross the clock channel on metal 5 over the tree's CKB on metal 4 and run
beside the CKB leaves. The full-scale window (27 to 30 ns) holds the dip
of the rising edge at 27.5 ns. Besides, the drawn row delays every GP and
GN crossing by 0.82 ns after the CLK pin's falling edge, against 0.30 ns
for the row's schematic (the skew deck on the extraction with capacitance
only and on the schematic), since the tree loads CK with 737 fF and CKB
with 689 fF of wiring before any gate, where the clock driver was sized
for about 200 um of line.

Not fixed in this issue. The S lines need a route that sees CK and CKB
alike, or a shield, and the driver a load that it was sized for. Both
change the row's floorplan. The converter keeps the row's schematic with
the top level's estimates, and the row's own configuration carries its
figures (item 29).

29. Row skew
============

The row's skew row (at most 10 ps, every corner, extracted with wire
resistance) was missed at tt by every drawing so far. All runs are
`signoff sim signoff/dalsteer_row.toml skew --corner tt`, except where the
capacitance-only configuration is named, which is the same with
parasitics = "c".

.. list-table::
   :header-rows: 1

   * - Attempt
     - Skew (ps)
     - Clock to crossing (ps)
   * - Row's schematic (`--schematic`)
     - 1.79
     - 304
   * - First drawing, every supply fed from the left edge (KLU)
     - 61.3
     - 1,079
   * - Latch rails fed from both edges on metal 5, a VDD tap at every
       latch, clock leaves off the GN track (commit 08f166e)
     - 42.75 (capacitance only 32.9)
     - 1,020
   * - Clock driver with three times the output stages and twice the
       stages before them, in a scratch copy of the extracted netlist of
       commit be4429f, capacitance only
     - 29.6 (35.0 before)
     - 633 (817 before)
   * - Latch drain tracks with DB facing CKB in place of QB (commit
       3ea0a82)
     - 31.8 (capacitance only 14.35)
     - 1,035

Cause. Three effects were separated in the capacitance-only runs. The
directions differed by 21 ps, because QB's innermost drain track faced CKB
(2.7 fF) while Q sat between CK and CKB, whose kicks cancel. With DB on
that track the gap fell to 4 ps. The sites at both ends of each row are
10 to 15 ps early: across every site edge a latch's Q track runs 0.9 um
from its neighbour's QB track (1.3 fF), and with every cell switching at
once the end sites have one such neighbour instead of two. The binary
cells are 3 to 7 ps early, from their smaller switch cells. With wire
resistance the spread grows by 10 to 17 ps, and the clock's 340 ps edges
turn every such difference into delay.

Not met. In the CI run of commit 4a989af the row read 31.8 ps at tt, 54.6
ps at slow and 22.5 ps at fast, with clock-to-crossing delays of 1,035,
1,626 and 791 ps, and it stays in the project's pending list. The CI run
of commit 935a348, with the same row, read 31.9, 54.6 and 22.7 ps.
The end sites want a shield or a dummy site at each end, and the delay a
driver sized for the drawn tree (item 28).

30. CI over its two hours
=========================

The project's CI run of commit 3b7fbab did not end within its 7,200 s. The
CI run of commit ca15b7d on a fresh clone here had taken 7,778 s, 6,919 s of
them in the converter's spec check.

Cause. A spec check alone (`signoff run signoff/dalsteer.toml --only spec`
on a clone of commit 3b7fbab, with nothing else running) took 6,121 s. Timed
from the files of each run's folder, the three 11/128 sine benches took
3,108 to 3,350 s (transistor records of 23,262 to 24,911 time points, 2,773
to 3,020 s, then about 330 s of block runs), the six near-Nyquist benches
2,625 to 2,922 s (the three mismatch samples' records 2,466 to 2,576 s), the
four ramp segments 937 to 968 s, and every other run at most 420 s. Each
record costs about 0.125 s a time point whether eight run at once or one
runs alone, so the cores are not what limits it. Each converter transient
holds about 2.5 GB, so eight fill the machine's 24 GB, and signoff runs
eight at once: the ninth record, the third mismatch sample, started at
3,226 s, when the fast corner's 11/128 bench ended, and ran on with seven
cores idle. In CI the row's three skew runs, about 26 minutes each, shared
the cores with the converter's first records.

Fix. A mismatch sample of the sine bench runs its transistor record alone,
without the block runs and the model, which no row reads at a sample. CI
runs the row's configuration at a lower priority and two runs at a time
(about 1.1 GB each), so that its skew runs take the cores that the converter
leaves idle once its first eight records end, and its patience covers that
wait; the tests run beside the sign-off.

The CI run of commit 8cf5a0e on a fresh clone with an empty HOME passed in
6,239 s: spec check 5,769 s (the third mismatch sample started at 3,340 s),
planted faults 449 s, and the row's configuration 5,692 s beside them.
