* =============================================================================
* logic_tt.sp -- transistor smoke bench for dalsteer_logic, tt
* =============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Relative to this deck, so copies two levels below the project root still
* find the built netlist.
.include ../../build/logic/dalsteer_logic.spice

.param vdd_level = 1.8
.param c_load    = 8f
.temp 27

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

VDD    VDD  0  {vdd_level}
VSS    VSS  0  0

* -----------------------------------------------------------------------------
* Clock, 200 MHz
* -----------------------------------------------------------------------------

* rising edges at 2.5 ns + k * 5 ns
VCLK   CLK_in    0  PULSE(0 {vdd_level} 2.45n 100p 100p 2.4n 5n)
XBCLK  CLK_in    VSS VSS VDD VDD  CLK    sky130_fd_sc_hd__clkbuf_16

* -----------------------------------------------------------------------------
* Reset and data
* -----------------------------------------------------------------------------

* Inputs change on the falling edges. Reset holds for edges 0 and 1, then
* codes 0, 255, 127, 128, 64 and 72 follow on edges 2 to 7.
VRST   RST_N_in  0  PWL(0 0 9.95n 0 10.05n {vdd_level})
VD0    D0_in     0  PWL(0 0 4.95n 0 5.05n {vdd_level} 9.95n {vdd_level}
+                         10.05n 0 14.95n 0 15.05n {vdd_level} 24.95n {vdd_level}
+                         25.05n 0)
VD1    D1_in     0  PWL(0 0 4.95n 0 5.05n {vdd_level} 9.95n {vdd_level}
+                         10.05n 0 14.95n 0 15.05n {vdd_level} 24.95n {vdd_level}
+                         25.05n 0)
VD2    D2_in     0  PWL(0 0 4.95n 0 5.05n {vdd_level} 9.95n {vdd_level}
+                         10.05n 0 14.95n 0 15.05n {vdd_level} 24.95n {vdd_level}
+                         25.05n 0)
VD3    D3_in     0  PWL(0 0 4.95n 0 5.05n {vdd_level} 9.95n {vdd_level}
+                         10.05n 0 14.95n 0 15.05n {vdd_level} 24.95n {vdd_level}
+                         25.05n 0 34.95n 0 35.05n {vdd_level})
VD4    D4_in     0  PWL(0 0 4.95n 0 5.05n {vdd_level} 9.95n {vdd_level}
+                         10.05n 0 14.95n 0 15.05n {vdd_level} 24.95n {vdd_level}
+                         25.05n 0)
VD5    D5_in     0  PWL(0 0 4.95n 0 5.05n {vdd_level} 9.95n {vdd_level}
+                         10.05n 0 14.95n 0 15.05n {vdd_level} 24.95n {vdd_level}
+                         25.05n 0)
VD6    D6_in     0  PWL(0 0 4.95n 0 5.05n {vdd_level} 9.95n {vdd_level}
+                         10.05n 0 14.95n 0 15.05n {vdd_level} 24.95n {vdd_level}
+                         25.05n 0 29.95n 0 30.05n {vdd_level})
VD7    D7_in     0  PWL(0 0 4.95n 0 5.05n {vdd_level} 9.95n {vdd_level}
+                         10.05n 0 14.95n 0 15.05n {vdd_level} 19.95n {vdd_level}
+                         20.05n 0 24.95n 0 25.05n {vdd_level} 29.95n {vdd_level}
+                         30.05n 0)

XBRST  RST_N_in  VSS VSS VDD VDD  RST_N  sky130_fd_sc_hd__buf_2
XBD0   D0_in     VSS VSS VDD VDD  D0     sky130_fd_sc_hd__buf_2
XBD1   D1_in     VSS VSS VDD VDD  D1     sky130_fd_sc_hd__buf_2
XBD2   D2_in     VSS VSS VDD VDD  D2     sky130_fd_sc_hd__buf_2
XBD3   D3_in     VSS VSS VDD VDD  D3     sky130_fd_sc_hd__buf_2
XBD4   D4_in     VSS VSS VDD VDD  D4     sky130_fd_sc_hd__buf_2
XBD5   D5_in     VSS VSS VDD VDD  D5     sky130_fd_sc_hd__buf_2
XBD6   D6_in     VSS VSS VDD VDD  D6     sky130_fd_sc_hd__buf_2
XBD7   D7_in     VSS VSS VDD VDD  D7     sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Device under test
* -----------------------------------------------------------------------------

XDUT  VDD VSS CLK RST_N D0 D1 D2 D3 D4 D5 D6 D7
+     T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+     T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+     B0 B1 B2 dalsteer_logic

* -----------------------------------------------------------------------------
* Output loads
* -----------------------------------------------------------------------------

* 5 fF wiring plus 3 fF latch input
CT1   T1   VSS  {c_load}
CT2   T2   VSS  {c_load}
CT3   T3   VSS  {c_load}
CT4   T4   VSS  {c_load}
CT5   T5   VSS  {c_load}
CT6   T6   VSS  {c_load}
CT7   T7   VSS  {c_load}
CT8   T8   VSS  {c_load}
CT9   T9   VSS  {c_load}
CT10  T10  VSS  {c_load}
CT11  T11  VSS  {c_load}
CT12  T12  VSS  {c_load}
CT13  T13  VSS  {c_load}
CT14  T14  VSS  {c_load}
CT15  T15  VSS  {c_load}
CT16  T16  VSS  {c_load}
CT17  T17  VSS  {c_load}
CT18  T18  VSS  {c_load}
CT19  T19  VSS  {c_load}
CT20  T20  VSS  {c_load}
CT21  T21  VSS  {c_load}
CT22  T22  VSS  {c_load}
CT23  T23  VSS  {c_load}
CT24  T24  VSS  {c_load}
CT25  T25  VSS  {c_load}
CT26  T26  VSS  {c_load}
CT27  T27  VSS  {c_load}
CT28  T28  VSS  {c_load}
CT29  T29  VSS  {c_load}
CT30  T30  VSS  {c_load}
CT31  T31  VSS  {c_load}
CB0   B0   VSS  {c_load}
CB1   B1   VSS  {c_load}
CB2   B2   VSS  {c_load}

