gavcurveref start-up from the supplies

.include fixture.inc

* Supply and PD ramps, chosen per case by alterparam
.param vdda_start = 1u vdda_end = 101u vddd_start = 150u vddd_end = 160u pd_high = 0
vvdda vdda_source 0 pwl(0 0 {vdda_start} 0 {vdda_end} {vdd})
vvddd vddd_source 0 pwl(0 0 {vddd_start} 0 {vddd_end} {vddd})
vpd pd_source 0 pwl(0 0 {vddd_start} 0 {vddd_end} {vddd*pd_high})

.control
set num_threads=1
set filetype=binary

* Run VDDA first with PD low, VDDD 50 us late
* End 40 us after VDDD arrives, twice the longest wake
* Cap the step at 40 ns, because with 100 ns the wake stalled with 'timestep too small' at QC at ff_rwcs_hbcs
tran 10n 200u 0 40n uic
write power_up_late.raw v(vref) v(vdda) v(vddd) v(pd)

* Run VDDA first with PD high, VDDD 50 us late
alterparam pd_high = 1
reset
* Cap the step at 100 ns, because the core never wakes in this run
tran 10n 200u 0 100n uic
write power_up_pdhigh.raw v(vref) v(vdda) v(vddd) v(pd)

* Run VDDD first with PD low, VDDA over 10 ms
alterparam pd_high = 0
alterparam vdda_start = 100u
alterparam vdda_end = 10.1m
alterparam vddd_start = 1u
alterparam vddd_end = 11u
reset
* Cap the step at 1 us, because with 2 us the slow ramp stalled with 'timestep too small' at Q1 at slow
tran 100n 10.3m 0 1u uic
write power_up_slow.raw v(vref) v(vdda) v(vddd) v(pd)
.endc

.end
