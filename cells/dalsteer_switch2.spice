* =============================================================================
* dalsteer_switch2.spice -- lvt steering pair, 2-unit group
* =============================================================================

.subckt dalsteer_switch2 VSS GP GN S OP ON

* steering pair
* width scaled with the 15.7 uA group current, equal density
XMP  OP  GP  S  VSS  sky130_fd_pr__nfet_01v8_lvt  W=2.5 L=0.5 nf=1
+    ad=0.725 as=0.725 pd=5.58 ps=5.58
XMN  ON  GN  S  VSS  sky130_fd_pr__nfet_01v8_lvt  W=2.5 L=0.5 nf=1
+    ad=0.725 as=0.725 pd=5.58 ps=5.58

* dummy gate area
* Tops up the gate load to that of the 8-unit pair, so every driver
* switches at the same time. The channel sits on S like the real pair.
XDP  S   GP  S  VSS  sky130_fd_pr__nfet_01v8_lvt  W=7.5 L=0.5 nf=1
+    ad=2.175 as=2.175 pd=15.58 ps=15.58
XDN  S   GN  S  VSS  sky130_fd_pr__nfet_01v8_lvt  W=7.5 L=0.5 nf=1
+    ad=2.175 as=2.175 pd=15.58 ps=15.58

.ends
