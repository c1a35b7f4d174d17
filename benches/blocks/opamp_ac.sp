gcr_opamp open-loop gain into the leg load

.option method=gear reltol=1e-4
.nodeset v(bn)=0.6 v(bp)={vdd-1.3} v(casp)={vdd-1.8}

* Supplies and enables
VDDA vdda 0 {vdd}
Ven en 0 {vdd}
Venb en_b 0 0

* Bias and op-amp
XBIAS vdda 0 en en_b bn bp casp casn gcr_bias
XOPAMP vdda 0 en en_b inp inn bp gate stage1 gcr_opamp

* Leg master
XPM m1 gate vdda vdda sg13_hv_pmos w=18u l=9u ng=2 m=1
XPMC gate casp m1 vdda sg13_hv_pmos w=18u l=2u ng=2 m=1

* Legs A, B and output
XPA la gate vdda vdda sg13_hv_pmos w=18u l=9u ng=2 m=1
XPAC lad casp la vdda sg13_hv_pmos w=18u l=2u ng=2 m=1
VNA lad cm 0
XPB lb gate vdda vdda sg13_hv_pmos w=18u l=9u ng=2 m=1
XPBC lbd casp lb vdda sg13_hv_pmos w=18u l=2u ng=2 m=1
VNB lbd cm 0
XPO lo gate vdda vdda sg13_hv_pmos w=18u l=9u ng=2 m=1
XPOC lod casp lo vdda sg13_hv_pmos w=18u l=2u ng=2 m=1
VOUT lod 0 1.19

* Ia and 2Ia legs
XPI li gate vdda vdda sg13_hv_pmos w=4.5u l=9u ng=1 m=1
XPIC lid casp li vdda sg13_hv_pmos w=4.5u l=2u ng=1 m=1
VIA lid 0 1.0
XPJ lj gate vdda vdda sg13_hv_pmos w=9u l=9u ng=1 m=1
XPJC ljd casp lj vdda sg13_hv_pmos w=9u l=2u ng=1 m=1
VIJ ljd 0 1.0

* Input at the diode level of the core
* The core nodes sit at VBE of Q1, which falls about 1.5 mV/K from 0.63 V at 27 C.
BCM cm 0 V = 0.63 - 1.5m*(temper - 27)
VINP inp cm dc 0 ac 1

* Close the loop at DC only
* The leg B current times 21 kohm drives inn through a 1 Gohm and 1 F low-pass,
* so the running point matches the core while the loop is open at 1 Hz and above.
HSENSE sense 0 VNB 21k
RLOOP sense senself 1G
CLOOP senself 0 1
BINN inn 0 V = v(cm) + v(senself) - 21k*5.2u

.control
set num_threads=1
op

* Check the running point
let ileg_ua = i(vnb)*1e6
let gate_v = v(gate)
let casp_v = v(casp)
print ileg_ua gate_v casp_v
if ileg_ua < 4
  echo "opamp_ac: the loop did not reach its running point"
  quit 1
end
echo "opamp_ac: operating point found"

* Find the op-amp headroom
let margin_m1 = abs(@n.xopamp.xm1.nsg13_hv_pmos[vds]) - abs(@n.xopamp.xm1.nsg13_hv_pmos[vdss])
let margin_m2 = abs(@n.xopamp.xm2.nsg13_hv_pmos[vds]) - abs(@n.xopamp.xm2.nsg13_hv_pmos[vdss])
let margin_m9 = abs(@n.xopamp.xm9.nsg13_hv_pmos[vds]) - abs(@n.xopamp.xm9.nsg13_hv_pmos[vdss])
let margin_m5 = @n.xopamp.xm5.nsg13_hv_nmos[vds] - @n.xopamp.xm5.nsg13_hv_nmos[vdss]
let margin_m6 = @n.xopamp.xm6.nsg13_hv_nmos[vds] - @n.xopamp.xm6.nsg13_hv_nmos[vdss]
let margin_m7 = @n.xopamp.xm7.nsg13_hv_nmos[vds] - @n.xopamp.xm7.nsg13_hv_nmos[vdss]
let margin_m12 = abs(@n.xopamp.xm12.nsg13_hv_pmos[vds]) - abs(@n.xopamp.xm12.nsg13_hv_pmos[vdss])
let margin_m18 = @n.xopamp.xm18.nsg13_hv_nmos[vds] - @n.xopamp.xm18.nsg13_hv_nmos[vdss]
print margin_m1 margin_m2 margin_m9 margin_m5 margin_m6 margin_m7 margin_m12 margin_m18
let margins = vector(8)
let margins[0] = margin_m1
let margins[1] = margin_m2
let margins[2] = margin_m9
let margins[3] = margin_m5
let margins[4] = margin_m6
let margins[5] = margin_m7
let margins[6] = margin_m12
let margins[7] = margin_m18
let opamp_min_margin_v = vecmin(margins)
print opamp_min_margin_v

* Sweep the open loop
ac dec 40 1 100meg
let gain_db = db(v(gate))
let loop = 21k*i(vnb)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac gain_100hz_db find gain_db at=100
meas ac loop_gain_estimate_db find loop_db at=100
meas ac loop_ugf_hz when loop_db=0
meas ac loop_phase_at_ugf find loop_phase when loop_db=0
meas ac dominant_pole_hz when gain_db=gain_db[0]-3

* Check each measure before printing it
if loop_ugf_hz < 10
  echo "opamp_ac: no unity crossing found"
  quit 1
end
let loop_ugf_khz = loop_ugf_hz/1000
let phase_margin_deg = 180 + loop_phase_at_ugf
print gain_100hz_db loop_gain_estimate_db loop_ugf_khz phase_margin_deg dominant_pole_hz
.endc
.end
