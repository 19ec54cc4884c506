* array -- group currents of the drawn array against its reference group

* The reference group is fed as in the converter's fixture, its drain tied to
* VBN. Every other group's drain sits at 0.9 V through its own 0 V source,
* inside the 0.8 to 1.0 V that the switches' common source takes in the
* converter.

* supplies
VDD      vdd       0          {vdd}
VDRAIN   drain     0          0.9

* Cascode gate at the level of the bias cell (dalsteer_bias with the array,
* operating point at each corner of this configuration): 1.31 V at tt,
* 1.28 V at slow, 1.36 V at fast. The three corners differ in supply, which
* selects the value.
.param vcn_level = {vdd < 1.7 ? 1.28 : (vdd > 1.9 ? 1.36 : 1.31)}
VCN      vcn       0          {vcn_level}

* reference current
IREF     vdd       ref_src    62.75u
RREF     vdd       ref_src    1meg
VREF     ref_src   vbn        0

* array
XDUT     0 vbn vcn vbn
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
VB0      drain     b0         0
VB1      drain     b1         0
VB2      drain     b2         0

.control
op
let current = i(VREF)
echo "group REF $&current"
let current = i(VT1)
echo "group T1 $&current"
let current = i(VT2)
echo "group T2 $&current"
let current = i(VT3)
echo "group T3 $&current"
let current = i(VT4)
echo "group T4 $&current"
let current = i(VT5)
echo "group T5 $&current"
let current = i(VT6)
echo "group T6 $&current"
let current = i(VT7)
echo "group T7 $&current"
let current = i(VT8)
echo "group T8 $&current"
let current = i(VT9)
echo "group T9 $&current"
let current = i(VT10)
echo "group T10 $&current"
let current = i(VT11)
echo "group T11 $&current"
let current = i(VT12)
echo "group T12 $&current"
let current = i(VT13)
echo "group T13 $&current"
let current = i(VT14)
echo "group T14 $&current"
let current = i(VT15)
echo "group T15 $&current"
let current = i(VT16)
echo "group T16 $&current"
let current = i(VT17)
echo "group T17 $&current"
let current = i(VT18)
echo "group T18 $&current"
let current = i(VT19)
echo "group T19 $&current"
let current = i(VT20)
echo "group T20 $&current"
let current = i(VT21)
echo "group T21 $&current"
let current = i(VT22)
echo "group T22 $&current"
let current = i(VT23)
echo "group T23 $&current"
let current = i(VT24)
echo "group T24 $&current"
let current = i(VT25)
echo "group T25 $&current"
let current = i(VT26)
echo "group T26 $&current"
let current = i(VT27)
echo "group T27 $&current"
let current = i(VT28)
echo "group T28 $&current"
let current = i(VT29)
echo "group T29 $&current"
let current = i(VT30)
echo "group T30 $&current"
let current = i(VT31)
echo "group T31 $&current"
let current = i(VB0)
echo "group B0 $&current"
let current = i(VB1)
echo "group B1 $&current"
let current = i(VB2)
echo "group B2 $&current"
.endc
