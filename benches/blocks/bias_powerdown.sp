gcr_bias and gcr_opamp power-down leakage

.option method=gear reltol=1e-4

* Supplies, the two cells on their own source
VDDA vdda 0 {vdd}
VCELLS vdda vcells 0

* Enable falls at 20 us with a 1 ns edge
Ven en 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
Venb en_b 0 pwl(0 0 20u 0 20.001u {vdd})

* Start-up kick of 1 uA into bn for 1 us
IKICK vdda bn pwl(0 1u 1u 1u 1.001u 0)

* Bias and op-amp
XBIAS vcells 0 en en_b bn bp casp casn gcr_bias
XOPAMP vcells 0 en en_b inp inn bp gate stage1 gcr_opamp

* Leg master and one leg on the bench supply
XPM m1 gate vdda vdda sg13_hv_pmos w=9u l=9u ng=1 m=1
XPMC gate casp m1 vdda sg13_hv_pmos w=9u l=2u ng=1 m=1
XPB lb gate vdda vdda sg13_hv_pmos w=18u l=9u ng=2 m=1
XPBC lbd casp lb vdda sg13_hv_pmos w=18u l=2u ng=2 m=1
VNB lbd 0 0.6

* Core loop stand-in with inputs that fall to VSS in power-down
BINP inp 0 V = 0.6*v(en)/{vdd}
HSENSE sense 0 VNB 21k
BINN inn 0 V = (0.6 + v(sense) - 21k*5.2u)*v(en)/{vdd}

.control
set num_threads=1
tran 100n 1.02m 0 1u

* Check that the cells ran before power-down
let icells = i(vcells)
meas tran irun find icells at=19u
let idd_running_ua = irun*1e6
print idd_running_ua
if idd_running_ua < 5
  echo "bias_powerdown: the cells did not run before power-down"
  quit 1
end

* Average the leakage from 100 us to 1 ms after en falls
meas tran ipd avg icells from=120u to=1.02m
meas tran ipd_peak max icells from=20u to=30u
let ipd_na = ipd*1e9
let ipd_peak_ua = ipd_peak*1e6
print ipd_na ipd_peak_ua
.endc
.end
