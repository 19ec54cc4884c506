* =============================================================================
* dalsteer_bias.spice -- gain mirror, sleep and wide-swing cascode bias
* =============================================================================

.subckt dalsteer_bias VDD VSS IREF VBN VCN GAIN2 GAIN1 GAIN0 SLEEP

* -----------------------------------------------------------------------------
* Mode logic
* -----------------------------------------------------------------------------

XSLN    SLEEPB SLEEP  VSS  VSS  sky130_fd_pr__nfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XSLP    SLEEPB SLEEP  VDD  VDD  sky130_fd_pr__pfet_01v8      W=2.0 L=0.15 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58

* Recharge timer. Asleep, TIMER is held at VDD. On waking a quarter of a gain
* unit discharges it, and the aid lasts until TIMER crosses the NAND's
* threshold, about 0.45 us, whatever the gain.
XTP     TIMER  SLEEPB VDD  VDD  sky130_fd_pr__pfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XTS     TIMER  SLEEPB NTS  VSS  sky130_fd_pr__nfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XTI     NTS    IREF   VSS  VSS  sky130_fd_pr__nfet_01v8      W=1.0 L=4.0  nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XCT     TIMER  VSS    sky130_fd_pr__cap_mim_m3_1 W=18 L=18

* AIDB = NAND(SLEEPB, TIMER), AID its inverse
XAN1    AIDB   SLEEPB NAN  VSS  sky130_fd_pr__nfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN2    NAN    TIMER  VSS  VSS  sky130_fd_pr__nfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XAP1    AIDB   SLEEPB VDD  VDD  sky130_fd_pr__pfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XAP2    AIDB   TIMER  VDD  VDD  sky130_fd_pr__pfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XAIN    AID    AIDB   VSS  VSS  sky130_fd_pr__nfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XAIP    AID    AIDB   VDD  VDD  sky130_fd_pr__pfet_01v8      W=2.0 L=0.15 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* Gain decoder
* -----------------------------------------------------------------------------

* ON1 to ON3 enable the gain groups while awake, AON1 to AON3 their aid
* while the aid runs. OFF and AOFF are their inverses.
XDG1N1  OFF1   GAIN0  NDG1 VSS  sky130_fd_pr__nfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XDG1N2  NDG1   SLEEPB VSS  VSS  sky130_fd_pr__nfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XDG1P1  OFF1   GAIN0  VDD  VDD  sky130_fd_pr__pfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XDG1P2  OFF1   SLEEPB VDD  VDD  sky130_fd_pr__pfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XIG1N   ON1    OFF1   VSS  VSS  sky130_fd_pr__nfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XIG1P   ON1    OFF1   VDD  VDD  sky130_fd_pr__pfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XDG2N1  OFF2   GAIN1  NDG2 VSS  sky130_fd_pr__nfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XDG2N2  NDG2   SLEEPB VSS  VSS  sky130_fd_pr__nfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XDG2P1  OFF2   GAIN1  VDD  VDD  sky130_fd_pr__pfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XDG2P2  OFF2   SLEEPB VDD  VDD  sky130_fd_pr__pfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XIG2N   ON2    OFF2   VSS  VSS  sky130_fd_pr__nfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XIG2P   ON2    OFF2   VDD  VDD  sky130_fd_pr__pfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XDG3N1  OFF3   GAIN2  NDG3 VSS  sky130_fd_pr__nfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XDG3N2  NDG3   SLEEPB VSS  VSS  sky130_fd_pr__nfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XDG3P1  OFF3   GAIN2  VDD  VDD  sky130_fd_pr__pfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XDG3P2  OFF3   SLEEPB VDD  VDD  sky130_fd_pr__pfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XIG3N   ON3    OFF3   VSS  VSS  sky130_fd_pr__nfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XIG3P   ON3    OFF3   VDD  VDD  sky130_fd_pr__pfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XDA1N1  AOFF1  GAIN0  NDA1 VSS  sky130_fd_pr__nfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XDA1N2  NDA1   AID    VSS  VSS  sky130_fd_pr__nfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XDA1P1  AOFF1  GAIN0  VDD  VDD  sky130_fd_pr__pfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XDA1P2  AOFF1  AID    VDD  VDD  sky130_fd_pr__pfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XIA1N   AON1   AOFF1  VSS  VSS  sky130_fd_pr__nfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XIA1P   AON1   AOFF1  VDD  VDD  sky130_fd_pr__pfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XDA2N1  AOFF2  GAIN1  NDA2 VSS  sky130_fd_pr__nfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XDA2N2  NDA2   AID    VSS  VSS  sky130_fd_pr__nfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XDA2P1  AOFF2  GAIN1  VDD  VDD  sky130_fd_pr__pfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XDA2P2  AOFF2  AID    VDD  VDD  sky130_fd_pr__pfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XIA2N   AON2   AOFF2  VSS  VSS  sky130_fd_pr__nfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XIA2P   AON2   AOFF2  VDD  VDD  sky130_fd_pr__pfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XDA3N1  AOFF3  GAIN2  NDA3 VSS  sky130_fd_pr__nfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XDA3N2  NDA3   AID    VSS  VSS  sky130_fd_pr__nfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XDA3P1  AOFF3  GAIN2  VDD  VDD  sky130_fd_pr__pfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XDA3P2  AOFF3  AID    VDD  VDD  sky130_fd_pr__pfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XIA3N   AON3   AOFF3  VSS  VSS  sky130_fd_pr__nfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XIA3P   AON3   AOFF3  VDD  VDD  sky130_fd_pr__pfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Reference mirror
* -----------------------------------------------------------------------------

