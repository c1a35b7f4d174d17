mismatch test network with one PD release
.param level = 1.19
.param r_drive = 1k
vpd pd 0 pwl(0 1.2 5u 1.2 5.001u 0)
vdrive drive 0 pwl(0 0 5u 0 5.001u {level})
rdrive drive vref {r_drive}
cload vref 0 1n
.control
set num_threads=1
tran 5n 30u
write mismatch.raw v(vref) v(pd)
.endc
.end
