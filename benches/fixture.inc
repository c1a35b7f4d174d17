* gavcurveref testbench fixture

.include ../spice/gavcurveref.spice
.include supplies.inc

* Macro under test
xdut vdda vddd 0 pd vref gavcurveref
