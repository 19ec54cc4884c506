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
.param c_sleep   = 20f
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
* Reset, modes and data
* -----------------------------------------------------------------------------

* Inputs change on the falling edges, one row of this table before each
* rising edge. Reset holds for edges 0 and 1 with SLEEP and SIGNED high at
* edge 0, and again at edge 14 with SLEEP high.
*
*   edge   D     SIGNED  SLEEP  RST_N   code   SLEEP_Q
*      0     0   1       1      0      128    0
*      1   255   0       0      0      128    0
*      2     0   0       0      1        0    0
*      3   255   0       0      1      255    0
*      4   127   0       0      1      127    0
*      5   128   0       0      1      128    0
*      6    64   0       0      1       64    0
*      7    72   0       0      1       72    0
*      8   127   1       0      1      255    0
*      9   128   1       0      1        0    0
*     10   255   0       1      1        0    1
*     11    85   0       1      1        0    1
*     12   200   0       0      1      200    0
*     13   170   0       1      1      200    1
*     14    37   0       1      0      128    0
*     15    99   0       1      1      128    1
*     16   180   0       0      1      180    0

VRST    RST_N_in   0  PWL(0 0 9.95n 0 10.05n {vdd_level}
+                          69.95n {vdd_level} 70.05n 0
+                          74.95n 0 75.05n {vdd_level})
VSIGNED SIGNED_in  0  PWL(0 {vdd_level} 4.95n {vdd_level} 5.05n 0
+                          39.95n 0 40.05n {vdd_level}
+                          49.95n {vdd_level} 50.05n 0)
VSLEEP  SLEEP_in   0  PWL(0 {vdd_level} 4.95n {vdd_level} 5.05n 0
+                          49.95n 0 50.05n {vdd_level}
+                          59.95n {vdd_level} 60.05n 0
+                          64.95n 0 65.05n {vdd_level}
+                          79.95n {vdd_level} 80.05n 0)
VD0     D0_in      0  PWL(0 0 4.95n 0 5.05n {vdd_level}
+                          9.95n {vdd_level} 10.05n 0
+                          14.95n 0 15.05n {vdd_level}
+                          24.95n {vdd_level} 25.05n 0
+                          39.95n 0 40.05n {vdd_level}
+                          44.95n {vdd_level} 45.05n 0
+                          49.95n 0 50.05n {vdd_level}
+                          59.95n {vdd_level} 60.05n 0
+                          69.95n 0 70.05n {vdd_level}
+                          79.95n {vdd_level} 80.05n 0)
VD1     D1_in      0  PWL(0 0 4.95n 0 5.05n {vdd_level}
+                          9.95n {vdd_level} 10.05n 0
+                          14.95n 0 15.05n {vdd_level}
+                          24.95n {vdd_level} 25.05n 0
+                          39.95n 0 40.05n {vdd_level}
+                          44.95n {vdd_level} 45.05n 0
+                          49.95n 0 50.05n {vdd_level}
+                          54.95n {vdd_level} 55.05n 0
+                          64.95n 0 65.05n {vdd_level}
+                          69.95n {vdd_level} 70.05n 0
+                          74.95n 0 75.05n {vdd_level}
+                          79.95n {vdd_level} 80.05n 0)
VD2     D2_in      0  PWL(0 0 4.95n 0 5.05n {vdd_level}
+                          9.95n {vdd_level} 10.05n 0
+                          14.95n 0 15.05n {vdd_level}
+                          24.95n {vdd_level} 25.05n 0
+                          39.95n 0 40.05n {vdd_level}
+                          44.95n {vdd_level} 45.05n 0
+                          49.95n 0 50.05n {vdd_level}
+                          59.95n {vdd_level} 60.05n 0
+                          69.95n 0 70.05n {vdd_level}
+                          74.95n {vdd_level} 75.05n 0
+                          79.95n 0 80.05n {vdd_level})
VD3     D3_in      0  PWL(0 0 4.95n 0 5.05n {vdd_level}
+                          9.95n {vdd_level} 10.05n 0
+                          14.95n 0 15.05n {vdd_level}
+                          24.95n {vdd_level} 25.05n 0
+                          34.95n 0 35.05n {vdd_level}
+                          44.95n {vdd_level} 45.05n 0
+                          49.95n 0 50.05n {vdd_level}
+                          54.95n {vdd_level} 55.05n 0
+                          59.95n 0 60.05n {vdd_level}
+                          69.95n {vdd_level} 70.05n 0)
VD4     D4_in      0  PWL(0 0 4.95n 0 5.05n {vdd_level}
+                          9.95n {vdd_level} 10.05n 0
+                          14.95n 0 15.05n {vdd_level}
+                          24.95n {vdd_level} 25.05n 0
+                          39.95n 0 40.05n {vdd_level}
+                          44.95n {vdd_level} 45.05n 0
+                          49.95n 0 50.05n {vdd_level}
+                          59.95n {vdd_level} 60.05n 0
+                          79.95n 0 80.05n {vdd_level})
VD5     D5_in      0  PWL(0 0 4.95n 0 5.05n {vdd_level}
+                          9.95n {vdd_level} 10.05n 0
+                          14.95n 0 15.05n {vdd_level}
+                          24.95n {vdd_level} 25.05n 0
+                          39.95n 0 40.05n {vdd_level}
+                          44.95n {vdd_level} 45.05n 0
+                          49.95n 0 50.05n {vdd_level}
+                          54.95n {vdd_level} 55.05n 0
+                          64.95n 0 65.05n {vdd_level})
VD6     D6_in      0  PWL(0 0 4.95n 0 5.05n {vdd_level}
+                          9.95n {vdd_level} 10.05n 0
+                          14.95n 0 15.05n {vdd_level}
+                          24.95n {vdd_level} 25.05n 0
+                          29.95n 0 30.05n {vdd_level}
+                          44.95n {vdd_level} 45.05n 0
+                          49.95n 0 50.05n {vdd_level}
+                          64.95n {vdd_level} 65.05n 0
+                          74.95n 0 75.05n {vdd_level}
+                          79.95n {vdd_level} 80.05n 0)
VD7     D7_in      0  PWL(0 0 4.95n 0 5.05n {vdd_level}
+                          9.95n {vdd_level} 10.05n 0
+                          14.95n 0 15.05n {vdd_level}
+                          19.95n {vdd_level} 20.05n 0
+                          24.95n 0 25.05n {vdd_level}
+                          29.95n {vdd_level} 30.05n 0
+                          44.95n 0 45.05n {vdd_level}
+                          54.95n {vdd_level} 55.05n 0
+                          59.95n 0 60.05n {vdd_level}
+                          69.95n {vdd_level} 70.05n 0
+                          79.95n 0 80.05n {vdd_level})

