Kuijk array delta VBE, one mismatch sample

* Q1 as 16 units and Q2 as 128 units, each at its share of IPTAT
iq1 0 a 2u
iq2 0 b 2u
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
.include $ROOT/benches/blocks/q2_array.inc

.control
set num_threads=1

* Core unit counts and its operating point at slow, -20 C
* v_r34 is (R3+R4) I0 and v_sq is R4 Isq, from vref_squarer_open at slow (VREF 1.1925 V, R4 Isq 14.01 mV at -20 C).
let n1 = 115.75
let n2 = 16
let n34 = 134
let v_r34 = 1.1785
let v_sq = 0.01401

op
let vbe1 = v(a)
let dvbe = (v(a) - v(b))*1000
echo "vbe1_v = $&vbe1"
echo "delta_vbe_mv = $&dvbe"

* Refer delta VBE to VREF
* A delta-VBE error d moves IPTAT by d/R2, the node voltage by d/ln 8 and so VBE/R1 by d/(R1 ln 8).
* With VREF = (R3+R4) I0 + R4 Isq and Isq = A IPTAT^2/(8 Ia), Ia a copy of I0, this gives
* dVREF/d = (R3+R4)/R2 + (R3+R4)/(R1 ln 8) + R4 Isq (2/dVBE - ((R3+R4)/R2 + (R3+R4)/(R1 ln 8))/((R3+R4) I0)).
* An op-amp offset enters the same way. The figure is the whole delta VBE referred to VREF, so its sigma over seeds is the share.
let ratio = n34/n2 + n34/(n1*ln(8))
let gain = ratio + v_sq*(2/(dvbe/1000) - ratio/v_r34)
let share = gain*dvbe
echo "vref_gain = $&gain"
echo "delta_vbe_vref_mv = $&share"
.endc

.end
