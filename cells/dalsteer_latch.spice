* =============================================================================
* dalsteer_latch.spice -- retiming flip-flop and switch gate drivers
* =============================================================================

.subckt dalsteer_latch VDD VSS D CK CKB GP GN

* -----------------------------------------------------------------------------
* Data complement
* -----------------------------------------------------------------------------

XDN    DB   D    VSS  VSS  sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 nf=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP    DB   D    VDD  VDD  sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 nf=1
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* -----------------------------------------------------------------------------
* Master latch, transparent while CKB is high
* -----------------------------------------------------------------------------

* clocked inverters D -> MB, DB -> M
* Minimum sizes, because the master has half a period to settle.
XMNA   MB   D    TM   VSS  sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 nf=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB   M    DB   TM   VSS  sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 nf=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNT   TM   CKB  VSS  VSS  sky130_fd_pr__nfet_01v8      W=0.5  L=0.15 nf=1
+      ad=0.145  as=0.145  pd=1.58 ps=1.58
XMPA   MB   D    HM   VDD  sky130_fd_pr__pfet_01v8      W=0.5  L=0.15 nf=1
+      ad=0.145  as=0.145  pd=1.58 ps=1.58
XMPB   M    DB   HM   VDD  sky130_fd_pr__pfet_01v8      W=0.5  L=0.15 nf=1
+      ad=0.145  as=0.145  pd=1.58 ps=1.58
XMPT   HM   CK   VDD  VDD  sky130_fd_pr__pfet_01v8      W=0.5  L=0.15 nf=1
+      ad=0.145  as=0.145  pd=1.58 ps=1.58

* keeper, long and narrow so that the clocked inverters overwrite it
XMKN1  M    MB   VSS  VSS  sky130_fd_pr__nfet_01v8      W=0.42 L=0.3  nf=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN2  MB   M    VSS  VSS  sky130_fd_pr__nfet_01v8      W=0.42 L=0.3  nf=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP1  M    MB   VDD  VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.42 L=0.3  nf=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP2  MB   M    VDD  VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.42 L=0.3  nf=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Slave latch, transparent while CK is high
* -----------------------------------------------------------------------------

* Equal widths leave the pull-up stack about half as strong as the pull-down
* stack. The falling node turns its switch on first and the rising node turns
* the other one off later, which sets the high GP/GN crossing.
* The clocked devices sit next to Q and QB, each branch with its own, so the
* master's switching in the hold phase stays off the switch gates.
XSNTA  QB   CK   TSA  VSS  sky130_fd_pr__nfet_01v8      W=1.5  L=0.15 nf=1
+      ad=0.435  as=0.435  pd=3.58 ps=3.58
XSNA   TSA  M    VSS  VSS  sky130_fd_pr__nfet_01v8      W=1.5  L=0.15 nf=1
+      ad=0.435  as=0.435  pd=3.58 ps=3.58
XSNTB  Q    CK   TSB  VSS  sky130_fd_pr__nfet_01v8      W=1.5  L=0.15 nf=1
+      ad=0.435  as=0.435  pd=3.58 ps=3.58
XSNB   TSB  MB   VSS  VSS  sky130_fd_pr__nfet_01v8      W=1.5  L=0.15 nf=1
+      ad=0.435  as=0.435  pd=3.58 ps=3.58
XSPTA  QB   CKB  HSA  VDD  sky130_fd_pr__pfet_01v8      W=1.5  L=0.15 nf=1
+      ad=0.435  as=0.435  pd=3.58 ps=3.58
XSPA   HSA  M    VDD  VDD  sky130_fd_pr__pfet_01v8      W=1.5  L=0.15 nf=1
+      ad=0.435  as=0.435  pd=3.58 ps=3.58
XSPTB  Q    CKB  HSB  VDD  sky130_fd_pr__pfet_01v8      W=1.5  L=0.15 nf=1
+      ad=0.435  as=0.435  pd=3.58 ps=3.58
XSPB   HSB  MB   VDD  VDD  sky130_fd_pr__pfet_01v8      W=1.5  L=0.15 nf=1
+      ad=0.435  as=0.435  pd=3.58 ps=3.58

* injection dummies
* Shorted devices on the opposite clock take back part of the charge that the
* clocked devices put on Q and QB as the slave closes. That kick reached the
* switch gates through the drivers and moved every common source at once.
* Width 0.5 left a smaller kick than 0.75 at the slow corner.
XSDNA  QB   CKB  QB   VSS  sky130_fd_pr__nfet_01v8      W=0.5  L=0.15 nf=1
+      ad=0.145  as=0.145  pd=1.58 ps=1.58
XSDNB  Q    CKB  Q    VSS  sky130_fd_pr__nfet_01v8      W=0.5  L=0.15 nf=1
+      ad=0.145  as=0.145  pd=1.58 ps=1.58
XSDPA  QB   CK   QB   VDD  sky130_fd_pr__pfet_01v8      W=0.5  L=0.15 nf=1
+      ad=0.145  as=0.145  pd=1.58 ps=1.58
XSDPB  Q    CK   Q    VDD  sky130_fd_pr__pfet_01v8      W=0.5  L=0.15 nf=1
+      ad=0.145  as=0.145  pd=1.58 ps=1.58

* keeper, long and narrow so that the clocked inverters overwrite it
XSKN1  Q    QB   VSS  VSS  sky130_fd_pr__nfet_01v8      W=0.42 L=0.3  nf=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSKN2  QB   Q    VSS  VSS  sky130_fd_pr__nfet_01v8      W=0.42 L=0.3  nf=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSKP1  Q    QB   VDD  VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.42 L=0.3  nf=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSKP2  QB   Q    VDD  VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.42 L=0.3  nf=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Switch gate drivers
* -----------------------------------------------------------------------------

* Sized for about 30 fF of switch gate and wire each. Larger drivers loaded
* the slave and delayed the crossing.
XGPN   GP   QB   VSS  VSS  sky130_fd_pr__nfet_01v8      W=1.5  L=0.15 nf=1
+      ad=0.435  as=0.435  pd=3.58 ps=3.58
XGPP   GP   QB   VDD  VDD  sky130_fd_pr__pfet_01v8      W=3.0  L=0.15 nf=1
+      ad=0.87   as=0.87   pd=6.58 ps=6.58
XGNN   GN   Q    VSS  VSS  sky130_fd_pr__nfet_01v8      W=1.5  L=0.15 nf=1
+      ad=0.435  as=0.435  pd=3.58 ps=3.58
XGNP   GN   Q    VDD  VDD  sky130_fd_pr__pfet_01v8      W=3.0  L=0.15 nf=1
+      ad=0.87   as=0.87   pd=6.58 ps=6.58

.ends
