* Typical VREF of the datasheet
* Keep within 1 mV of vref_temp.vref_27c_v at the typical corner, which runs at trim code 8.
.param vref_typical = 1.1858

* Design trim step as a share of VREF at code 8
* One step is 0.6 of an R3 unit, and code 8 puts R3+R4 (129 units) and eight steps (4.8 units) under VREF.
.param trim_step_share = 0.0044843
