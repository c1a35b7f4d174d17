gavcurveref device stress over power-up, power-down and wake

.include fixture.inc

* Supply and PD ramps, chosen per case by alterparam
* The first case runs the power_up order with VDDD late, then the supply bench's power-down entry and the wake bench's two releases.
.param vdda_start = 1u vdda_end = 101u vddd_start = 150u vddd_end = 160u pd_high = 0
vvdda vdda_source 0 pwl(0 0 {vdda_start} 0 {vdda_end} {vdd})
vvddd vddd_source 0 pwl(0 0 {vddd_start} 0 {vddd_end} {vddd})
vpd pd_source 0 pwl(0 0 {vddd_start} 0 {vddd_end} {vddd*pd_high} 250u {vddd*pd_high} 250.001u {vddd} 300u {vddd}
+ 300.001u 0 340u 0 340.001u {vddd} 342u {vddd} 342.001u 0 380u 0)

.control
set num_threads=1
set filetype=binary

* Run power-up, power-down and both wake releases
tran 10n 380u 0 20n uic
write stress_sequence.raw

* Run VDDA first with PD high
alterparam pd_high = 1
reset
tran 10n 250u 0 20n uic
write stress_pdhigh.raw

* Run VDDD first with VDDA over 10 ms
alterparam pd_high = 0
alterparam vdda_start = 100u
alterparam vdda_end = 10.1m
alterparam vddd_start = 1u
alterparam vddd_end = 11u
reset
* Cap the step at 0.5 us: with 2 us steps the slow ramp stalled with 'timestep too small' at QC at cold corners
tran 100n 10.3m 0 0.5u uic
write stress_slow.raw
.endc

.end
