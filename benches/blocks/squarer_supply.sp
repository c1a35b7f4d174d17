squarer supply, headroom and power-down

* device under test
Xsq vdda 0 en en_b ia ia2 iptat isq gcr_squarer

* supplies and enables, with a 1 V AC stimulus on VDDA
Vdda vdda 0 dc {vdd} ac 1
Venb en_b 0 0

* en follows VDDA, as the level shifter output does
Ven en vdda 0

* core currents at the bench temperature, scaled by run
Vrun run 0 1
Iia vdda ia 1.3u
Iia2 vdda ia2 2.6u
Bptat iptat 0 I = v(run) * 2.0e-6 * (temper + 273.15) / 300.15

* output held at the running level of vtop through the ammeter
Vmeter isq vtop 0
Vvtop vtop 0 1.2

.option method=gear reltol=1e-4

.control
set num_threads=1

* find the running point
echo "squarer_supply: operating point"
op
set vdda_level = $&v(vdda)
let isq_na = i(vmeter) * 1e9
let idd_ua = -i(vdda) * 1e6
let iptat_ua = @bptat[i] * 1e6
echo "isq_na = $&isq_na"
echo "idd_pin_ua = $&idd_ua"

* leave out IPTAT, which the core's budget carries
let budget_ua = idd_ua - iptat_ua
echo "budget_ua = $&budget_ua"

* check saturation of every signal device
let margin = 10
set worst = none
let left = @n.xsq.xm27.nsg13_hv_nmos[vds] - @n.xsq.xm27.nsg13_hv_nmos[vdss]
if left < margin
  let margin = left
  set worst = xm27
end
let left = @n.xsq.xm29.nsg13_hv_nmos[vds] - @n.xsq.xm29.nsg13_hv_nmos[vdss]
if left < margin
  let margin = left
  set worst = xm29
end
let left = @n.xsq.xm30.nsg13_hv_nmos[vds] - @n.xsq.xm30.nsg13_hv_nmos[vdss]
if left < margin
  let margin = left
  set worst = xm30
end
let left = @n.xsq.xm28.nsg13_hv_nmos[vds] - @n.xsq.xm28.nsg13_hv_nmos[vdss]
if left < margin
  let margin = left
  set worst = xm28
end
let left = @n.xsq.xm40.nsg13_hv_nmos[vds] - @n.xsq.xm40.nsg13_hv_nmos[vdss]
if left < margin
  let margin = left
  set worst = xm40
end
let left = @n.xsq.xm41.nsg13_hv_nmos[vds] - @n.xsq.xm41.nsg13_hv_nmos[vdss]
if left < margin
  let margin = left
  set worst = xm41
end
let left = @n.xsq.xm45.nsg13_hv_nmos[vds] - @n.xsq.xm45.nsg13_hv_nmos[vdss]
if left < margin
  let margin = left
  set worst = xm45
end
let left = @n.xsq.xm42.nsg13_hv_nmos[vds] - @n.xsq.xm42.nsg13_hv_nmos[vdss]
if left < margin
  let margin = left
  set worst = xm42
end
let left = @n.xsq.xm43.nsg13_hv_nmos[vds] - @n.xsq.xm43.nsg13_hv_nmos[vdss]
if left < margin
  let margin = left
  set worst = xm43
end
let left = @n.xsq.xm44.nsg13_hv_nmos[vds] - @n.xsq.xm44.nsg13_hv_nmos[vdss]
if left < margin
  let margin = left
  set worst = xm44
end
let left = abs(@n.xsq.xm50.nsg13_hv_pmos[vds]) - abs(@n.xsq.xm50.nsg13_hv_pmos[vdss])
if left < margin
  let margin = left
  set worst = xm50
end
let left = abs(@n.xsq.xm51.nsg13_hv_pmos[vds]) - abs(@n.xsq.xm51.nsg13_hv_pmos[vdss])
if left < margin
  let margin = left
  set worst = xm51
end
let left = abs(@n.xsq.xm52.nsg13_hv_pmos[vds]) - abs(@n.xsq.xm52.nsg13_hv_pmos[vdss])
if left < margin
  let margin = left
  set worst = xm52
end
let left = abs(@n.xsq.xm53.nsg13_hv_pmos[vds]) - abs(@n.xsq.xm53.nsg13_hv_pmos[vdss])
if left < margin
  let margin = left
  set worst = xm53
end
let left = abs(@n.xsq.xm54.nsg13_hv_pmos[vds]) - abs(@n.xsq.xm54.nsg13_hv_pmos[vdss])
if left < margin
  let margin = left
  set worst = xm54
end
let left = abs(@n.xsq.xm55.nsg13_hv_pmos[vds]) - abs(@n.xsq.xm55.nsg13_hv_pmos[vdss])
if left < margin
  let margin = left
  set worst = xm55
end
let left = abs(@n.xsq.xm56.nsg13_hv_pmos[vds]) - abs(@n.xsq.xm56.nsg13_hv_pmos[vdss])
if left < margin
  let margin = left
  set worst = xm56
end
let left = @n.xsq.xm57.nsg13_hv_nmos[vds] - @n.xsq.xm57.nsg13_hv_nmos[vdss]
if left < margin
  let margin = left
  set worst = xm57
end
echo "sat_margin_v = $&margin"
echo "squarer_supply: smallest margin on $worst"
let headroom_ia = v(vdda) - v(ia)
let headroom_ia2 = v(vdda) - v(ia2)
echo "headroom_ia_v = $&headroom_ia"
echo "headroom_ia2_v = $&headroom_ia2"

* measure supply rejection at 100 Hz
echo "squarer_supply: AC on VDDA"
ac lin 1 100 100
let disq_na_per_v = abs(i(vmeter)) * 1e9
echo "disq_100hz_na_per_v = $&disq_na_per_v"

* power down with the core currents off
echo "squarer_supply: power-down transient"
alter ven dc = -$vdda_level
alter venb dc = $vdda_level
alter vrun dc = 0
alter iia dc = 0
alter iia2 dc = 0
tran 10u 1m
meas tran ipd_avg avg i(vdda) from=100u to=1m
if ipd_avg > 0
  let ipd_na = ipd_avg * 1e9
else
  let ipd_na = -ipd_avg * 1e9
end
echo "ipd_na = $&ipd_na"
echo "squarer_supply: done"
.endc
.end