* Eight input units take the IREF pin, which keeps flowing to VSS asleep.
* Unit W=4 L=4: 16 um2 of gate and about 0.24 V of overdrive at 7.8 uA.
* Every unit is its own device, because the kit's threshold shift follows
* a device's whole width.
XMGI1   IREF   IREF   VSS  VSS  sky130_fd_pr__nfet_01v8      W=4.0  L=4.0 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGI2   IREF   IREF   VSS  VSS  sky130_fd_pr__nfet_01v8      W=4.0  L=4.0 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGI3   IREF   IREF   VSS  VSS  sky130_fd_pr__nfet_01v8      W=4.0  L=4.0 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGI4   IREF   IREF   VSS  VSS  sky130_fd_pr__nfet_01v8      W=4.0  L=4.0 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGI5   IREF   IREF   VSS  VSS  sky130_fd_pr__nfet_01v8      W=4.0  L=4.0 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGI6   IREF   IREF   VSS  VSS  sky130_fd_pr__nfet_01v8      W=4.0  L=4.0 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGI7   IREF   IREF   VSS  VSS  sky130_fd_pr__nfet_01v8      W=4.0  L=4.0 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGI8   IREF   IREF   VSS  VSS  sky130_fd_pr__nfet_01v8      W=4.0  L=4.0 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58

* Eight output units turn the whole reference current up at every gain, so
* the PMOS mirror runs at one current density and its error from the two
* drains' different levels does not follow the gain.
XMGU1   NSUM   IREF   VSS  VSS  sky130_fd_pr__nfet_01v8      W=4.0  L=4.0 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGU2   NSUM   IREF   VSS  VSS  sky130_fd_pr__nfet_01v8      W=4.0  L=4.0 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGU3   NSUM   IREF   VSS  VSS  sky130_fd_pr__nfet_01v8      W=4.0  L=4.0 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGU4   NSUM   IREF   VSS  VSS  sky130_fd_pr__nfet_01v8      W=4.0  L=4.0 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGU5   NSUM   IREF   VSS  VSS  sky130_fd_pr__nfet_01v8      W=4.0  L=4.0 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGU6   NSUM   IREF   VSS  VSS  sky130_fd_pr__nfet_01v8      W=4.0  L=4.0 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGU7   NSUM   IREF   VSS  VSS  sky130_fd_pr__nfet_01v8      W=4.0  L=4.0 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGU8   NSUM   IREF   VSS  VSS  sky130_fd_pr__nfet_01v8      W=4.0  L=4.0 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
XSGS    NGP    SLEEPB NSUM VSS  sky130_fd_pr__nfet_01v8      W=8.0 L=0.5 nf=1
+       ad=2.32 as=2.32 pd=16.58 ps=16.58

* -----------------------------------------------------------------------------
* Gain units
* -----------------------------------------------------------------------------

