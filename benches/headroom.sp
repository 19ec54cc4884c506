* headroom -- group currents of the extracted array with the cascode gate lowered 50 mV

* The bias and the array are the extracted ones. Every group's drain sits at
* 0.8 V through its own 0 V source: that is the switches' common source at
* the slow corner with full-scale current in one output, the lowest that the
* switch pairs set at any corner, and it is kept at every corner as the
* hardest case. The reference group's drain stays on VBN as in the converter.

* supplies
VDD      vdd       0          {vdd}
VDRAIN   drain     0          0.8

* reference current, as in the converter's fixture
IREF     vdd       iref_src   62.75u
RREF     vdd       iref_src   1meg
VIREF    iref_src  iref       0

* modes: awake, full scale unless a row sets gain
.param gain = 7
VSLEEP   sleep     0          0
VGAIN2   gain2     0          {vdd * bit(gain, 2)}
VGAIN1   gain1     0          {vdd * bit(gain, 1)}
VGAIN0   gain0     0          {vdd * bit(gain, 0)}

* bias
XBIAS    vdd 0 iref vbn vcn_bias gain2 gain1 gain0 sleep dalsteer_bias

* VCN break, altered to -50 mV for the second operating point
VVCN     vcn       vcn_bias   0

* array, its reference group measured on its way from VBN
VREF     vbn       ref        0
XARRAY   0 vbn vcn ref
+        t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+        t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 b0 b1 b2
+        dalsteer_array

* drain sources
VT1      drain     t1        0
VT2      drain     t2        0
VT3      drain     t3        0
VT4      drain     t4        0
VT5      drain     t5        0
VT6      drain     t6        0
VT7      drain     t7        0
VT8      drain     t8        0
VT9      drain     t9        0
VT10     drain     t10       0
VT11     drain     t11       0
VT12     drain     t12       0
VT13     drain     t13       0
VT14     drain     t14       0
VT15     drain     t15       0
VT16     drain     t16       0
VT17     drain     t17       0
VT18     drain     t18       0
VT19     drain     t19       0
VT20     drain     t20       0
VT21     drain     t21       0
VT22     drain     t22       0
VT23     drain     t23       0
VT24     drain     t24       0
VT25     drain     t25       0
VT26     drain     t26       0
VT27     drain     t27       0
VT28     drain     t28       0
VT29     drain     t29       0
VT30     drain     t30       0
VT31     drain     t31       0
VB0      drain     b0        0
VB1      drain     b1        0
VB2      drain     b2        0

.func bit(c,b) {floor(c/pow(2,b)) - 2*floor(c/pow(2,b+1))}

.control
op
let current = i(VREF)
echo "group nominal REF $&current"
let current = i(VT1)
echo "group nominal T1 $&current"
let current = i(VT2)
echo "group nominal T2 $&current"
let current = i(VT3)
echo "group nominal T3 $&current"
let current = i(VT4)
echo "group nominal T4 $&current"
let current = i(VT5)
echo "group nominal T5 $&current"
let current = i(VT6)
echo "group nominal T6 $&current"
let current = i(VT7)
echo "group nominal T7 $&current"
let current = i(VT8)
echo "group nominal T8 $&current"
let current = i(VT9)
echo "group nominal T9 $&current"
let current = i(VT10)
echo "group nominal T10 $&current"
let current = i(VT11)
echo "group nominal T11 $&current"
let current = i(VT12)
echo "group nominal T12 $&current"
let current = i(VT13)
echo "group nominal T13 $&current"
let current = i(VT14)
echo "group nominal T14 $&current"
let current = i(VT15)
echo "group nominal T15 $&current"
let current = i(VT16)
echo "group nominal T16 $&current"
let current = i(VT17)
echo "group nominal T17 $&current"
let current = i(VT18)
echo "group nominal T18 $&current"
let current = i(VT19)
echo "group nominal T19 $&current"
let current = i(VT20)
echo "group nominal T20 $&current"
let current = i(VT21)
echo "group nominal T21 $&current"
let current = i(VT22)
echo "group nominal T22 $&current"
let current = i(VT23)
echo "group nominal T23 $&current"
let current = i(VT24)
echo "group nominal T24 $&current"
let current = i(VT25)
echo "group nominal T25 $&current"
let current = i(VT26)
echo "group nominal T26 $&current"
let current = i(VT27)
echo "group nominal T27 $&current"
let current = i(VT28)
echo "group nominal T28 $&current"
let current = i(VT29)
echo "group nominal T29 $&current"
let current = i(VT30)
echo "group nominal T30 $&current"
let current = i(VT31)
echo "group nominal T31 $&current"
let current = i(VB0)
echo "group nominal B0 $&current"
let current = i(VB1)
echo "group nominal B1 $&current"
let current = i(VB2)
echo "group nominal B2 $&current"
alter VVCN dc = -0.05
op
let current = i(VREF)
echo "group lowered REF $&current"
let current = i(VT1)
echo "group lowered T1 $&current"
let current = i(VT2)
echo "group lowered T2 $&current"
let current = i(VT3)
echo "group lowered T3 $&current"
let current = i(VT4)
echo "group lowered T4 $&current"
let current = i(VT5)
echo "group lowered T5 $&current"
let current = i(VT6)
echo "group lowered T6 $&current"
let current = i(VT7)
echo "group lowered T7 $&current"
let current = i(VT8)
echo "group lowered T8 $&current"
let current = i(VT9)
echo "group lowered T9 $&current"
let current = i(VT10)
echo "group lowered T10 $&current"
let current = i(VT11)
echo "group lowered T11 $&current"
let current = i(VT12)
echo "group lowered T12 $&current"
let current = i(VT13)
echo "group lowered T13 $&current"
let current = i(VT14)
echo "group lowered T14 $&current"
let current = i(VT15)
echo "group lowered T15 $&current"
let current = i(VT16)
echo "group lowered T16 $&current"
let current = i(VT17)
echo "group lowered T17 $&current"
let current = i(VT18)
echo "group lowered T18 $&current"
let current = i(VT19)
echo "group lowered T19 $&current"
let current = i(VT20)
echo "group lowered T20 $&current"
let current = i(VT21)
echo "group lowered T21 $&current"
let current = i(VT22)
echo "group lowered T22 $&current"
let current = i(VT23)
echo "group lowered T23 $&current"
let current = i(VT24)
echo "group lowered T24 $&current"
let current = i(VT25)
echo "group lowered T25 $&current"
let current = i(VT26)
echo "group lowered T26 $&current"
let current = i(VT27)
echo "group lowered T27 $&current"
let current = i(VT28)
echo "group lowered T28 $&current"
let current = i(VT29)
echo "group lowered T29 $&current"
let current = i(VT30)
echo "group lowered T30 $&current"
let current = i(VT31)
echo "group lowered T31 $&current"
let current = i(VB0)
echo "group lowered B0 $&current"
let current = i(VB1)
echo "group lowered B1 $&current"
let current = i(VB2)
echo "group lowered B2 $&current"
.endc
