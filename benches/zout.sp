gavcurveref output impedance

.include fixture.inc
vvdda vdda_source 0 dc {vdd}
vvddd vddd_source 0 dc {vddd}
vpd pd_source 0 dc 0

* Inject a test current into VREF
izout 0 vref dc 0 ac 1

.control
set num_threads=1
set filetype=binary

* Record the running point
op
write zout_op.raw v(vref)

* Step the injected current for the DC resistance
dc izout -10n 10n 10n
write zout_dc.raw v(vref)

* Sweep the impedance with 1 A injected
ac dec 20 1 10meg
write zout.raw v(vref)
.endc

.end
