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
