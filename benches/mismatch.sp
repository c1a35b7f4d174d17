gavcurveref landing of one mismatch sample

.include fixture.inc

* Load code 8 at 1 us, while PD is still high
.param trim_held = 0
vvdda vdda_source 0 dc {vdd}
vvddd vddd_source 0 dc {vddd}
vpd pd_source 0 pwl(0 {vddd} 5u {vddd} 5.001u 0 30u 0)

.control
set num_threads=1
set filetype=binary
* End 25 us after the release, ten microseconds beyond the slowest wake
tran 5n 30u 0 50n
write mismatch.raw v(vref) v(pd)
.endc

.end
