gavcurveref VREF over temperature

.include fixture.inc
vvdda vdda_source 0 dc {vdd}
vvddd vddd_source 0 dc {vddd}
vpd pd_source 0 dc 0

.control
set num_threads=1
set filetype=binary

* Sweep the whole range in 5 C steps
dc temp -20 85 5
write vref_temp.raw v(vref)
.endc

.end
