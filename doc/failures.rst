=======================
Dalsteer Design Failures
=======================

Each design failure met while building the converter is kept here with its
cause and its fix. A limit that is still missed lists every attempt with the
run that measured it.

1. Master switching reached the outputs
=======================================

In the first whole-converter settle run at typical, the 0 to 255 step left the
0.5 LSB band at 3.26 ns, while the fall settled in 0.77 ns. A 1.8 mV (2.3 LSB)
disturbance appeared about 0.5 ns after the rising CLK edge, when the logic
changed the latch inputs and every master latch flipped.

Cause. The slave latch had its data devices next to Q and QB and shared one
clocked tail and one clocked head between both branches. With the slave
opaque, a flipping master connected Q or QB to the floating tail or head node,
and the charge sharing moved the gate drivers and so the switch gates and the
common-source nodes.

Fix. Each slave branch has its own clocked devices, placed next to Q and QB,
so the master's switching moves only the internal stack nodes. On the latch
bench the output disturbance fell from 0.37 mV to 0.09 mV peak to peak per
cell, and the settle bench at typical then read 0.80 ns in both directions.
The clock lines carry 1.5 um more gate per latch, which moved the slow-corner
crossing from 0.45 to 0.48 ns after the CLK pin edge.
