Core IPTAT copy against Q1, one mismatch sample

* Q1 as 16 diode units at IPTAT, and its npn copy of 16 units with the collector held near the cascode level
iq1 0 a 2u
xq1_0 a a 0 0 npn13G2 Nx=1
xq1_1 a a 0 0 npn13G2 Nx=1
xq1_2 a a 0 0 npn13G2 Nx=1
xq1_3 a a 0 0 npn13G2 Nx=1
xq1_4 a a 0 0 npn13G2 Nx=1
xq1_5 a a 0 0 npn13G2 Nx=1
xq1_6 a a 0 0 npn13G2 Nx=1
xq1_7 a a 0 0 npn13G2 Nx=1
xq1_8 a a 0 0 npn13G2 Nx=1
xq1_9 a a 0 0 npn13G2 Nx=1
xq1_10 a a 0 0 npn13G2 Nx=1
xq1_11 a a 0 0 npn13G2 Nx=1
xq1_12 a a 0 0 npn13G2 Nx=1
xq1_13 a a 0 0 npn13G2 Nx=1
xq1_14 a a 0 0 npn13G2 Nx=1
xq1_15 a a 0 0 npn13G2 Nx=1
vcopy c 0 dc 0.8
xqc_0 c a 0 0 npn13G2 Nx=1
xqc_1 c a 0 0 npn13G2 Nx=1
xqc_2 c a 0 0 npn13G2 Nx=1
xqc_3 c a 0 0 npn13G2 Nx=1
xqc_4 c a 0 0 npn13G2 Nx=1
xqc_5 c a 0 0 npn13G2 Nx=1
xqc_6 c a 0 0 npn13G2 Nx=1
xqc_7 c a 0 0 npn13G2 Nx=1
xqc_8 c a 0 0 npn13G2 Nx=1
xqc_9 c a 0 0 npn13G2 Nx=1
xqc_10 c a 0 0 npn13G2 Nx=1
xqc_11 c a 0 0 npn13G2 Nx=1
xqc_12 c a 0 0 npn13G2 Nx=1
xqc_13 c a 0 0 npn13G2 Nx=1
xqc_14 c a 0 0 npn13G2 Nx=1
xqc_15 c a 0 0 npn13G2 Nx=1

.control
set num_threads=1

* R4 Isq from vref_squarer_open at slow, -20 C
let v_sq = 0.01401

op
let vbe1 = v(a)
let copy = -i(vcopy)
let ratio_pct = (copy/2u - 1)*100
echo "vbe1_v = $&vbe1"
echo "copy_ratio_pct = $&ratio_pct"

* Refer the copy error to VREF
* Isq follows the copy squared, so a copy error c moves R4 Isq by 2 c R4 Isq.
let share = 2*v_sq*ratio_pct/100*1000
echo "copy_vref_mv = $&share"
.endc

.end
