* =============================================================================
* dalsteer_switch8.spice -- lvt steering pair, 8-unit group
* =============================================================================

.subckt dalsteer_switch8 VSS GP GN S OP ON

* steering pair
* about 0.1 V overdrive at 62.75 uA; L 0.5 keeps S near 0.8 V at ss, cold
XMP  OP  GP  S  VSS  sky130_fd_pr__nfet_01v8_lvt  W=10.0 L=0.5 nf=1
+    ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN  ON  GN  S  VSS  sky130_fd_pr__nfet_01v8_lvt  W=10.0 L=0.5 nf=1
+    ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends
