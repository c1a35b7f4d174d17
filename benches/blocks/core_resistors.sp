Core resistor ratios, one mismatch sample

* Each string of gcr_core from 1 V to ground
.include $ROOT/benches/blocks/core_strings.inc
vr1a r1a_top 0 dc 1
vr1b r1b_top 0 dc 1
vr2 r2_top 0 dc 1
vr3 r3_top 0 dc 1
vr4 r4_top 0 dc 1

.control
set num_threads=1

* Core unit counts and its operating point at slow, -20 C
* v_r34 is the branch's share of I0 at code 8 and v_sq its share of Isq, from vref_squarer_open at slow; dvbe is VT ln 8 at -20 C.
* The trim string's eight steps scale both shares alike, so the ratios are taken over R3+R4 alone.
let n1 = 115.75
let n2 = 16
let n3 = 105
let n4 = 24
let ns = 4.8
let v_r34 = 1.1765
let v_sq = 0.01420
let dvbe = 0.04536

op
let r1a = -1/i(vr1a)
let r1b = -1/i(vr1b)
let r2 = -1/i(vr2)
let r34 = -1/i(vr3) - 1/i(vr4)
let unit_ohm = r2/n2
echo "unit_ohm = $&unit_ohm"

* Take each ratio's error against its unit count
let r1 = (r1a + r1b)/2
let e_ab = r1a/r1b - 1
let e_34_2 = (r34/r2)/((n3 + n4)/n2) - 1
let e_34_1 = (r34/r1)/((n3 + n4)/n1) - 1
let e_2_1 = (r2/r1)/(n2/n1) - 1
let ab_pct = e_ab*100
echo "r1a_r1b_pct = $&ab_pct"

* Refer the ratio errors to VREF
* VREF = (R3+R4) (I0 + Isq) depends on ratios alone. With the PTAT share p = ((R3+R4)/R2) dVBE / ((R3+R4) I0),
* (R3+R4) I0 moves by p e(R34/R2) + (1 - p) e(R34/R1), and (R3+R4) Isq, which goes as (R34/R2)/(R2 I0), by e(R34/R2) - (1 - p) e(R2/R1).
* R1A lower than R1B acts as leg A carrying (1 - p) e more, which the leg mirror bench refers with kb and ks.
let p = (n3 + n4 + ns)/n2*dvbe/v_r34
let kb = 1/ln(8) + (1 + ln(8))*n2/(n1*ln(8)^2)
let ks = 2*v_r34/((n3 + n4 + ns)/n2*dvbe)*(1 + ln(8))/ln(8) - kb
let m = -(1 - p)*e_ab
let share = (v_r34*(p*e_34_2 + (1 - p)*e_34_1 + kb*m) + v_sq*(e_34_2 - (1 - p)*e_2_1 + ks*m))*1000
echo "resistor_vref_mv = $&share"
.endc

.end