* -----------------------------------------------------------------------------
* Transient
* -----------------------------------------------------------------------------

.control
set num_threads=1
save VDD CLK T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12
+ T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25
+ T26 T27 T28 T29 T30 T31 B0 B1 B2
tran 20p 42.5n

* -----------------------------------------------------------------------------
* Checks per clock edge
* -----------------------------------------------------------------------------

meas tran supply find v(VDD) at=1n
let half = supply / 2
let high = 0.9 * supply
let low  = 0.1 * supply

* code loaded on each rising edge, reset on the first two
compose codes values 128 128 0 255 127 128 64 72

* Outputs are read 0.2 ns ahead of the falling edge and must be within 10 %
* of a rail by then.
let window  = 2.3n
let errors  = 0
let tcq     = 0
let tsettle = 0

let edge = 0
while edge < 8
  let rise = edge + 1
  meas tran tclk when v(CLK)=$&half rise=$&rise
  let tsample = tclk + window
  let tnext   = tclk + 5n
  let code    = codes[edge]
  let last    = code
  if edge > 0
    let last = codes[edge - 1]
  end
  let level      = floor(code / 8)
  let level_last = floor(last / 8)
  let mismatches = 0

  * A leading '=' stops ngspice from reading the bit strings as numbers.
  set seen_t = "="
  set seen_b = "="
  set want_t = "="
  set want_b = "="

  * T31 down to T1, then B2 down to B0
  let slot = 0
  while slot < 34
    if slot < 31
      let index = 31 - slot
      set node = T$&index
      let want      = level ge index
      let want_last = level_last ge index
    else
      let index = 33 - slot
      set node = B$&index
      let want      = floor(code / 2^index) % 2
      let want_last = floor(last / 2^index) % 2
    end

    * A failed meas keeps the old value, so every result is preset to -1.
    let value = -1
    meas tran value find v($node) at=$&tsample
    set bit = x
    let seen = -1
    if value > high
      set bit = 1
      let seen = 1
    end
    if value < low
      set bit = 0
      let seen = 0
    end
    if seen ne want
      let mismatches = mismatches + 1
    end
    if slot < 31
      set seen_t = {$seen_t}$bit
      set want_t = {$want_t}$&want
    else
      set seen_b = {$seen_b}$bit
      set want_b = {$want_b}$&want
    end

    * clock to output on every line that toggles
    if want ne want_last
      let tout = -1
      let tend = -1
      meas tran tout when v($node)=$&half cross=1 from=$&tclk to=$&tnext
      if want
        meas tran tend when v($node)=$&high rise=1 from=$&tclk to=$&tnext
      else
        meas tran tend when v($node)=$&low fall=1 from=$&tclk to=$&tnext
      end
      if tout < 0 or tend < 0
        let mismatches = mismatches + 1
      else
        let tcq     = max(tcq, tout - tclk)
        let tsettle = max(tsettle, tend - tclk)
      end
    end
    let slot = slot + 1
  end

  let errors = errors + mismatches
  set seen_t_$&edge = $seen_t
  set seen_b_$&edge = $seen_b
  set want_t_$&edge = $want_t
  set want_b_$&edge = $want_b
  set count_$&edge = "$&mismatches"
  let edge = edge + 1
end

* -----------------------------------------------------------------------------
* Report
* -----------------------------------------------------------------------------

let tcq_ns     = tcq * 1e9
let tsettle_ns = tsettle * 1e9
let slack_ns   = (window - tsettle) * 1e9
echo
echo "vdd = $&supply"
echo "reset     T$seen_t_0  B$seen_b_0  expected T$want_t_0  B$want_b_0  mismatches $count_0"
echo "reset     T$seen_t_1  B$seen_b_1  expected T$want_t_1  B$want_b_1  mismatches $count_1"
echo "code   0  T$seen_t_2  B$seen_b_2  expected T$want_t_2  B$want_b_2  mismatches $count_2"
echo "code 255  T$seen_t_3  B$seen_b_3  expected T$want_t_3  B$want_b_3  mismatches $count_3"
echo "code 127  T$seen_t_4  B$seen_b_4  expected T$want_t_4  B$want_b_4  mismatches $count_4"
echo "code 128  T$seen_t_5  B$seen_b_5  expected T$want_t_5  B$want_b_5  mismatches $count_5"
echo "code  64  T$seen_t_6  B$seen_b_6  expected T$want_t_6  B$want_b_6  mismatches $count_6"
echo "code  72  T$seen_t_7  B$seen_b_7  expected T$want_t_7  B$want_b_7  mismatches $count_7"
echo "errors = $&errors"
echo "tcq_ns = $&tcq_ns"
echo "tsettle_ns = $&tsettle_ns"
echo "slack_ns = $&slack_ns"
rusage
.endc

.end
