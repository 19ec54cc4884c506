* =============================================================================
* dalsteer_switch1.spice -- lvt steering pair, 1-unit group
* =============================================================================

.subckt dalsteer_switch1 VSS GP GN S OP ON

* steering pair
* width scaled with the 7.84 uA group current, equal density
XMP  OP  GP  S  VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.25 L=0.5 nf=1
+    ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMN  ON  GN  S  VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.25 L=0.5 nf=1
+    ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* dummy gate area
* Tops up the gate load to that of the 8-unit pair, so every driver
* switches at the same time. The channel sits on S like the real pair.
XDP  S   GP  S  VSS  sky130_fd_pr__nfet_01v8_lvt  W=8.75 L=0.5 nf=1
+    ad=2.5375 as=2.5375 pd=18.08 ps=18.08
XDN  S   GN  S  VSS  sky130_fd_pr__nfet_01v8_lvt  W=8.75 L=0.5 nf=1
+    ad=2.5375 as=2.5375 pd=18.08 ps=18.08

.ends
