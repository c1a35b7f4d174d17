squarer cell ratio at design currents

* device under test
Xsq vdda 0 en en_b ia ia2 iptat isq gcr_squarer

* supply and enables, driven as from the level shifter
Vdda vdda 0 {vdd}
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Venb en_b_drive 0 0
Renb en_b_drive en_b 1k

* Ia and 2 Ia from cascoded PMOS legs of about 1 Gohm
Iia vdda ia_leg 1.3u
Ria vdda ia_leg 1G
Vmeter_ia ia_leg ia 0
Iia2 vdda ia2_leg 2.6u
Ria2 vdda ia2_leg 1G
Vmeter_ia2 ia2_leg ia2 0

* IPTAT sunk by the npn copy at its 27 C value
Iptat iptat_leg 0 2.0u
Rptat iptat_leg 0 1G
Vmeter_iptat iptat iptat_leg 0

* vtop, where I0 of about 4.7 uA holds the output branch of about 258 kohm near 1.21 V
Vtop top_level 0 1.21
Rtop top_level vtop 258k
Vmeter_isq isq vtop 0

.option method=gear reltol=1e-4

.control
set num_threads=1
echo "squarer_ratio: operating point at 27 C"
save i(vmeter_ia) i(vmeter_ia2) i(vmeter_iptat) i(vmeter_isq) v(ia) v(ia2) v(iptat) v(isq)
dc temp 27 27 1

* check that the point exists
let points = length(i(vmeter_isq))
if points < 1
  echo "squarer_ratio: no operating point"
  quit 1
end

* take the currents that the ports really carry
let ia_in = i(vmeter_ia)
let iptat_in = i(vmeter_iptat)
let isq_out = i(vmeter_isq)
let v_ia = v(ia)
let v_iptat = v(iptat)
let v_isq = v(isq)

* check that the loop has started before any figure
if isq_out <= 0
  echo "squarer_ratio: Isq is not positive, the loop has not started"
  quit 1
end
if v_ia < 0.8 or v_ia > 2.5
  echo "squarer_ratio: ia sits at $&v_ia V, the stack is not biased"
  quit 1
end
if iptat_in < 1.9e-6 or iptat_in > 2.1e-6
  echo "squarer_ratio: the input carries $&iptat_in A instead of IPTAT"
  quit 1
end

* refer Isq back to the loop
* M54 carries 2/11 of the loop's output, as drawn in unit fingers. Dividing by that ratio gives the
* Isq of A = 1, so that K_eff judges the loop and not the output mirror.
let mirror_ratio = 2/11
let isq_loop = isq_out / mirror_ratio

* report the levels and the ratio
let ia_ua = ia_in * 1e6
let iptat_ua = iptat_in * 1e6
let isq_na = isq_out * 1e9
let isq_loop_na = isq_loop * 1e9
let k_eff = isq_loop * 8 * ia_in / (iptat_in * iptat_in)
echo "ia_ua = $&ia_ua"
echo "iptat_ua = $&iptat_ua"
echo "v_ia_v = $&v_ia"
echo "v_iptat_v = $&v_iptat"
echo "v_isq_v = $&v_isq"
echo "isq_na = $&isq_na"
echo "isq_loop_na = $&isq_loop_na"
echo "k_eff_27c = $&k_eff"
echo "squarer_ratio: done"
.endc
.end
