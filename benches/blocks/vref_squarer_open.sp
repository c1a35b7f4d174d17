gavcurveref VREF over temperature with the squarer output opened

vvdda vdda_source 0 dc {vdd}
vvddd vddd_source 0 dc {vddd}
vpd pd_source 0 dc 0
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/trim_drivers.inc

* Blocks of the assembly, with the squarer output on its own node
* Run it once with the output on vtop (closed) and once on isq_open, where the output device leaves saturation and carries nothing.
.param closed = 1
xpdshift vdda vddd 0 pd en en_b gcr_pdshift
xtrimshift3 vdda vddd 0 en en_b trim3 t3 t3_b gcr_trimshift
xtrimshift2 vdda vddd 0 en en_b trim2 t2 t2_b gcr_trimshift
xtrimshift1 vdda vddd 0 en en_b trim1 t1 t1_b gcr_trimshift
xtrimshift0 vdda vddd 0 en en_b trim0 t0 t0_b gcr_trimshift
xbias vdda 0 en en_b bn bp casp casn gcr_bias
xstartup vdda 0 en en_b iptat na bn gate gcr_startup
xopamp vdda 0 en en_b na nb bp gate stage1 gcr_opamp
xcore vdda 0 en gate casp casn na nb ia ia2 iptat vtop r3top gcr_core
xsquarer vdda 0 en en_b ia ia2 iptat isq gcr_squarer
xtrim 0 en_b vtop r3top t3 t3_b t2 t2_b t1 t1_b t0 t0_b vref gcr_trim
rclosed isq vtop {1 + 1e12*(1 - closed)}


.control
set num_threads=1

* Sweep with the squarer closed
dc temp -20 85 5
let vclosed = v(vref)

* Check the sweep and the running core before any figure
let points = length(vclosed)
if points <> 22
  echo "vref_squarer_open: the closed sweep stopped after $&points points"
  quit 1
end
if minimum(vclosed) < 1.0 | maximum(vclosed) > 1.4
  echo "vref_squarer_open: the core has not started with the squarer closed"
  quit 1
end
meas dc vref_closed_m20c_v find vclosed at=-20
meas dc vref_closed_27c_v find vclosed at=27
meas dc vref_closed_85c_v find vclosed at=85
let span = (maximum(vclosed) - minimum(vclosed))*1000
echo "span_closed_mv = $&span"

* Keep the closed figures as variables, because the next sweep starts a new plot
set span_closed = "$&span"
set closed_m20c = "$&vref_closed_m20c_v"
set closed_27c = "$&vref_closed_27c_v"

* Sweep with the squarer opened
alterparam closed = 0
reset
dc temp -20 85 5
let vopen = v(vref)
let points = length(vopen)
if points <> 22
  echo "vref_squarer_open: the opened sweep stopped after $&points points"
  quit 1
end
if minimum(vopen) < 1.0 | maximum(vopen) > 1.4
  echo "vref_squarer_open: the core has not started with the squarer opened"
  quit 1
end
meas dc vref_open_m20c_v find vopen at=-20
meas dc vref_open_27c_v find vopen at=27
meas dc vref_open_85c_v find vopen at=85
let span_open = (maximum(vopen) - minimum(vopen))*1000
echo "span_open_mv = $&span_open"

* Print the removed share and the branch voltage of the squared current
let removed = (1 - $span_closed/span_open)*100
echo "bow_removed_pct = $&removed"
let isq_m20c = ($closed_m20c - vref_open_m20c_v)*1000
let isq_27c = ($closed_27c - vref_open_27c_v)*1000
echo "branch_isq_m20c_mv = $&isq_m20c"
echo "branch_isq_27c_mv = $&isq_27c"
.endc

.end
