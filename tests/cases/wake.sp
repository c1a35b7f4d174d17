wake test network with three PD releases
.param level = 1.25
vpd pd 0 pwl(0 1.2 2u 1.2 2.001u 0 22u 0 22.001u 1.2 32u 1.2 32.001u 0 52u 0 52.001u 1.2 52.5u 1.2 52.501u 0)
vdrive drive 0 pwl(0 0.8 2u 0.8 2.001u 1.2 22u 1.2 22.001u 0 32u 0 32.001u 1.2 52u 1.2 52.001u 0 52.5u 0 52.501u {level})
rdrive drive vref 1k
cload vref 0 1n
.control
set num_threads=1
tran 5n 73u
write wake.raw v(vref) v(pd)
.endc
.end
