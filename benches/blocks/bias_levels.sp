gcr_bias levels and core headroom

.option method=gear reltol=1e-4
.nodeset v(bn)=0.6 v(bp)={vdd-1.3} v(casp)={vdd-1.8} v(casn)=1.7

* Supplies and enables
VDDA vdda 0 {vdd}
Ven en 0 {vdd}
Venb en_b 0 0

* Bias cell on its own supply
VBIAS vdda vbias 0
XBIAS vbias 0 en en_b bn bp casp casn gcr_bias

* Leg master with its current forced
XPM m1 gate vdda vdda sg13_hv_pmos w=9u l=9u ng=1 m=1
XPMC gate casp m1 vdda sg13_hv_pmos w=9u l=2u ng=1 m=1
IMASTER gate 0 2.6u

* Core leg into node A at its highest level
XPL leg gate vdda vdda sg13_hv_pmos w=18u l=9u ng=2 m=1
XPLC legd casp leg vdda sg13_hv_pmos w=18u l=2u ng=2 m=1
VNA legd 0 0.70

* Output leg into VREF at its highest level
XPO out gate vdda vdda sg13_hv_pmos w=18u l=9u ng=2 m=1
XPOC outd casp out vdda sg13_hv_pmos w=18u l=2u ng=2 m=1
VREF outd 0 1.30

* Ia leg
XPI ia gate vdda vdda sg13_hv_pmos w=4.5u l=9u ng=1 m=1
XPIC iad casp ia vdda sg13_hv_pmos w=4.5u l=2u ng=1 m=1
VIA iad 0 1.0

* Npn copy cascode with IPTAT forced at the collector
XNC ncd casn coll 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
VNCD ncd 0 2.0
BIPTAT coll 0 I = 2.0u*(temper+273.15)/300.15

.control
set num_threads=1
op

* Check that the bias runs
let ibias = i(vbias)
if ibias < 1u
  echo "bias_levels: the bias did not start"
  quit 1
end
echo "bias_levels: operating point found"

* Print the levels
let casp_v = v(casp)
let casp_drop_v = v(vdda) - v(casp)
let casn_v = v(casn)
let bp_drop_v = v(vdda) - v(bp)
let bn_v = v(bn)
let collector_v = v(coll)
let idd_bias_ua = ibias*1e6
print casp_v casp_drop_v casn_v bp_drop_v bn_v collector_v idd_bias_ua

* Print the core headroom
let leg_margin_v = abs(@n.xpl.nsg13_hv_pmos[vds]) - abs(@n.xpl.nsg13_hv_pmos[vdss])
let leg_cascode_margin_v = abs(@n.xplc.nsg13_hv_pmos[vds]) - abs(@n.xplc.nsg13_hv_pmos[vdss])
let master_margin_v = abs(@n.xpm.nsg13_hv_pmos[vds]) - abs(@n.xpm.nsg13_hv_pmos[vdss])
let out_margin_v = abs(@n.xpo.nsg13_hv_pmos[vds]) - abs(@n.xpo.nsg13_hv_pmos[vdss])
let out_cascode_margin_v = abs(@n.xpoc.nsg13_hv_pmos[vds]) - abs(@n.xpoc.nsg13_hv_pmos[vdss])
let ia_margin_v = abs(@n.xpi.nsg13_hv_pmos[vds]) - abs(@n.xpi.nsg13_hv_pmos[vdss])
let npn_cascode_margin_v = @n.xnc.nsg13_hv_nmos[vds] - @n.xnc.nsg13_hv_nmos[vdss]
print leg_margin_v leg_cascode_margin_v master_margin_v out_margin_v out_cascode_margin_v ia_margin_v npn_cascode_margin_v

* Find the worst bias device outside the switches
let margin_m3 = abs(@n.xbias.xm3.nsg13_hv_pmos[vds]) - abs(@n.xbias.xm3.nsg13_hv_pmos[vdss])
let margin_m5 = abs(@n.xbias.xm5.nsg13_hv_pmos[vds]) - abs(@n.xbias.xm5.nsg13_hv_pmos[vdss])
let margin_m4 = abs(@n.xbias.xm4.nsg13_hv_pmos[vds]) - abs(@n.xbias.xm4.nsg13_hv_pmos[vdss])
let margin_m6 = abs(@n.xbias.xm6.nsg13_hv_pmos[vds]) - abs(@n.xbias.xm6.nsg13_hv_pmos[vdss])
let margin_m9 = abs(@n.xbias.xm9.nsg13_hv_pmos[vds]) - abs(@n.xbias.xm9.nsg13_hv_pmos[vdss])
let margin_m10 = abs(@n.xbias.xm10.nsg13_hv_pmos[vds]) - abs(@n.xbias.xm10.nsg13_hv_pmos[vdss])
let margin_m13 = abs(@n.xbias.xm13.nsg13_hv_pmos[vds]) - abs(@n.xbias.xm13.nsg13_hv_pmos[vdss])
let margin_m1 = @n.xbias.xm1.nsg13_hv_nmos[vds] - @n.xbias.xm1.nsg13_hv_nmos[vdss]
let margin_m2 = @n.xbias.xm2.nsg13_hv_nmos[vds] - @n.xbias.xm2.nsg13_hv_nmos[vdss]
let margin_m12 = @n.xbias.xm12.nsg13_hv_nmos[vds] - @n.xbias.xm12.nsg13_hv_nmos[vdss]
let margin_m15 = @n.xbias.xm15.nsg13_hv_nmos[vds] - @n.xbias.xm15.nsg13_hv_nmos[vdss]
let margin_m16 = @n.xbias.xm16.nsg13_hv_nmos[vds] - @n.xbias.xm16.nsg13_hv_nmos[vdss]
let margins = vector(12)
let margins[0] = margin_m3
let margins[1] = margin_m5
let margins[2] = margin_m4
let margins[3] = margin_m6
let margins[4] = margin_m9
let margins[5] = margin_m10
let margins[6] = margin_m13
let margins[7] = margin_m1
let margins[8] = margin_m2
let margins[9] = margin_m12
let margins[10] = margin_m15
let margins[11] = margin_m16
print margin_m3 margin_m5 margin_m4 margin_m6 margin_m9 margin_m10 margin_m13 margin_m1 margin_m2 margin_m12 margin_m15 margin_m16
let bias_min_margin_v = vecmin(margins)
print bias_min_margin_v
.endc
.end
