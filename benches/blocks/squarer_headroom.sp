squarer headroom in the macro

.include $ROOT/spice/gavcurveref.spice

* Macro under test, running
vvdda vdda_source 0 dc {vdd}
vvddd vddd_source 0 dc {vddd}
vpd pd_source 0 dc 0
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/trim_drivers.inc
xdut vdda vddd 0 pd trim3 trim2 trim1 trim0 vref gavcurveref

* Guide the operating point to the running state
* At slow the search from zero stalled in gmin stepping, so start it near VREF and the diode level.
.nodeset v(vref)=1.19 v(xdut.xblocks.na)=0.7 v(xdut.xblocks.nb)=0.7 v(xdut.gate)={vdd-1.1}

.control
set num_threads=1
echo "squarer_headroom: operating point"
op

* check that the core has started
let vref_level = v(vref)
if vref_level < 1.0 | vref_level > 1.4
  echo "squarer_headroom: the macro has not started, VREF = $&vref_level"
  quit 1
end
echo "vref_v = $&vref_level"

* print VDS minus VDSAT of the Ia and 2 Ia legs
let margin = 10
let left = abs(@n.xdut.xblocks.xcore.xmia.nsg13_hv_pmos[vds]) - abs(@n.xdut.xblocks.xcore.xmia.nsg13_hv_pmos[vdss])
echo "sat_mia_v = $&left"
if left < margin
  let margin = left
  set worst = mia
end
let left = abs(@n.xdut.xblocks.xcore.xmiac.nsg13_hv_pmos[vds]) - abs(@n.xdut.xblocks.xcore.xmiac.nsg13_hv_pmos[vdss])
echo "sat_miac_v = $&left"
if left < margin
  let margin = left
  set worst = miac
end
let left = abs(@n.xdut.xblocks.xcore.xmi2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xblocks.xcore.xmi2.nsg13_hv_pmos[vdss])
echo "sat_mi2_v = $&left"
if left < margin
  let margin = left
  set worst = mi2
end
let left = abs(@n.xdut.xblocks.xcore.xmi2c.nsg13_hv_pmos[vds]) - abs(@n.xdut.xblocks.xcore.xmi2c.nsg13_hv_pmos[vdss])
echo "sat_mi2c_v = $&left"
if left < margin
  let margin = left
  set worst = mi2c
end

* print VDS minus VDSAT of every squarer signal device
let left = @n.xdut.xblocks.xsquarer.xm27.nsg13_hv_nmos[vds] - @n.xdut.xblocks.xsquarer.xm27.nsg13_hv_nmos[vdss]
echo "sat_m27_v = $&left"
if left < margin
  let margin = left
  set worst = m27
end
let left = @n.xdut.xblocks.xsquarer.xm29.nsg13_hv_nmos[vds] - @n.xdut.xblocks.xsquarer.xm29.nsg13_hv_nmos[vdss]
echo "sat_m29_v = $&left"
if left < margin
  let margin = left
  set worst = m29
end
let left = @n.xdut.xblocks.xsquarer.xm30.nsg13_hv_nmos[vds] - @n.xdut.xblocks.xsquarer.xm30.nsg13_hv_nmos[vdss]
echo "sat_m30_v = $&left"
if left < margin
  let margin = left
  set worst = m30
end
let left = @n.xdut.xblocks.xsquarer.xm28.nsg13_hv_nmos[vds] - @n.xdut.xblocks.xsquarer.xm28.nsg13_hv_nmos[vdss]
echo "sat_m28_v = $&left"
if left < margin
  let margin = left
  set worst = m28
end
let left = @n.xdut.xblocks.xsquarer.xm40.nsg13_hv_nmos[vds] - @n.xdut.xblocks.xsquarer.xm40.nsg13_hv_nmos[vdss]
echo "sat_m40_v = $&left"
if left < margin
  let margin = left
  set worst = m40
end
let left = @n.xdut.xblocks.xsquarer.xm41.nsg13_hv_nmos[vds] - @n.xdut.xblocks.xsquarer.xm41.nsg13_hv_nmos[vdss]
echo "sat_m41_v = $&left"
if left < margin
  let margin = left
  set worst = m41