* Eight PMOS units of the diode's eighth, one always on and 1, 2 and 4
* switched by GAIN0 to GAIN2. A group is switched at its gates, which are
* held at VDD when off, because a cut source leaks 20 to 130 nA per unit
* through its switch at the fast corner, 16 % of GAIN = 0. L=6 holds the
* error from the drains' different levels near 1 % when hot, and lvt with
* W/L 10 keeps the diode's drop inside 1.62 V at the cold corner.
XMGP1   NGP    NGP    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  W=7.5  L=6.0 nf=1
+       ad=2.175 as=2.175 pd=15.58 ps=15.58
XMGP2   NGP    NGP    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  W=7.5  L=6.0 nf=1
+       ad=2.175 as=2.175 pd=15.58 ps=15.58
XMGP3   NGP    NGP    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  W=7.5  L=6.0 nf=1
+       ad=2.175 as=2.175 pd=15.58 ps=15.58
XMGP4   NGP    NGP    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  W=7.5  L=6.0 nf=1
+       ad=2.175 as=2.175 pd=15.58 ps=15.58
XMGP5   NGP    NGP    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  W=7.5  L=6.0 nf=1
+       ad=2.175 as=2.175 pd=15.58 ps=15.58
XMGP6   NGP    NGP    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  W=7.5  L=6.0 nf=1
+       ad=2.175 as=2.175 pd=15.58 ps=15.58
XMGP7   NGP    NGP    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  W=7.5  L=6.0 nf=1
+       ad=2.175 as=2.175 pd=15.58 ps=15.58
XMGP8   NGP    NGP    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  W=7.5  L=6.0 nf=1
+       ad=2.175 as=2.175 pd=15.58 ps=15.58
XSG0N  NGG0   SLEEPB NGP  VSS  sky130_fd_pr__nfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XSG0P  NGG0   SLEEP  NGP  VDD  sky130_fd_pr__pfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XSG0U  NGG0   SLEEPB VDD  VDD  sky130_fd_pr__pfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGO0   VBN    NGG0  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  W=7.5  L=6.0 nf=1
+       ad=2.175 as=2.175 pd=15.58 ps=15.58
XSG1N  NGG1   ON1    NGP  VSS  sky130_fd_pr__nfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XSG1P  NGG1   OFF1   NGP  VDD  sky130_fd_pr__pfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XSG1U  NGG1   ON1    VDD  VDD  sky130_fd_pr__pfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGO1   VBN    NGG1  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  W=7.5  L=6.0 nf=1
+       ad=2.175 as=2.175 pd=15.58 ps=15.58
XSG2N  NGG2   ON2    NGP  VSS  sky130_fd_pr__nfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XSG2P  NGG2   OFF2   NGP  VDD  sky130_fd_pr__pfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XSG2U  NGG2   ON2    VDD  VDD  sky130_fd_pr__pfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGO2   VBN    NGG2  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  W=7.5  L=6.0 nf=1
+       ad=2.175 as=2.175 pd=15.58 ps=15.58
XMGO3   VBN    NGG2  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  W=7.5  L=6.0 nf=1
+       ad=2.175 as=2.175 pd=15.58 ps=15.58
XSG3N  NGG3   ON3    NGP  VSS  sky130_fd_pr__nfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XSG3P  NGG3   OFF3   NGP  VDD  sky130_fd_pr__pfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XSG3U  NGG3   ON3    VDD  VDD  sky130_fd_pr__pfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGO4   VBN    NGG3  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  W=7.5  L=6.0 nf=1
+       ad=2.175 as=2.175 pd=15.58 ps=15.58
XMGO5   VBN    NGG3  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  W=7.5  L=6.0 nf=1
+       ad=2.175 as=2.175 pd=15.58 ps=15.58
XMGO6   VBN    NGG3  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  W=7.5  L=6.0 nf=1
+       ad=2.175 as=2.175 pd=15.58 ps=15.58
XMGO7   VBN    NGG3  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  W=7.5  L=6.0 nf=1
+       ad=2.175 as=2.175 pd=15.58 ps=15.58

* -----------------------------------------------------------------------------
* VBN recharge aid
* -----------------------------------------------------------------------------

* Seven times each switched-in unit, into seven times the reference group's
* W/L, so VBN heads for its own level eight times faster at every gain and
* is left there when the aid stops. NGP carries the same current throughout,
* so it does not move when the aid stops. L=4 sets the aid within 0.5 % of
* seven parts at tt, with a quarter of the main units' gate area. The aid
* diode is 56 array source units, as the reference group.
XSA0N  NGA0   AID    NGP  VSS  sky130_fd_pr__nfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA0P  NGA0   AIDB   NGP  VDD  sky130_fd_pr__pfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA0U  NGA0   AID    VDD  VDD  sky130_fd_pr__pfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGA0   VBN    NGA0  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  W=35.0 L=4.0 nf=1
+       ad=10.15 as=10.15 pd=70.58 ps=70.58
XSA1N  NGA1   AON1   NGP  VSS  sky130_fd_pr__nfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA1P  NGA1   AOFF1  NGP  VDD  sky130_fd_pr__pfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA1U  NGA1   AON1   VDD  VDD  sky130_fd_pr__pfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGA1   VBN    NGA1  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  W=35.0 L=4.0 nf=1
+       ad=10.15 as=10.15 pd=70.58 ps=70.58
XSA2N  NGA2   AON2   NGP  VSS  sky130_fd_pr__nfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA2P  NGA2   AOFF2  NGP  VDD  sky130_fd_pr__pfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA2U  NGA2   AON2   VDD  VDD  sky130_fd_pr__pfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGA2   VBN    NGA2  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  W=35.0 L=4.0 nf=1
+       ad=10.15 as=10.15 pd=70.58 ps=70.58
XMGA3   VBN    NGA2  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  W=35.0 L=4.0 nf=1
+       ad=10.15 as=10.15 pd=70.58 ps=70.58
XSA3N  NGA3   AON3   NGP  VSS  sky130_fd_pr__nfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA3P  NGA3   AOFF3  NGP  VDD  sky130_fd_pr__pfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA3U  NGA3   AON3   VDD  VDD  sky130_fd_pr__pfet_01v8      W=1.0 L=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGA4   VBN    NGA3  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  W=35.0 L=4.0 nf=1
+       ad=10.15 as=10.15 pd=70.58 ps=70.58
XMGA5   VBN    NGA3  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  W=35.0 L=4.0 nf=1
+       ad=10.15 as=10.15 pd=70.58 ps=70.58
XMGA6   VBN    NGA3  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  W=35.0 L=4.0 nf=1
+       ad=10.15 as=10.15 pd=70.58 ps=70.58
XMGA7   VBN    NGA3  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  W=35.0 L=4.0 nf=1
+       ad=10.15 as=10.15 pd=70.58 ps=70.58

