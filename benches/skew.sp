* skew -- clock-to-crossing spread of the steering row

* supplies
* The clock buffer runs from its own source, as in the converter benches.
VDD      vdd       0          {vdd}
VDDB     vddb      0          {vdd}

* clock: falls at 5 ns and every 5 ns after, 200 MHz
VCLK     clk_src   0  PWL(0 0 2.45n 0 2.55n {vdd} 4.95n {vdd} 5.05n 0 7.45n 0) r=2.45n
XBUFCLK  clk_src   0  0  vddb  vddb  clk    sky130_fd_sc_hd__clkbuf_8

* Every cell switches at once, code 0 to 255 and back twice, each change
* 0.3 ns after a rising clock edge as the logic's flip-flops give it. The
* second pair is measured, after the start state has been clocked out.
VD       d         0  PWL(0 0 12.8n 0 12.9n {vdd} 17.8n {vdd} 17.9n 0
+                         22.8n 0 22.9n {vdd} 27.8n {vdd} 27.9n 0)

* row, awake
XROW     vdd 0 clk 0
+        d d d d d d d d d d d d d d d d d d d d d d d d d d d d d d d d d d
+        s_t1 s_t2 s_t3 s_t4 s_t5 s_t6 s_t7 s_t8 s_t9 s_t10 s_t11 s_t12 s_t13
+        s_t14 s_t15 s_t16 s_t17 s_t18 s_t19 s_t20 s_t21 s_t22 s_t23 s_t24 s_t25
+        s_t26 s_t27 s_t28 s_t29 s_t30 s_t31 s_b0 s_b1 s_b2
+        outp outn
+        dalsteer_row

* group currents at full scale, 7.84 uA a unit
IS_T1    s_t1      0  62.75u
IS_T2    s_t2      0  62.75u
IS_T3    s_t3      0  62.75u
IS_T4    s_t4      0  62.75u
IS_T5    s_t5      0  62.75u
IS_T6    s_t6      0  62.75u
IS_T7    s_t7      0  62.75u
IS_T8    s_t8      0  62.75u
IS_T9    s_t9      0  62.75u
IS_T10   s_t10     0  62.75u
IS_T11   s_t11     0  62.75u
IS_T12   s_t12     0  62.75u
IS_T13   s_t13     0  62.75u
IS_T14   s_t14     0  62.75u
IS_T15   s_t15     0  62.75u
IS_T16   s_t16     0  62.75u
IS_T17   s_t17     0  62.75u
IS_T18   s_t18     0  62.75u
IS_T19   s_t19     0  62.75u
IS_T20   s_t20     0  62.75u
IS_T21   s_t21     0  62.75u
IS_T22   s_t22     0  62.75u
IS_T23   s_t23     0  62.75u
IS_T24   s_t24     0  62.75u
IS_T25   s_t25     0  62.75u
IS_T26   s_t26     0  62.75u
IS_T27   s_t27     0  62.75u
IS_T28   s_t28     0  62.75u
IS_T29   s_t29     0  62.75u
IS_T30   s_t30     0  62.75u
IS_T31   s_t31     0  62.75u
IS_B2    s_b2      0  31.375u
IS_B1    s_b1      0  15.6875u
IS_B0    s_b0      0  7.84375u

* half supply, the clock pin's threshold
EHALF    half      0  vdd  0  0.5

* output loads
.include benches/include/loads.inc

* The 25 ps step keeps the clock edges' placement well inside a picosecond.
.option trtol=1

.control
set cells = ( t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 b0 b1 b2 )
save v(clk) v(half)
foreach cell $cells
  save v(xrow.gp_$cell) v(xrow.gn_$cell)
end
tran 10p 32n 0 25p

* clock pin's falling edges, then each cell's GP and GN crossing after them
meas tran clk_on  when v(clk)=v(half) td=24n fall=1
meas tran clk_off when v(clk)=v(half) td=29n fall=1
foreach cell $cells
  meas tran on_$cell  when v(xrow.gp_$cell)=v(xrow.gn_$cell) td=24n cross=1
  meas tran off_$cell when v(xrow.gp_$cell)=v(xrow.gn_$cell) td=29n cross=1
end
.endc

.end
