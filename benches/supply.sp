gavcurveref supply and power-down current

.include fixture.inc
vvdda vdda_source 0 dc {vdd}
vvddd vddd_source 0 dc {vddd}

* Run from 2 us, power down at 40 us and hold for 1.06 ms
vpd pd_source 0 pwl(0 {vddd} 2u {vddd} 2.001u 0 40u 0 40.001u {vddd} 1.1m {vddd})

.control
set num_threads=1
set filetype=binary
tran 10n 1.1m 0 1u
write supply.raw v(vref) v(pd) i(vvdda) i(vvddd)
.endc

.end
