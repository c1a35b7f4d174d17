Core leg mirror, one mismatch sample

vvdda vdda 0 dc {vdd}
vcasp casp 0 dc {vdd - 1.9}

* Master, sunk at about I0 as the op-amp output does
imaster gate 0 5u
xmm dm gate vdda vdda sg13_hv_pmos w=36u l=18u ng=4
xmmc gate casp dm vdda sg13_hv_pmos w=18u l=2u ng=4

* Legs A, B and output, the Ia and 2 Ia legs, each into its node level at -20 C
xma da gate vdda vdda sg13_hv_pmos w=36u l=18u ng=4
xmac na casp da vdda sg13_hv_pmos w=18u l=2u ng=4
vna na 0 dc 0.70
xmb db gate vdda vdda sg13_hv_pmos w=36u l=18u ng=4
xmbc nb casp db vdda sg13_hv_pmos w=18u l=2u ng=4
vnb nb 0 dc 0.70
xmo dout gate vdda vdda sg13_hv_pmos w=36u l=18u ng=4
xmoc vref casp dout vdda sg13_hv_pmos w=18u l=2u ng=4
vvref vref 0 dc 1.19
xmia dia gate vdda vdda sg13_hv_pmos w=9u l=18u ng=1
xmiac ia casp dia vdda sg13_hv_pmos w=4.5u l=2u ng=1
via ia 0 dc 1.2
xmi2 di2 gate vdda vdda sg13_hv_pmos w=18u l=18u ng=2
xmi2c ia2 casp di2 vdda sg13_hv_pmos w=9u l=2u ng=2
via2 ia2 0 dc 1.2

.control
set num_threads=1

* Core unit counts and its operating point at slow, -20 C
* v_r34 is (R3+R4) I0 and v_sq is R4 Isq, from vref_squarer_open at slow; dvbe is VT ln 8 at -20 C.
let n1 = 115.75
let n2 = 16
let n34 = 134
let v_r34 = 1.1785
let v_sq = 0.01401
let dvbe = 0.04536

op
let leg_b = i(vnb)
let a_error = i(vna)/leg_b - 1
let out_error = i(vvref)/leg_b - 1
let ia_error = 4*i(via)/leg_b - 1
let ia2_error = 2*i(via2)/leg_b - 1
let leg_ua = leg_b*1e6
let ab_pct = a_error*100
let out_pct = out_error*100
let ia_pct = ia_error*100
let ia2_pct = ia2_error*100
echo "leg_b_ua = $&leg_ua"
echo "leg_a_pct = $&ab_pct"
echo "leg_out_pct = $&out_pct"
echo "leg_ia_pct = $&ia_pct"
echo "leg_ia2_pct = $&ia2_pct"

* Refer the leg errors to VREF, taking leg B as the reference
* Leg A carrying m more than leg B moves the Q2 current by m I0/ln 8 and the Q1 current by m I0 (1 + ln 8)/ln 8,
* so I0 moves by kb m with kb = 1/ln 8 + (1 + ln 8) R2/(R1 ln 8^2), and Isq by ks m with
* ks = 2 (I0/IPTAT)(1 + ln 8)/ln 8 - kb, where I0/IPTAT = (R3+R4) I0 / ((R3+R4)/R2 dVBE).
* The output leg error moves (R3+R4) I0 directly, and an Ia error moves Isq the other way.
* The 2 Ia leg sets the squarer's output mirror and is judged in the squarer's own runs.
let kb = 1/ln(8) + (1 + ln(8))*n2/(n1*ln(8)^2)
let i0_over_iptat = v_r34/(n34/n2*dvbe)
let ks = 2*i0_over_iptat*(1 + ln(8))/ln(8) - kb
let share = (v_r34*(kb*a_error + out_error) + v_sq*(ks*a_error - ia_error))*1000
echo "mirror_vref_mv = $&share"
.endc

.end
