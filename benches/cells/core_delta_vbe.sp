gcr_core delta VBE with the legs balanced

* Supply and enable
vvdda vdda 0 dc {vdd}
ven en 0 dc {vdd}

* Leg gates and cascode gates through 10 kohm, referred to VDDA as the op-amp and bias block hold them
vgate gate_source vdda dc -1.2
rgate gate_source gate 10k
vcasp casp_source vdda dc -1.9
rcasp casp_source casp 10k
vcasn casn_source 0 dc 1.6
rcasn casn_source casn 10k

* Squarer side of the Ia, 2 Ia and IPTAT legs
via ia 0 dc 1.2
via2 ia2 0 dc 1.2
viptat iptat vdda dc -1.2

x1 vdda 0 en gate casp casn na nb ia ia2 iptat vtop r3top gcr_core

* Stand-in for the trim string of gcr_trim, 15 steps of 0.6 unit from vtop to r3top
rstring vtop r3top 16.8k

* Circuit temperature for the ideal figure, on a node of its own
btemp celsius 0 v=temper
rtemp celsius 0 1meg

.control
set num_threads=1

* Sweep the leg gates and find where na and nb balance, as the op-amp would hold them
dc vgate -1.4 -0.95 5m
let vdiff = v(na) - v(nb)
let vq2 = v(x1.q2)
let ileg = i(vgate)
let na_bal = -1
let q2_bal = -1
let leg_bal = -1
let temp_bal = -300
meas dc na_bal find v(na) when vdiff=0
meas dc q2_bal find vq2 when vdiff=0
meas dc leg_bal find ileg when vdiff=0
meas dc temp_bal find v(celsius) when vdiff=0

* Print the figures only for a core that carries its design current
let i0_ua = leg_bal*1e6
if (na_bal > 0.3 & q2_bal > 0.3 & i0_ua > 1 & i0_ua < 20 & temp_bal > -273)
  let vbe1_v = na_bal
  let delta_vbe_mv = (na_bal - q2_bal)*1000
  let ideal_mv = 1.380649e-23*(temp_bal + 273.15)/1.602176634e-19*ln(8)*1000
  let dvbe_error_pct = (delta_vbe_mv/ideal_mv - 1)*100
  echo "vbe1_v = $&vbe1_v"
  echo "i0_ua = $&i0_ua"
  echo "ideal_mv = $&ideal_mv"
  echo "delta_vbe_mv = $&delta_vbe_mv"
  echo "dvbe_error_pct = $&dvbe_error_pct"
else
  echo "core_delta_vbe: no balance point, na $&na_bal V, leg $&i0_ua uA"
end
.endc

.end
