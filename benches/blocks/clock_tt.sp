dalsteer_clock testbench, tt
* =============================================================================
* clock_tt.sp -- clock driver with 34 latch loads, tt
* =============================================================================

* -----------------------------------------------------------------------------
* Models and cells
* -----------------------------------------------------------------------------

* Relative paths: run from benches/blocks.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/dalsteer_clock.spice

.temp     27
.param    vsupply = 1.8
.csparam  vsupply = {vsupply}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

VDD    VDD    0  {vsupply}
VCLOCK VCLOCK 0  {vsupply}

* -----------------------------------------------------------------------------
* Clock, 200 MHz
* -----------------------------------------------------------------------------

VCLK   CLKSRC 0  PWL(0 0 0.95n 0 1.05n {vsupply} 3.45n {vsupply} 3.55n 0 5.95n 0) r=0.95n
XCBUF  CLKSRC 0 0 VDD VDD CLK sky130_fd_sc_hd__clkbuf_4
XCLOCK VCLOCK 0 CLK 0 CK0 CKB0 dalsteer_clock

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
* Clock load of 34 latches
* -----------------------------------------------------------------------------

* The taps carry 11, 11 and 12 latches as one nfet and one pfet each, with
* source and drain on their rails. The widths are multiples of the clocked
* devices of dalsteer_latch (CK: XSNTA and XSNTB 1.5 each and XMPT 0.5,
* CKB: XMNT 0.5 and XSPTA and XSPTB 1.5 each) and must follow any change to
* them.
XLCKN1  0    CK1   0    0    sky130_fd_pr__nfet_01v8  W=33 L=0.15 nf=1
+       ad=9.57 as=9.57 pd=66.58 ps=66.58
XLCKP1  VDD  CK1   VDD  VDD  sky130_fd_pr__pfet_01v8  W=5.5  L=0.15 nf=1
+       ad=1.595 as=1.595 pd=11.58 ps=11.58
XLCKN2  0    CK2   0    0    sky130_fd_pr__nfet_01v8  W=33 L=0.15 nf=1
+       ad=9.57 as=9.57 pd=66.58 ps=66.58
XLCKP2  VDD  CK2   VDD  VDD  sky130_fd_pr__pfet_01v8  W=5.5  L=0.15 nf=1
+       ad=1.595 as=1.595 pd=11.58 ps=11.58
XLCKN3  0    CK3   0    0    sky130_fd_pr__nfet_01v8  W=36 L=0.15 nf=1
+       ad=10.44 as=10.44 pd=72.58 ps=72.58
XLCKP3  VDD  CK3   VDD  VDD  sky130_fd_pr__pfet_01v8  W=6.0  L=0.15 nf=1
+       ad=1.74  as=1.74  pd=12.58 ps=12.58

XLCKBN1 0    CKB1  0    0    sky130_fd_pr__nfet_01v8  W=5.5  L=0.15 nf=1
+       ad=1.595 as=1.595 pd=11.58 ps=11.58
XLCKBP1 VDD  CKB1  VDD  VDD  sky130_fd_pr__pfet_01v8  W=33 L=0.15 nf=1
+       ad=9.57 as=9.57 pd=66.58 ps=66.58
XLCKBN2 0    CKB2  0    0    sky130_fd_pr__nfet_01v8  W=5.5  L=0.15 nf=1
+       ad=1.595 as=1.595 pd=11.58 ps=11.58
XLCKBP2 VDD  CKB2  VDD  VDD  sky130_fd_pr__pfet_01v8  W=33 L=0.15 nf=1
+       ad=9.57 as=9.57 pd=66.58 ps=66.58
XLCKBN3 0    CKB3  0    0    sky130_fd_pr__nfet_01v8  W=6.0  L=0.15 nf=1
+       ad=1.74  as=1.74  pd=12.58 ps=12.58
XLCKBP3 VDD  CKB3  VDD  VDD  sky130_fd_pr__pfet_01v8  W=36 L=0.15 nf=1
+       ad=10.44 as=10.44 pd=72.58 ps=72.58

* -----------------------------------------------------------------------------
* Measurements
* -----------------------------------------------------------------------------

* Edges are taken at the far end of the lines, in the third clock cycle.
.control
set num_threads=1
save v(CLK) v(CK3) v(CKB3) i(VCLOCK)
tran 2p 17n

let half = vsupply/2
let low  = 0.1*vsupply
let high = 0.9*vsupply

meas tran tclkfall when v(CLK)=half fall=3
meas tran tclkrise when v(CLK)=half rise=3
meas tran tckrise  when v(CK3)=half rise=3
meas tran tckfall  when v(CK3)=half fall=3
meas tran tckbrise when v(CKB3)=half rise=3
meas tran tckbfall when v(CKB3)=half fall=3

meas tran ckr10  when v(CK3)=low   rise=3
meas tran ckr90  when v(CK3)=high  rise=3
meas tran ckf90  when v(CK3)=high  fall=3
meas tran ckf10  when v(CK3)=low   fall=3
meas tran ckbr10 when v(CKB3)=low  rise=3
meas tran ckbr90 when v(CKB3)=high rise=3
meas tran ckbf90 when v(CKB3)=high fall=3
meas tran ckbf10 when v(CKB3)=low  fall=3

meas tran iclock avg i(VCLOCK) from=6n to=16n

* skew is CK minus CKB, at the CLK falling and rising edges
let t_clk_ns         = 1e9*(tckrise - tclkfall)
let t_clk_rise_ns    = 1e9*(tckfall - tclkrise)
let skew_clkfall_ps  = 1e12*(tckrise - tckbfall)
let skew_clkrise_ps  = 1e12*(tckfall - tckbrise)
let tr_ck_ps         = 1e12*(ckr90 - ckr10)
let tf_ck_ps         = 1e12*(ckf10 - ckf90)
let tr_ckb_ps        = 1e12*(ckbr90 - ckbr10)
let tf_ckb_ps        = 1e12*(ckbf10 - ckbf90)
let i_clock_ua       = -1e6*iclock
let p_clock_mw       = -1e3*iclock*vsupply

echo "t_clk_ns = $&t_clk_ns"
echo "t_clk_rise_ns = $&t_clk_rise_ns"
echo "skew_clkfall_ps = $&skew_clkfall_ps"
echo "skew_clkrise_ps = $&skew_clkrise_ps"
echo "tr_ck_ps = $&tr_ck_ps"
echo "tf_ck_ps = $&tf_ck_ps"
echo "tr_ckb_ps = $&tr_ckb_ps"
echo "tf_ckb_ps = $&tf_ckb_ps"
echo "i_clock_ua = $&i_clock_ua"
echo "p_clock_mw = $&p_clock_mw"
.endc

.end
