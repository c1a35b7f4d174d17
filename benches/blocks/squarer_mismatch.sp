squarer share of the VREF sigma

* device under test
Xsq vdda 0 en en_b ia ia2 iptat isq gcr_squarer

* supplies and enables
Vdda vdda 0 {vdd}
Ven en 0 {vdd}
Venb en_b 0 0

* flat Ia and 2 Ia, and the PTAT sink of the npn copy, from the testbench
Iia vdda ia 1.3u
Iia2 vdda ia2 2.6u
Bptat iptat 0 I = 2.0e-6 * (temper + 273.15) / 300.15

* output held at the running level of vtop through an ammeter
Vmeter isq vtop 0
Vvtop vtop 0 1.2

* R4 of the core, 12 rppd units of 2 by 26 um, fed 1 uA to read the unit
XR4[11] r4_12 r4_11 0 rppd w=2e-6 l=26e-6 m=1 b=0
XR4[10] r4_11 r4_10 0 rppd w=2e-6 l=26e-6 m=1 b=0
XR4[9] r4_10 r4_9 0 rppd w=2e-6 l=26e-6 m=1 b=0
XR4[8] r4_9 r4_8 0 rppd w=2e-6 l=26e-6 m=1 b=0
XR4[7] r4_8 r4_7 0 rppd w=2e-6 l=26e-6 m=1 b=0
XR4[6] r4_7 r4_6 0 rppd w=2e-6 l=26e-6 m=1 b=0
XR4[5] r4_6 r4_5 0 rppd w=2e-6 l=26e-6 m=1 b=0
XR4[4] r4_5 r4_4 0 rppd w=2e-6 l=26e-6 m=1 b=0
XR4[3] r4_4 r4_3 0 rppd w=2e-6 l=26e-6 m=1 b=0
XR4[2] r4_3 r4_2 0 rppd w=2e-6 l=26e-6 m=1 b=0
XR4[1] r4_2 r4_1 0 rppd w=2e-6 l=26e-6 m=1 b=0
XR4[0] r4_1 0 0 rppd w=2e-6 l=26e-6 m=1 b=0
Ir4 0 r4_12 1u

.option method=gear reltol=1e-4

.control
set num_threads=1
echo "squarer_mismatch: operating point"
op

* check that the loop carries current
let isq_level = i(vmeter)
if isq_level < 10e-9
  echo "squarer_mismatch: Isq is below 10 nA, the loop is off"
  quit 1
end
let isq_na = isq_level * 1e9
let r4_kohm = v(r4_12) / 1e-6 / 1e3
echo "isq_na = $&isq_na"
echo "r4_kohm = $&r4_kohm"

* Convert to VREF through the output branch at code 8
* R3+R4 and eight trim steps put 133.8 units under VREF, against the 24 of R4.
let vref_share_mv = isq_level * r4_kohm * 133.8 / 24 * 1e6
echo "vref_share_mv = $&vref_share_mv"
echo "squarer_mismatch: done"
.endc
.end
