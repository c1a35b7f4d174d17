gavcurveref wake-up after PD release

.include fixture.inc

* Load code 8 at 1 us, while PD is still high
.param trim_held = 0
vvdda vdda_source 0 dc {vdd}
vvddd vddd_source 0 dc {vddd}

* Release after a settled power-down, then after the shortest 2 us pulse
vpd pd_source 0 pwl(0 {vddd} 5u {vddd} 5.001u 0 40u 0 40.001u {vddd} 42u {vddd} 42.001u 0 80u 0)

.control
set num_threads=1
set filetype=binary
tran 5n 80u 0 20n
write wake.raw v(vref) v(pd)
.endc

.end