XBRST    RST_N_in   VSS VSS VDD VDD  RST_N   sky130_fd_sc_hd__buf_2
XBSIGNED SIGNED_in  VSS VSS VDD VDD  SIGNED  sky130_fd_sc_hd__buf_2
XBSLEEP  SLEEP_in   VSS VSS VDD VDD  SLEEP   sky130_fd_sc_hd__buf_2
XBD0     D0_in       VSS VSS VDD VDD  D0      sky130_fd_sc_hd__buf_2
XBD1     D1_in       VSS VSS VDD VDD  D1      sky130_fd_sc_hd__buf_2
XBD2     D2_in       VSS VSS VDD VDD  D2      sky130_fd_sc_hd__buf_2
XBD3     D3_in       VSS VSS VDD VDD  D3      sky130_fd_sc_hd__buf_2
XBD4     D4_in       VSS VSS VDD VDD  D4      sky130_fd_sc_hd__buf_2
XBD5     D5_in       VSS VSS VDD VDD  D5      sky130_fd_sc_hd__buf_2
XBD6     D6_in       VSS VSS VDD VDD  D6      sky130_fd_sc_hd__buf_2
XBD7     D7_in       VSS VSS VDD VDD  D7      sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Device under test
* -----------------------------------------------------------------------------

XDUT  VDD VSS CLK RST_N D0 D1 D2 D3 D4 D5 D6 D7 SIGNED SLEEP
+     T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+     T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+     B0 B1 B2 SLEEP_Q dalsteer_logic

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

* SLEEP_Q takes the flow's 20 fF port load, for the bias switches and the
* clock driver's NOR.
CSQ   SLEEP_Q  VSS  {c_sleep}

* -----------------------------------------------------------------------------
* Transient
* -----------------------------------------------------------------------------

.control
set num_threads=1
save VDD CLK T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12
+ T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25
+ T26 T27 T28 T29 T30 T31 B0 B1 B2 SLEEP_Q
tran 20p 87.5n

* -----------------------------------------------------------------------------
* Checks per clock edge
* -----------------------------------------------------------------------------

meas tran supply find v(VDD) at=1n
let half = supply / 2
let high = 0.9 * supply
let low  = 0.1 * supply

* code and SLEEP_Q after each rising edge, as in the table above
compose codes  values 128 128 0 255 127 128 64 72 255 0 0 0 200 200 128 128 180
compose sleeps values 0   0   0 0   0   0   0  0  0   0 1 1 0   1   0   1   0

* Outputs are read 0.2 ns ahead of the falling edge and must be within 10 %
* of a rail by then.
let window  = 2.3n
let errors  = 0
let tcq     = 0
let tsettle = 0

