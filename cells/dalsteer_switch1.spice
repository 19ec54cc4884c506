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
* Tops up the driver load so that this pair crosses with the 8-unit pair.
* The channel sits on VSS, never on S, because a 1-, 2- or 4-unit current
* recharges S slowly. Inverted from about 0.4 V rather than S + Vt, it loads
* the gate for more of the swing, so it is 0.4 of the missing switch width.
XDP  VSS GP  VSS VSS  sky130_fd_pr__nfet_01v8_lvt  W=3.5 L=0.5 nf=1
+    ad=1.015 as=1.015 pd=7.58 ps=7.58
XDN  VSS GN  VSS VSS  sky130_fd_pr__nfet_01v8_lvt  W=3.5 L=0.5 nf=1
+    ad=1.015 as=1.015 pd=7.58 ps=7.58

.ends
