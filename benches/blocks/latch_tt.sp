dalsteer_latch testbench, tt
* =============================================================================
* latch_tt.sp -- retiming latch driving one switch pair, tt
* =============================================================================

* -----------------------------------------------------------------------------
* Models and cells
* -----------------------------------------------------------------------------

* Relative paths: run from benches/blocks.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/dalsteer_clock.spice
.include ../../cells/dalsteer_latch.spice
.include ../../cells/dalsteer_switch8.spice

.temp  27
.param vsupply = 1.8
.param vdrain  = 1.7
.csparam half = {vsupply/2}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

* The cell under test has its own source so that its current is measured alone.
VDD    VDD    0  {vsupply}
VCELL  VCELL  0  {vsupply}
VDRN   DRAIN  0  {vdrain}

* -----------------------------------------------------------------------------
* Clock, 200 MHz
* -----------------------------------------------------------------------------

VCLK   CLKSRC 0  PWL(0 0 0.95n 0 1.05n {vsupply} 3.45n {vsupply} 3.55n 0 5.95n 0) r=0.95n
XCBUF  CLKSRC 0 0 VDD VDD CLK sky130_fd_sc_hd__clkbuf_4
XCLOCK VDD 0 CLK CK0 CKB0 dalsteer_clock

* -----------------------------------------------------------------------------
* Clock lines, 180 ohm and 40 fF each
* -----------------------------------------------------------------------------

RCK1   CK0    CK1    60
CCK1   CK1    0      13.3f
RCK2   CK1    CK2    60
CCK2   CK2    0      13.3f
RCK3   CK2    CK3    60
CCK3   CK3    0      13.3f

RCKB1  CKB0   CKB1   60
CCKB1  CKB1   0      13.3f
RCKB2  CKB1   CKB2   60
CCKB2  CKB2   0      13.3f
RCKB3  CKB2   CKB3   60
CCKB3  CKB3   0      13.3f

* -----------------------------------------------------------------------------
* Clock load of the other 33 latches
* -----------------------------------------------------------------------------

* Each tap carries the clock gates of 11 latches as one nfet and one pfet with
* source and drain on their rails. The widths are 11 times the clocked devices
* of dalsteer_latch (CK: XSNTA and XSNTB 1.5 each and XMPT 0.5, CKB: XMNT
* 0.5 and XSPTA and XSPTB 1.5 each) and must follow any change to them.
XLCKN1  0    CK1   0    0    sky130_fd_pr__nfet_01v8  W=33 L=0.15 nf=1
+       ad=9.57 as=9.57 pd=66.58 ps=66.58
XLCKP1  VDD  CK1   VDD  VDD  sky130_fd_pr__pfet_01v8  W=5.5  L=0.15 nf=1
+       ad=1.595 as=1.595 pd=11.58 ps=11.58
XLCKN2  0    CK2   0    0    sky130_fd_pr__nfet_01v8  W=33 L=0.15 nf=1
+       ad=9.57 as=9.57 pd=66.58 ps=66.58
XLCKP2  VDD  CK2   VDD  VDD  sky130_fd_pr__pfet_01v8  W=5.5  L=0.15 nf=1
+       ad=1.595 as=1.595 pd=11.58 ps=11.58
XLCKN3  0    CK3   0    0    sky130_fd_pr__nfet_01v8  W=33 L=0.15 nf=1
+       ad=9.57 as=9.57 pd=66.58 ps=66.58
XLCKP3  VDD  CK3   VDD  VDD  sky130_fd_pr__pfet_01v8  W=5.5  L=0.15 nf=1
+       ad=1.595 as=1.595 pd=11.58 ps=11.58

