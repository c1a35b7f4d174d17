raw format test network
vsup vdda 0 dc 3.3 ac 1 pulse(0 3.3 0.5u 10n 10n 2u 5u)
rtop vdda vref 1k
rbot vref 0 1k
cbot vref 0 1n
.control
set num_threads=1
tran 10n 5u
write tran_binary.raw v(vref) i(vsup)
op
write op.raw v(vref)
ac dec 10 1 1meg
write ac_binary.raw v(vref) v(vdda)
let copy = v(vref)
let double = 2 * v(vref)
write let_binary.raw copy double
set filetype=ascii
setplot tran1
write tran_ascii.raw v(vref) i(vsup)
setplot ac1
write ac_ascii.raw v(vref) v(vdda)
.endc
.end
