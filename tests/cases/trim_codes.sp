trim_codes test ladder with a known step and slope
vtrim_code place 0 0
vslope slope 0 2e-6
bvref vref 0 v = 1.19 * (1 + (v(place) - 8) * 0.0045) * (1 + v(slope) * (temper - 27))
rload vref 0 1meg
.control
set num_threads=1
set filetype=binary

* Step VREF by 0.45% of the code-8 level
dc vtrim_code 0 15 1
write trim_codes.raw v(vref)

* Sweep with 2.2, 2.0 and 2.1 ppm/C of slope at codes 0, 8 and 15
foreach code 0 8 15
  alter vtrim_code dc = $code
  let slope = 2e-6 + 0.2e-6*($code = 0) + 0.1e-6*($code = 15)
  alter vslope dc = $&slope
  dc temp -20 85 5
  write trim_temp_{$code}.raw v(vref)
end
.endc
.end
