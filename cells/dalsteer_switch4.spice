* =============================================================================
* dalsteer_switch4.spice -- lvt steering pair, 4-unit group
* =============================================================================

.subckt dalsteer_switch4 VSS GP GN S OP ON

* steering pair
* width scaled with the 31.4 uA group current, equal density
XMP  OP  GP  S  VSS  sky130_fd_pr__nfet_01v8_lvt  W=5.0 L=0.5 nf=1
+    ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN  ON  GN  S  VSS  sky130_fd_pr__nfet_01v8_lvt  W=5.0 L=0.5 nf=1
+    ad=1.45 as=1.45 pd=10.58 ps=10.58

* dummy gate area
* Tops up the gate load to that of the 8-unit pair, so every driver
* switches at the same time. The channel sits on S like the real pair.
XDP  S   GP  S  VSS  sky130_fd_pr__nfet_01v8_lvt  W=5.0 L=0.5 nf=1
+    ad=1.45 as=1.45 pd=10.58 ps=10.58
XDN  S   GN  S  VSS  sky130_fd_pr__nfet_01v8_lvt  W=5.0 L=0.5 nf=1
+    ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends
