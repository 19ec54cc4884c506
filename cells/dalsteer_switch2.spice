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
* Tops up the driver load so that this pair crosses with the 8-unit pair.
* The channel sits on VSS, never on S, because a 1-, 2- or 4-unit current
* recharges S slowly. Inverted from about 0.4 V rather than S + Vt, it loads
* the gate for more of the swing, so it is 0.4 of the missing switch width.
XDP  VSS GP  VSS VSS  sky130_fd_pr__nfet_01v8_lvt  W=3.0 L=0.5 nf=1
+    ad=0.87 as=0.87 pd=6.58 ps=6.58
XDN  VSS GN  VSS VSS  sky130_fd_pr__nfet_01v8_lvt  W=3.0 L=0.5 nf=1
+    ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends
