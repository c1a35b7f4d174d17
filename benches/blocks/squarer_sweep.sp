squarer square law

* device under test
Xsq vdda 0 en en_b ia ia2 iptat isq gcr_squarer

* supplies and enables
Vdda vdda 0 {vdd}
Ven en 0 {vdd}
Venb en_b 0 0

* flat Ia and 2 Ia from the core legs
Iia vdda ia 1.3u
Iia2 vdda ia2 2.6u

* swept IPTAT sink
Iptat iptat 0 2u

* output held at the running level of vtop, with an ammeter
Vmeter isq vtop 0
Vvtop vtop 0 1.2

.option method=gear reltol=1e-4

.control
set num_threads=1
echo "squarer_sweep: IPTAT from 0.5 to 3 uA"
save i(vmeter)
dc Iptat 0.5u 3u 0.1u
let isq = i(vmeter)
let iptat_set = vector(26) * 0.1e-6 + 0.5e-6
* Refer the ideal to the output mirror, because M54 has 2 of the 11 unit fingers of M53
let ideal = iptat_set * iptat_set / (8 * 1.3e-6) * 2 / 11

* check that the sweep covered every step
let points = length(isq)
if points < 26
  echo "squarer_sweep: the sweep stopped after $&points points"
  quit 1
end
if vecmin(isq) <= 0
  echo "squarer_sweep: Isq is not positive over the sweep"
  quit 1
end

* report Isq and K_eff at four points
let k_eff = isq / ideal
let isq_0u5_na = isq[0] * 1e9
let isq_1u0_na = isq[5] * 1e9
let isq_2u0_na = isq[15] * 1e9
let isq_3u0_na = isq[25] * 1e9
let k_eff_0u5 = k_eff[0]
let k_eff_1u0 = k_eff[5]
let k_eff_2u0 = k_eff[15]
let k_eff_3u0 = k_eff[25]
echo "isq_0u5_na = $&isq_0u5_na"
echo "isq_1u0_na = $&isq_1u0_na"
echo "isq_2u0_na = $&isq_2u0_na"
echo "isq_3u0_na = $&isq_3u0_na"
echo "k_eff_0u5 = $&k_eff_0u5"
echo "k_eff_1u0 = $&k_eff_1u0"
echo "k_eff_2u0 = $&k_eff_2u0"
echo "k_eff_3u0 = $&k_eff_3u0"

* fit the exponent of Isq against IPTAT, whole sweep and 1.5 to 2.5 uA
let dx = ln(iptat_set) - mean(ln(iptat_set))
let dy = ln(isq) - mean(ln(isq))
let slope = mean(dx * dy) / mean(dx * dx)
echo "q_exponent = $&slope"
let lx = ln(iptat_set[10,20])
let ly = ln(isq[10,20])
let dx = lx - mean(lx)
let dy = ly - mean(ly)
let slope_operating = mean(dx * dy) / mean(dx * dx)
echo "q_exponent_1u5_2u5 = $&slope_operating"
echo "squarer_sweep: done"
.endc
.end
