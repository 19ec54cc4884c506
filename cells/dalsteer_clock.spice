* =============================================================================
* dalsteer_clock.spice -- complementary clock driver for the retiming latches
* =============================================================================

.subckt dalsteer_clock VDD VSS CLK SLEEP CK CKB

* -----------------------------------------------------------------------------
* CK chain, three stages
* -----------------------------------------------------------------------------

* Each stage is about 2.5 times the last. The last drives 34 latches, about
* 120 um of clocked gate, and 200 um of line. P is 2.5 times N for equal edges.
* The first stage of each chain is a NOR with SLEEP, which holds the CLK-high
* state while asleep. SLEEP changes while CLK is high, so no short pulse
* leaves. Its series P pair is twice as wide, for the same edge.
XA1N   A1   CLK  VSS  VSS  sky130_fd_pr__nfet_01v8  W=1.7  L=0.15 nf=1
+      ad=0.493  as=0.493  pd=3.98  ps=3.98
XA1S   A1   SLEEP VSS VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 nf=1
+      ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XA1Q   NA1  SLEEP VDD VDD  sky130_fd_pr__pfet_01v8  W=8.5  L=0.15 nf=1
+      ad=2.465  as=2.465  pd=17.58 ps=17.58
XA1P   A1   CLK  NA1  VDD  sky130_fd_pr__pfet_01v8  W=8.5  L=0.15 nf=1
+      ad=2.465  as=2.465  pd=17.58 ps=17.58
XA2N   A2   A1   VSS  VSS  sky130_fd_pr__nfet_01v8  W=4.0  L=0.15 nf=1
+      ad=1.16   as=1.16   pd=8.58  ps=8.58
XA2P   A2   A1   VDD  VDD  sky130_fd_pr__pfet_01v8  W=10.0 L=0.15 nf=1
+      ad=2.9    as=2.9    pd=20.58 ps=20.58
XA3N   CK   A2   VSS  VSS  sky130_fd_pr__nfet_01v8  W=10.0 L=0.15 nf=1
+      ad=2.9    as=2.9    pd=20.58 ps=20.58
XA3P   CK   A2   VDD  VDD  sky130_fd_pr__pfet_01v8  W=24.0 L=0.15 nf=1
+      ad=6.96   as=6.96   pd=48.58 ps=48.58

* -----------------------------------------------------------------------------
* CKB chain, two stages
* -----------------------------------------------------------------------------

* same output stage as CK, so both lines see the same drive
XB1N   B1   CLK  VSS  VSS  sky130_fd_pr__nfet_01v8  W=2.8  L=0.15 nf=1
+      ad=0.812  as=0.812  pd=6.18  ps=6.18
XB1S   B1   SLEEP VSS VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 nf=1
+      ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XB1Q   NB1  SLEEP VDD VDD  sky130_fd_pr__pfet_01v8  W=14.0 L=0.15 nf=1
+      ad=4.06   as=4.06   pd=28.58 ps=28.58
XB1P   B1   CLK  NB1  VDD  sky130_fd_pr__pfet_01v8  W=14.0 L=0.15 nf=1
+      ad=4.06   as=4.06   pd=28.58 ps=28.58
XB2N   CKB  B1   VSS  VSS  sky130_fd_pr__nfet_01v8  W=10.0 L=0.15 nf=1
+      ad=2.9    as=2.9    pd=20.58 ps=20.58
XB2P   CKB  B1   VDD  VDD  sky130_fd_pr__pfet_01v8  W=24.0 L=0.15 nf=1
+      ad=6.96   as=6.96   pd=48.58 ps=48.58

* -----------------------------------------------------------------------------
* Phase alignment
* -----------------------------------------------------------------------------

* The CK chain has one stage more than the CKB chain. The cross-coupled pair
* on the inputs of the output stages pulls the remaining mismatch down to about
* 10 ps at tt, ss and ff.
XX1N   B1   A2   VSS  VSS  sky130_fd_pr__nfet_01v8  W=1.2  L=0.15 nf=1
+      ad=0.348  as=0.348  pd=2.98  ps=2.98
XX1P   B1   A2   VDD  VDD  sky130_fd_pr__pfet_01v8  W=3.0  L=0.15 nf=1
+      ad=0.87   as=0.87   pd=6.58  ps=6.58
XX2N   A2   B1   VSS  VSS  sky130_fd_pr__nfet_01v8  W=1.2  L=0.15 nf=1
+      ad=0.348  as=0.348  pd=2.98  ps=2.98
XX2P   A2   B1   VDD  VDD  sky130_fd_pr__pfet_01v8  W=3.0  L=0.15 nf=1
+      ad=0.87   as=0.87   pd=6.58  ps=6.58

.ends
