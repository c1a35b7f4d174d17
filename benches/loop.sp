gavcurveref core loop gain by Tian's method

.include ../spice/gavcurveref.spice
vvdda vdda_source 0 dc {vdd}
vvddd vddd_source 0 dc {vddd}
vpd pd_source 0 dc 0
.include supplies.inc
.include trim_drivers.inc

* Macro with the loop broken at the op-amp output
* The probe sits between drive (op-amp side) and gate (leg master and legs).
xdut vdda vddd 0 pd trim3 trim2 trim1 trim0 vref drive gate gavcurveref_open
vprobe drive gate dc 0 ac 0
iprobe 0 drive dc 0 ac 0


.control
set num_threads=1
set filetype=binary

* Record the running point
op
write loop_op.raw v(vref)

* Inject voltage, then current
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 20 10 100meg
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 10 100meg

* Combine the two runs into the loop gain
let tloop = -1/(1 - 1/(2*(ac1.i(vprobe)*ac2.v(drive) - ac1.v(drive)*ac2.i(vprobe)) + ac1.v(drive) + ac2.i(vprobe)))
write loop.raw tloop
.endc

.end
