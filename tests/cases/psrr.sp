psrr test divider behind a source impedance
.param r_top = 175k
vsupply source 0 dc 3.3 ac 1
rsource source vdda 50k
rtop vdda vref {r_top}
rbot vref 0 100k
cbot vref 0 1n
.control
set num_threads=1
op
write psrr_op.raw v(vref)
ac dec 7 1 10meg
write psrr.raw v(vref) v(vdda)
.endc
.end
