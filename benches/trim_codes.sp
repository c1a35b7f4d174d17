gavcurveref VREF at every trim code

.include fixture.inc
vvdda vdda_source 0 dc {vdd}
vvddd vddd_source 0 dc {vddd}
vpd pd_source 0 dc 0

.control
set num_threads=1
set filetype=binary

* Step through every code through the tree in one sweep
* Each point starts from the last, so only the tree moves between them.
dc vtrim_code 0 15 1
write trim_codes.raw v(vref) v(xdut.xblocks.vtop) v(xdut.xblocks.r3top)
.endc

.end
