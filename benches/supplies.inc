* gavcurveref testbench supplies and load

* Source impedances of the supplies and the PD driver
rvdda vdda_source vdda 1
rvddd vddd_source vddd 10
rpd pd_source pd 1k

* Trim code from the logic domain
* The register runs on VDDD, so its outputs follow the VDDD source. Each bit's level is a source of its own,
* so that a bench can change the code with alter and no reset. A bench that sets trim_held = 0 reads code 0
* until trim_load and then loads the code with a 1 ns edge, as the register does while PD is high.
.param trim_code = 8 trim_held = 1 trim_load = 1u
vtrim_level3 trim_level3 0 dc {floor(trim_code/8) - 2*floor(trim_code/16)}
vtrim_level2 trim_level2 0 dc {floor(trim_code/4) - 2*floor(trim_code/8)}
vtrim_level1 trim_level1 0 dc {floor(trim_code/2) - 2*floor(trim_code/4)}
vtrim_level0 trim_level0 0 dc {trim_code - 2*floor(trim_code/2)}
vtrim_loaded trim_loaded 0 pwl(0 {trim_held} {trim_load} {trim_held} {trim_load + 1n} 1)
btrim3 trim3_source 0 v = v(vddd_source) * v(trim_level3) * v(trim_loaded)
btrim2 trim2_source 0 v = v(vddd_source) * v(trim_level2) * v(trim_loaded)
btrim1 trim1_source 0 v = v(vddd_source) * v(trim_level1) * v(trim_loaded)
btrim0 trim0_source 0 v = v(vddd_source) * v(trim_level0) * v(trim_loaded)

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
