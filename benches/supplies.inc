* gavcurveref testbench supplies and load

* Source impedances of the supplies and the PD driver
rvdda vdda_source vdda 1
rvddd vddd_source vddd 10
rpd pd_source pd 1k

* Trim code from the logic domain
* The register runs on VDDD, so its outputs follow the VDDD source. The code is the level of one source, so
* that a bench can sweep or alter it with no reset. A bench that sets trim_held = 0 reads code 0 until
* trim_load and then loads the code with a 1 ns edge, as the register does while PD is high.
.param trim_code = 8 trim_held = 1 trim_load = 1u
vtrim_code trim_code 0 dc {trim_code}
vtrim_loaded trim_loaded 0 pwl(0 {trim_held} {trim_load} {trim_held} {trim_load + 1n} 1)
btrim3 trim3_source 0 v = v(vddd_source) * v(trim_loaded) * (floor(v(trim_code)/8 + 1e-6) - 2*floor(v(trim_code)/16 + 1e-6))
btrim2 trim2_source 0 v = v(vddd_source) * v(trim_loaded) * (floor(v(trim_code)/4 + 1e-6) - 2*floor(v(trim_code)/8 + 1e-6))
btrim1 trim1_source 0 v = v(vddd_source) * v(trim_loaded) * (floor(v(trim_code)/2 + 1e-6) - 2*floor(v(trim_code)/4 + 1e-6))
btrim0 trim0_source 0 v = v(vddd_source) * v(trim_loaded) * (floor(v(trim_code) + 1e-6) - 2*floor(v(trim_code)/2 + 1e-6))

* Output resistance of the register's drivers
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k

* Load of the column ADC reference inputs
cload vref 0 2p

* Shunt every node with 1 Tohm and 1 fF.
* Nodes between two off devices then have a DC path in power-down, and no node is left without capacitance when the enables switch.
.option method=gear reltol=1e-4 rshunt=1e12 cshunt=1e-15
