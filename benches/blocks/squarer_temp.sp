squarer over temperature

* device under test
Xsq vdda 0 en en_b ia ia2 iptat isq gcr_squarer

* supplies and enables
Vdda vdda 0 {vdd}
Ven en 0 {vdd}
Venb en_b 0 0

* flat Ia and 2 Ia from the core legs
Iia vdda ia 1.3u
Iia2 vdda ia2 2.6u

* PTAT sink of the npn copy, 2.0 uA at 300.15 K
Bptat iptat 0 I = 2.0e-6 * (temper + 273.15) / 300.15

* output held at the running level of vtop, with an ammeter
Vmeter isq vtop 0
Vvtop vtop 0 1.2

.option method=gear reltol=1e-4

.control
set num_threads=1
echo "squarer_temp: sweeping -20 to 85 C"
save i(vmeter) i(iia) v(iptat) v(ia) v(ia2)
dc temp -20 85 5
let kelvin = vector(22) * 5 + 253.15
let isq = i(vmeter)
let ia_set = 1.3e-6
let iptat_set = 2.0e-6 * kelvin / 300.15

* check that the sweep covered every step
let points = length(isq)
if points < 22
  echo "squarer_temp: the sweep stopped after $&points points"
  quit 1
end

* report the ends of the sweep
let ia_ua = ia_set * 1e6
echo "ia_ua = $&ia_ua"
let isq_m20_na = isq[0] * 1e9
let isq_85_na = isq[21] * 1e9
echo "isq_m20_na = $&isq_m20_na"
echo "isq_85_na = $&isq_85_na"

* fit the exponent of Isq against absolute temperature
if vecmin(isq) <= 0
  echo "squarer_temp: Isq is not positive over the sweep"
  quit 1
end
let lx = ln(kelvin)
let ly = ln(isq)
let dx = lx - mean(lx)
let dy = ly - mean(ly)
let slope = mean(dx * dy) / mean(dx * dx)
let residual = dy - slope * dx
let fit_err_pct = 100 * vecmax(abs(residual))
echo "p_exponent = $&slope"
echo "fit_err_pct = $&fit_err_pct"

* run 27 C on its own, since the 5 C grid skips it
dc temp 27 27 1
let isq_27 = i(vmeter)
let isq_27_na = isq_27 * 1e9
let iptat_27 = 2.0e-6 * 300.15 / 300.15
* Refer the output to A = 1, because M54 has 2 of the 11 unit fingers of M53
let k_eff = isq_27 * 11 / 2 / (iptat_27 * iptat_27 / (8 * 1.3e-6))
echo "isq_27_na = $&isq_27_na"
echo "k_eff_27c = $&k_eff"
let v_iptat = v(iptat)
let v_ia = v(ia)
let v_ia2 = v(ia2)
echo "v_iptat_27c_v = $&v_iptat"
echo "v_ia_27c_v = $&v_ia"
echo "v_ia2_27c_v = $&v_ia2"
echo "squarer_temp: done"
.endc
.end
