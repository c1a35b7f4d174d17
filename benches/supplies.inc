* gavcurveref testbench supplies and load

* Source impedances of the supplies and the PD driver
rvdda vdda_source vdda 1
rvddd vddd_source vddd 10
rpd pd_source pd 1k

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