XMAD    NAD    VBN    VSS  VSS  sky130_fd_pr__nfet_01v8      W=3.0 L=2.7 nf=1 m=56
+       ad=0.87 as=0.87 pd=6.58 ps=6.58
XSAD    VBN    AID    NAD  VSS  sky130_fd_pr__nfet_01v8      W=10.0 L=0.15 nf=1
+       ad=2.9 as=2.9 pd=20.58 ps=20.58

* -----------------------------------------------------------------------------
* Reference copy
* -----------------------------------------------------------------------------

* Two unit widths copy a quarter of the reference current for the cascode
* bias. The aid adds fifteen copies, and fifteen diodes below take them.
* Copies are whole devices, because the kit's threshold shift follows a
* device's width.
XMCOPY  NCOPY  VBN    VSS  VSS  sky130_fd_pr__nfet_01v8      W=6.0 L=2.7 nf=1
+       ad=1.74 as=1.74 pd=12.58 ps=12.58
XMCA    NCA    VBN    VSS  VSS  sky130_fd_pr__nfet_01v8      W=6.0 L=2.7 nf=1 m=15
+       ad=1.74 as=1.74 pd=12.58 ps=12.58
XSCA    NCOPY  AID    NCA  VSS  sky130_fd_pr__nfet_01v8      W=4.0 L=0.15 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58

* lvt so the diode keeps the copy out of triode at 1.62 V, cold. Asleep
* both sources are cut.
XSPD    NSD    SLEEP  VDD  VDD  sky130_fd_pr__pfet_01v8      W=4.0 L=0.15 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD    NCOPY  NCOPY  NSD  VDD  sky130_fd_pr__pfet_01v8_lvt  W=8.0 L=1.0 nf=2
+       ad=2.32 as=2.32 pd=16.58 ps=16.58
XSPO    NSO    SLEEP  VDD  VDD  sky130_fd_pr__pfet_01v8      W=4.0 L=0.15 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO    VCN    NCOPY  NSO  VDD  sky130_fd_pr__pfet_01v8_lvt  W=8.0 L=1.0 nf=2
+       ad=2.32 as=2.32 pd=16.58 ps=16.58

* -----------------------------------------------------------------------------
* Cascode gate
* -----------------------------------------------------------------------------

* W/L 0.31 puts the unit drains about 0.28 V above their Vdsat at tt and
* 0.26 V above at ss, cold. The aid's diode is fifteen of it.
XMDIODE VCN    VCN    VSS  VSS  sky130_fd_pr__nfet_01v8      W=0.5 L=1.6 nf=1
+       ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDA    NDA    VCN    VSS  VSS  sky130_fd_pr__nfet_01v8      W=0.5 L=1.6 nf=1 m=15
+       ad=0.145 as=0.145 pd=1.58 ps=1.58
XSDA    VCN    AID    NDA  VSS  sky130_fd_pr__nfet_01v8      W=4.0 L=0.15 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58

* -----------------------------------------------------------------------------
* Sleep
* -----------------------------------------------------------------------------

* Asleep, VBN and VCN are pulled to VSS, and the scaled and copied currents
* are cut by the switches above. L=0.5 keeps their leakage off VBN when hot.
XPVBN   VBN    SLEEP  VSS  VSS  sky130_fd_pr__nfet_01v8      W=1.0 L=0.5 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XPVCN   VCN    SLEEP  VSS  VSS  sky130_fd_pr__nfet_01v8      W=1.0 L=0.5 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Decoupling
* -----------------------------------------------------------------------------

* 263 unit gates already hold about 17 pF on VBN. These caps take the fast
* kicks that the switching drains couple in through the cascodes.
XCVBN   VBN    VSS    sky130_fd_pr__cap_mim_m3_1  W=22 L=22
XCVCN   VCN    VSS    sky130_fd_pr__cap_mim_m3_1  W=22 L=22

.ends