XLCKBN1 0    CKB1  0    0    sky130_fd_pr__nfet_01v8  W=5.5  L=0.15 nf=1
+       ad=1.595 as=1.595 pd=11.58 ps=11.58
XLCKBP1 VDD  CKB1  VDD  VDD  sky130_fd_pr__pfet_01v8  W=33 L=0.15 nf=1
+       ad=9.57 as=9.57 pd=66.58 ps=66.58
XLCKBN2 0    CKB2  0    0    sky130_fd_pr__nfet_01v8  W=5.5  L=0.15 nf=1
+       ad=1.595 as=1.595 pd=11.58 ps=11.58
XLCKBP2 VDD  CKB2  VDD  VDD  sky130_fd_pr__pfet_01v8  W=33 L=0.15 nf=1
+       ad=9.57 as=9.57 pd=66.58 ps=66.58
XLCKBN3 0    CKB3  0    0    sky130_fd_pr__nfet_01v8  W=5.5  L=0.15 nf=1
+       ad=1.595 as=1.595 pd=11.58 ps=11.58
XLCKBP3 VDD  CKB3  VDD  VDD  sky130_fd_pr__pfet_01v8  W=33 L=0.15 nf=1
+       ad=9.57 as=9.57 pd=66.58 ps=66.58

* -----------------------------------------------------------------------------
* Data, toggling every cycle
* -----------------------------------------------------------------------------

VDATA  DSRC   0  PWL(0 0 3.45n 0 3.55n {vsupply} 8.45n {vsupply} 8.55n 0 13.45n 0) r=3.45n
XFLOP  CLK DSRC 0 0 VDD VDD Q sky130_fd_sc_hd__dfxtp_1

* D wire, about 100 um
RD1    Q      DWIRE  45
CD1    DWIRE  0      10f
RD2    DWIRE  D      45
CD2    D      0      10f

* -----------------------------------------------------------------------------
* Latch under test, at the far end of the clock lines
* -----------------------------------------------------------------------------

XDUT   VCELL 0 D CK3 CKB3 GP GN dalsteer_latch

* -----------------------------------------------------------------------------
* Switch pair with source and output loads
* -----------------------------------------------------------------------------

* gate wire
CGP    GP     0      5f
CGN    GN     0      5f

XSW    0 GP GN S OP ON dalsteer_switch8

* cascoded sources
ISRC   S      0      62.75u
CSRC   S      0      60f

ROP    OP     DRAIN  50
RON    ON     DRAIN  50

* -----------------------------------------------------------------------------
* Measurements
* -----------------------------------------------------------------------------

* The flop output toggles from 6 ns on. Crossings are taken at CLK falling
* edges 5 and 6, one per data direction, and the cell current from edge 4 to 6.
.control
set num_threads=1
save v(CLK) v(CK3) v(GP) v(GN) v(S) i(VCELL)
tran 2p 31n

meas tran tfall4  when v(CLK)=half fall=4
meas tran tfall5  when v(CLK)=half fall=5
meas tran tfall6  when v(CLK)=half fall=6
meas tran tcross5 when v(GP)=v(GN) td=tfall5
meas tran tcross6 when v(GP)=v(GN) td=tfall6
meas tran vcross5 find v(GP) at=tcross5
meas tran vcross6 find v(GP) at=tcross6
meas tran tck5    when v(CK3)=half rise=5
meas tran smin    min v(S) from=8n to=31n
meas tran icell   avg i(VCELL) from=tfall4 to=tfall6

* worst of the two directions
let delay5     = tcross5 - tfall5
let delay6     = tcross6 - tfall6
let t_cross_ns = 1e9*(delay5 + delay6 + abs(delay5 - delay6))/2
let v_cross    = (vcross5 + vcross6 - abs(vcross5 - vcross6))/2
let s_min_v    = smin
let i_cell_ua  = -1e6*icell
let t_clk_ns   = 1e9*(tck5 - tfall5)

echo "t_cross_ns = $&t_cross_ns"
echo "v_cross = $&v_cross"
echo "s_min_v = $&s_min_v"
echo "i_cell_ua = $&i_cell_ua"
echo "t_clk_ns = $&t_clk_ns"
.endc

.end