end
let left = @n.xdut.xblocks.xsquarer.xm42.nsg13_hv_nmos[vds] - @n.xdut.xblocks.xsquarer.xm42.nsg13_hv_nmos[vdss]
echo "sat_m42_v = $&left"
if left < margin
  let margin = left
  set worst = m42
end
let left = @n.xdut.xblocks.xsquarer.xm45.nsg13_hv_nmos[vds] - @n.xdut.xblocks.xsquarer.xm45.nsg13_hv_nmos[vdss]
echo "sat_m45_v = $&left"
if left < margin
  let margin = left
  set worst = m45
end
let left = @n.xdut.xblocks.xsquarer.xm43.nsg13_hv_nmos[vds] - @n.xdut.xblocks.xsquarer.xm43.nsg13_hv_nmos[vdss]
echo "sat_m43_v = $&left"
if left < margin
  let margin = left
  set worst = m43
end
let left = @n.xdut.xblocks.xsquarer.xm44.nsg13_hv_nmos[vds] - @n.xdut.xblocks.xsquarer.xm44.nsg13_hv_nmos[vdss]
echo "sat_m44_v = $&left"
if left < margin
  let margin = left
  set worst = m44
end
let left = abs(@n.xdut.xblocks.xsquarer.xm50.nsg13_hv_pmos[vds]) - abs(@n.xdut.xblocks.xsquarer.xm50.nsg13_hv_pmos[vdss])
echo "sat_m50_v = $&left"
if left < margin
  let margin = left
  set worst = m50
end
let left = abs(@n.xdut.xblocks.xsquarer.xm51.nsg13_hv_pmos[vds]) - abs(@n.xdut.xblocks.xsquarer.xm51.nsg13_hv_pmos[vdss])
echo "sat_m51_v = $&left"
if left < margin
  let margin = left
  set worst = m51
end
let left = abs(@n.xdut.xblocks.xsquarer.xm52.nsg13_hv_pmos[vds]) - abs(@n.xdut.xblocks.xsquarer.xm52.nsg13_hv_pmos[vdss])
echo "sat_m52_v = $&left"
if left < margin
  let margin = left
  set worst = m52
end
let left = abs(@n.xdut.xblocks.xsquarer.xm53.nsg13_hv_pmos[vds]) - abs(@n.xdut.xblocks.xsquarer.xm53.nsg13_hv_pmos[vdss])
echo "sat_m53_v = $&left"
if left < margin
  let margin = left
  set worst = m53
end
let left = abs(@n.xdut.xblocks.xsquarer.xm54.nsg13_hv_pmos[vds]) - abs(@n.xdut.xblocks.xsquarer.xm54.nsg13_hv_pmos[vdss])
echo "sat_m54_v = $&left"
if left < margin
  let margin = left
  set worst = m54
end
let left = abs(@n.xdut.xblocks.xsquarer.xm55.nsg13_hv_pmos[vds]) - abs(@n.xdut.xblocks.xsquarer.xm55.nsg13_hv_pmos[vdss])
echo "sat_m55_v = $&left"
if left < margin
  let margin = left
  set worst = m55
end
let left = abs(@n.xdut.xblocks.xsquarer.xm56.nsg13_hv_pmos[vds]) - abs(@n.xdut.xblocks.xsquarer.xm56.nsg13_hv_pmos[vdss])
echo "sat_m56_v = $&left"
if left < margin
  let margin = left
  set worst = m56
end
let left = @n.xdut.xblocks.xsquarer.xm57.nsg13_hv_nmos[vds] - @n.xdut.xblocks.xsquarer.xm57.nsg13_hv_nmos[vdss]
echo "sat_m57_v = $&left"
if left < margin
  let margin = left
  set worst = m57
end
echo "squarer_headroom: smallest margin on $worst"
echo "sat_margin_v = $&margin"

* show the leg node levels
let ia_level = v(xdut.xblocks.ia)
let ia2_level = v(xdut.xblocks.ia2)
echo "v_ia_v = $&ia_level"
echo "v_ia2_v = $&ia2_level"
echo "squarer_headroom: done"
.endc
.end