let edge = 0
while edge < 17
  let rise = edge + 1
  meas tran tclk when v(CLK)=$&half rise=$&rise
  let tsample = tclk + window
  let tnext   = tclk + 5n
  let code    = codes[edge]
  let asleep  = sleeps[edge]
  let last        = code
  let asleep_last = asleep
  if edge > 0
    let last        = codes[edge - 1]
    let asleep_last = sleeps[edge - 1]
  end
  let level      = floor(code / 8)
  let level_last = floor(last / 8)
  let mismatches = 0

  * A leading '=' stops ngspice from reading the bit strings as numbers.
  set seen_t = "="
  set seen_b = "="
  set seen_s = "="
  set want_t = "="
  set want_b = "="
  set want_s = "="

  * T31 down to T1, B2 down to B0, then SLEEP_Q
  let slot = 0
  while slot < 35
    if slot < 31
      let index = 31 - slot
      set node = T$&index
      let want      = level ge index
      let want_last = level_last ge index
    else
      if slot < 34
        let index = 33 - slot
        set node = B$&index
        let want      = floor(code / 2^index) % 2
        let want_last = floor(last / 2^index) % 2
      else
        set node = SLEEP_Q
        let want      = asleep
        let want_last = asleep_last
      end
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
      if slot < 34
        set seen_b = {$seen_b}$bit
        set want_b = {$want_b}$&want
      else
        set seen_s = {$seen_s}$bit
        set want_s = {$want_s}$&want
      end
    end

    * Clock to output on every line that toggles. SLEEP_Q falls with reset
    * itself, ahead of the edge, so its fall is not timed.
    let timed = 0
    if want ne want_last
      let timed = 1
    end
    if slot > 33
      if want eq 0
        let timed = 0
      end
    end
    if timed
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
  set seen_s_$&edge = $seen_s
  set want_t_$&edge = $want_t
  set want_b_$&edge = $want_b
  set want_s_$&edge = $want_s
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
echo "reset, asleep, signed  T$seen_t_0  B$seen_b_0  S$seen_s_0  expected T$want_t_0  B$want_b_0  S$want_s_0  mismatches $count_0"
echo "reset                  T$seen_t_1  B$seen_b_1  S$seen_s_1  expected T$want_t_1  B$want_b_1  S$want_s_1  mismatches $count_1"
echo "code   0               T$seen_t_2  B$seen_b_2  S$seen_s_2  expected T$want_t_2  B$want_b_2  S$want_s_2  mismatches $count_2"
echo "code 255               T$seen_t_3  B$seen_b_3  S$seen_s_3  expected T$want_t_3  B$want_b_3  S$want_s_3  mismatches $count_3"
echo "code 127               T$seen_t_4  B$seen_b_4  S$seen_s_4  expected T$want_t_4  B$want_b_4  S$want_s_4  mismatches $count_4"
echo "code 128               T$seen_t_5  B$seen_b_5  S$seen_s_5  expected T$want_t_5  B$want_b_5  S$want_s_5  mismatches $count_5"
echo "code  64               T$seen_t_6  B$seen_b_6  S$seen_s_6  expected T$want_t_6  B$want_b_6  S$want_s_6  mismatches $count_6"
echo "code  72               T$seen_t_7  B$seen_b_7  S$seen_s_7  expected T$want_t_7  B$want_b_7  S$want_s_7  mismatches $count_7"
echo "signed  127            T$seen_t_8  B$seen_b_8  S$seen_s_8  expected T$want_t_8  B$want_b_8  S$want_s_8  mismatches $count_8"
echo "signed -128            T$seen_t_9  B$seen_b_9  S$seen_s_9  expected T$want_t_9  B$want_b_9  S$want_s_9  mismatches $count_9"
echo "sleep, 255 held off    T$seen_t_10  B$seen_b_10  S$seen_s_10  expected T$want_t_10  B$want_b_10  S$want_s_10  mismatches $count_10"
echo "asleep, 85 held off    T$seen_t_11  B$seen_b_11  S$seen_s_11  expected T$want_t_11  B$want_b_11  S$want_s_11  mismatches $count_11"
echo "wake with 200          T$seen_t_12  B$seen_b_12  S$seen_s_12  expected T$want_t_12  B$want_b_12  S$want_s_12  mismatches $count_12"
echo "sleep, 170 held off    T$seen_t_13  B$seen_b_13  S$seen_s_13  expected T$want_t_13  B$want_b_13  S$want_s_13  mismatches $count_13"
echo "reset while asleep     T$seen_t_14  B$seen_b_14  S$seen_s_14  expected T$want_t_14  B$want_b_14  S$want_s_14  mismatches $count_14"
echo "asleep out of reset    T$seen_t_15  B$seen_b_15  S$seen_s_15  expected T$want_t_15  B$want_b_15  S$want_s_15  mismatches $count_15"
echo "wake with 180          T$seen_t_16  B$seen_b_16  S$seen_s_16  expected T$want_t_16  B$want_b_16  S$want_s_16  mismatches $count_16"
echo "errors = $&errors"
echo "tcq_ns = $&tcq_ns"
echo "tsettle_ns = $&tsettle_ns"
echo "slack_ns = $&slack_ns"
rusage
.endc

.end
