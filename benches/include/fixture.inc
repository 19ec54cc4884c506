* =============================================================================
* fixture.inc -- supplies, reference, loads and clock of the benches
* =============================================================================

* supplies
* The bench buffers run from their own source so that only the converter
* counts in the power figure.
VDD      vdd       0          {vdd}
VDDB     vddb      0          {vdd}

* reference current
IREF     vdd       iref_src   62.75u
RREF     vdd       iref_src   1meg
VIREF    iref_src  iref       0

* output loads
.include benches/include/loads.inc

* clock: rises at 2.5 ns, falls at 5 ns, 200 MHz
VCLK     clk_src   0  PWL(0 0 2.45n 0 2.55n {vdd} 4.95n {vdd} 5.05n 0 7.45n 0) r=2.45n
XBUFCLK  clk_src   0  0  vddb  vddb  clk    sky130_fd_sc_hd__clkbuf_8

* reset: low across the first rising edge
VRST     rst_src   0  PWL(0 0 4.95n 0 5.05n {vdd})
XBUFRST  rst_src   0  0  vddb  vddb  rst_n  sky130_fd_sc_hd__buf_2

* modes: awake, offset binary, full scale unless a row sets gain
.param gain = 7
VSLEEP   sleep     0          0
VSIGNED  signed    0          0
VGAIN2   gain2     0          {vdd * bit(gain, 2)}
VGAIN1   gain1     0          {vdd * bit(gain, 1)}
VGAIN0   gain0     0          {vdd * bit(gain, 0)}

* converter
XDUT     vdd 0 clk rst_n sleep signed gain2 gain1 gain0
+        d7 d6 d5 d4 d3 d2 d1 d0 iref outp outn  dalsteer

.include benches/include/reset_state.inc

.func bit(c,b) {floor(c/pow(2,b)) - 2*floor(c/pow(2,b+1))}
