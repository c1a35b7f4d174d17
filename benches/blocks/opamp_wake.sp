gcr_bias and gcr_opamp wake from en

.option method=gear reltol=1e-4

* Supplies on separate sources per cell
VDDA vdda 0 {vdd}
VBIAS vdda vbias 0
VOPAMP vdda vopamp 0
VOPAMPGND vss_opamp 0 0

* Enable with a 1 ns edge at 1 us
Ven en 0 pwl(0 0 1u 0 1.001u {vdd})
Venb en_b 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

* Start-up kick of 1 uA into bn for 1 us
IKICK vdda bn pwl(0 0 1u 0 1.001u 1u 2u 1u 2.001u 0)

* Bias and op-amp
XBIAS vbias 0 en en_b bn bp casp casn gcr_bias
XOPAMP vopamp vss_opamp en en_b inp inn bp gate stage1 gcr_opamp

* Leg master and legs
XPM m1 gate vdda vdda sg13_hv_pmos w=18u l=9u ng=2 m=1
XPMC gate casp m1 vdda sg13_hv_pmos w=18u l=2u ng=2 m=1
XPA la gate vdda vdda sg13_hv_pmos w=18u l=9u ng=2 m=1
XPAC lad casp la vdda sg13_hv_pmos w=18u l=2u ng=2 m=1
VNA lad 0 0.63
XPB lb gate vdda vdda sg13_hv_pmos w=18u l=9u ng=2 m=1
XPBC lbd casp lb vdda sg13_hv_pmos w=18u l=2u ng=2 m=1
VNB lbd 0 0.63
XPO lo gate vdda vdda sg13_hv_pmos w=18u l=9u ng=2 m=1
XPOC lod casp lo vdda sg13_hv_pmos w=18u l=2u ng=2 m=1
VOUT lod 0 1.19
XPI li gate vdda vdda sg13_hv_pmos w=4.5u l=9u ng=1 m=1
XPIC lid casp li vdda sg13_hv_pmos w=4.5u l=2u ng=1 m=1
VIA lid 0 1.0
XPJ lj gate vdda vdda sg13_hv_pmos w=9u l=9u ng=1 m=1
XPJC ljd casp lj vdda sg13_hv_pmos w=9u l=2u ng=1 m=1
VIJ ljd 0 1.0

* Stand-in for the core loop
* The leg B current times 21 kohm sets inn, as the core does, so that the op-amp has a final value to reach.
VINP inp 0 0.63
HSENSE sense 0 VNB 21k
BINN inn 0 V = 0.63 + v(sense) - 21k*5.2u

.control
set num_threads=1
tran 2n 20u 0 10n

* Take the final currents
let ibias = i(vbias)
let iopamp = i(vopampgnd)
let ileg = i(vnb)
let ibias_end = ibias[length(ibias)-1]
let iopamp_end = iopamp[length(iopamp)-1]
let ileg_end = ileg[length(ileg)-1]
let idd_bias_ua = ibias_end*1e6
let idd_opamp_ua = iopamp_end*1e6
let ileg_ua = ileg_end*1e6
print idd_bias_ua idd_opamp_ua ileg_ua
if ileg_ua < 4
  echo "opamp_wake: the loop did not start"
  quit 1
end

* Time the bias to 99 percent
let bias_out = abs(ibias/ibias_end - 1) gt 0.01
let t_bias = vecmax(bias_out*time)
let bias_settle_us = (t_bias - 1u)*1e6

* Time the op-amp out of power-down
* The op-amp has left its power-down levels once gate is 0.2 V below VDDA, timed from en.
let gate_drop = v(vdda) - v(gate) - 0.2
meas tran t_gate when gate_drop=0 rise=1
let opamp_wake_us = (t_gate - 1u)*1e6

* Time the loop to 1 percent
let leg_out = abs(ileg/ileg_end - 1) gt 0.01
let t_leg = vecmax(leg_out*time)
let loop_settle_us = (t_leg - 1u)*1e6
print bias_settle_us opamp_wake_us loop_settle_us
.endc
.end
