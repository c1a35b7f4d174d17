* gavcurveref testbench fixture

.include ../spice/gavcurveref.spice
.include supplies.inc
.include trim_drivers.inc

* Macro under test
xdut vdda vddd 0 pd trim3 trim2 trim1 trim0 vref gavcurveref
