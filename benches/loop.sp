gavcurveref core loop gain by Tian's method

.include ../spice/gavcurveref.spice
vvdda vdda_source 0 dc {vdd}
vvddd vddd_source 0 dc {vddd}
vpd pd_source 0 dc 0
.include supplies.inc

* Blocks of the assembly, with the loop broken at the op-amp output
* The break sits between gate_op (op-amp side) and gate (leg master and legs).
xpdshift vdda vddd 0 pd en en_b gcr_pdshift
xbias vdda 0 en en_b bn bp casp casn gcr_bias
xstartup vdda 0 en en_b iptat na bn gcr_startup
xopamp vdda 0 en en_b na nb bp gate_op stage1 gcr_opamp
xcore vdda 0 en en_b gate casp casn na nb ia ia2 iptat tap vref gcr_core
xsquarer vdda 0 en en_b ia ia2 iptat tap gcr_squarer
vprobe gate_op gate dc 0 ac 0
iprobe 0 gate_op dc 0 ac 0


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
let tloop = -1/(1 - 1/(2*(ac1.i(vprobe)*ac2.v(gate_op) - ac1.v(gate_op)*ac2.i(vprobe)) + ac1.v(gate_op) + ac2.i(vprobe)))
write loop.raw tloop
.endc

.end
