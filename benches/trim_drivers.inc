* gavcurveref testbench trim drivers

* Ideal stand-in for the trim register
* gcr_trimctl runs on VDDD, so these outputs follow the VDDD source into the output resistances of
* supplies.inc. The code is the level of one source, so that a bench can sweep or alter it with no reset.
* A bench that sets trim_held = 0 reads code 0 until trim_load and then loads the code with a 1 ns edge,
* as the register does while PD is high.
.param trim_code = 8 trim_held = 1 trim_load = 1u
vtrim_code trim_code 0 dc {trim_code}
vtrim_loaded trim_loaded 0 pwl(0 {trim_held} {trim_load} {trim_held} {trim_load + 1n} 1)
btrim3 trim3_source 0 v = v(vddd_source) * v(trim_loaded) * (floor(v(trim_code)/8 + 1e-6) - 2*floor(v(trim_code)/16 + 1e-6))
btrim2 trim2_source 0 v = v(vddd_source) * v(trim_loaded) * (floor(v(trim_code)/4 + 1e-6) - 2*floor(v(trim_code)/8 + 1e-6))
btrim1 trim1_source 0 v = v(vddd_source) * v(trim_loaded) * (floor(v(trim_code)/2 + 1e-6) - 2*floor(v(trim_code)/4 + 1e-6))
btrim0 trim0_source 0 v = v(vddd_source) * v(trim_loaded) * (floor(v(trim_code) + 1e-6) - 2*floor(v(trim_code)/2 + 1e-6))
