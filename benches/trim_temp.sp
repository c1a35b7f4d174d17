gavcurveref VREF over temperature at both ends of the trim range

.include fixture.inc
vvdda vdda_source 0 dc {vdd}
vvddd vddd_source 0 dc {vddd}
vpd pd_source 0 dc 0

.control
set num_threads=1
set filetype=binary

* Sweep the temperature at both ends and in the middle of the range
foreach code 0 8 15
  alter vtrim_code dc = $code
  dc temp -20 85 5
  write trim_temp_{$code}.raw v(vref)
end
.endc

.end
