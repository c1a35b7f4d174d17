gavcurveref supply rejection

.include fixture.inc
vvdda vdda_source 0 dc {vdd} ac 1
vvddd vddd_source 0 dc {vddd}
vpd pd_source 0 dc 0

.control
set num_threads=1
set filetype=binary

* Record the running point
op
write psrr_op.raw v(vref)

* Sweep the ripple on VDDA
ac dec 20 10 10meg
write psrr.raw v(vref) v(vdda)
.endc

.end
