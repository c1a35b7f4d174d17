gavcurveref VREF at every trim code

.include fixture.inc
vvdda vdda_source 0 dc {vdd}
vvddd vddd_source 0 dc {vddd}
vpd pd_source 0 dc 0

.control
set num_threads=1
set filetype=binary

* Step through the codes with alter, because a reset reloads the kit
let code = 0
while code < 16
  let bit3 = floor(code/8)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  alter vtrim_level3 dc = $&bit3
  alter vtrim_level2 dc = $&bit2
  alter vtrim_level1 dc = $&bit1
  alter vtrim_level0 dc = $&bit0

  * Settle the code through the tree
  op
  write trim_code_{$&code}.raw v(vref) v(xdut.xblocks.vtop) v(xdut.xblocks.r3top)

  * Sweep the temperature at both ends and in the middle of the range
  if code = 0 | code = 8 | code = 15
    dc temp -20 85 5
    write trim_temp_{$&code}.raw v(vref)
  end
  let code = code + 1
end
.endc

.end
