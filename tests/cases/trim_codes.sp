trim_codes test ladder with a known step and slope
vplace place 0 8
vslope slope 0 2e-6
bvref vref 0 v = 1.19 * (1 + (v(place) - 8) * 0.0045) * (1 + v(slope) * (temper - 27))
rload vref 0 1meg
.control
set num_threads=1
set filetype=binary
let swap = 0
let code = 0
while code < 16
  * Step VREF by 0.45% of the code-8 level, optionally swapping codes 0 and 1
  let place = code
  if swap = 1 & code < 2
    let place = 1 - code
  end
  alter vplace dc = $&place
  op
  write trim_code_{$&code}.raw v(vref)

  * Sweep with 2.2, 2.0 and 2.1 ppm/C of slope at codes 0, 8 and 15
  if code = 0 | code = 8 | code = 15
    let slope = 2e-6 + 0.2e-6*(code = 0) + 0.1e-6*(code = 15)
    alter vslope dc = $&slope
    dc temp -20 85 5
    write trim_temp_{$&code}.raw v(vref)
  end
  let code = code + 1
end
.endc
.end
