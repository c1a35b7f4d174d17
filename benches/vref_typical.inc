* Typical VREF of the datasheet
* Keep within 1 mV of vref_temp.vref_27c_v at the typical corner.
.param vref_typical = 1.1873
