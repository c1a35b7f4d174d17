model bipolar run stand-in with the vectors of the real deck

* Each vector follows a resistor with a temperature coefficient, so the sweep is not flat
iq1 0 q1 1
rq1 q1 0 0.65 tc1=-2e-3
iq2 0 q2 1
rq2 q2 0 0.60 tc1=-2e-3
vqc_base qc_drive qc_base 0
iqcb qc_drive 0 0
rqcb qc_base 0 1k
vqc_collector qc_col 0 0.8
rqc qc_col 0 400k tc1=-3e-3
vunit unit 0 0.05
runit unit 0 1.9k tc1=1.7e-4

.control
set filetype=binary
dc temp -20 85 5
write model_bipolar_0.raw v(q1) v(q2) i(vqc_base) i(vqc_collector) i(vunit)
.endc
.end
