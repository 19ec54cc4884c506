* =============================================================================
* dalsteer_bias.spice -- wide-swing cascode bias for the array
* =============================================================================

.subckt dalsteer_bias VDD VSS VBN VCN

* -----------------------------------------------------------------------------
* Reference copy
* -----------------------------------------------------------------------------

* The reference current enters VBN, the drain node of the reference group in
* the array, so VBN needs no device here. Two unit widths copy a quarter of
* the reference current for the cascode bias.
XMCOPY  NCOPY  VBN    VSS  VSS  sky130_fd_pr__nfet_01v8      W=6.0 L=2.7 nf=1
+       ad=1.74 as=1.74 pd=12.58 ps=12.58

* lvt so the diode keeps the copy out of triode at 1.62 V, cold
XMPD    NCOPY  NCOPY  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  W=4.0 L=1.0 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO    VCN    NCOPY  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  W=4.0 L=1.0 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58

* -----------------------------------------------------------------------------
* Cascode gate
* -----------------------------------------------------------------------------

* W/L 0.31 puts the unit drains about 0.28 V above their Vdsat at tt and
* 0.26 V above at ss, cold
XMDIODE VCN    VCN    VSS  VSS  sky130_fd_pr__nfet_01v8      W=0.5 L=1.6 nf=1
+       ad=0.145 as=0.145 pd=1.58 ps=1.58

* -----------------------------------------------------------------------------
* Decoupling
* -----------------------------------------------------------------------------

* 263 unit gates already hold about 17 pF on VBN. These caps take the fast
* kicks that the switching drains couple in through the cascodes.
XCVBN   VBN    VSS    sky130_fd_pr__cap_mim_m3_1  W=22 L=22
XCVCN   VCN    VSS    sky130_fd_pr__cap_mim_m3_1  W=22 L=22

.ends
