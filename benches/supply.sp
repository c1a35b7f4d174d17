gavcurveref supply and power-down current

.include fixture.inc

* Load code 8 at 1 us, while PD is still high
.param trim_held = 0
vvdda vdda_source 0 dc {vdd}
vvddd vddd_source 0 dc {vddd}

* Run from 2 us, power down at 40 us and hold for 1.06 ms
vpd pd_source 0 pwl(0 {vddd} 2u {vddd} 2.001u 0 40u 0 40.001u {vddd} 1.1m {vddd})

.control
set num_threads=1
set filetype=binary
tran 10n 1.1m 0 1u
write supply.raw v(vref) v(pd) i(vvdda) i(vvddd)

* Repeat at both ends of the trim range
alterparam trim_code = 0
reset
tran 10n 1.1m 0 1u
write supply_code0.raw v(vref) v(pd) i(vvdda) i(vvddd)
alterparam trim_code = 15
reset
tran 10n 1.1m 0 1u
write supply_code15.raw v(vref) v(pd) i(vvdda) i(vvddd)
.endc

.end
