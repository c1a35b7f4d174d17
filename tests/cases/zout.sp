zout test divider with a load capacitor
.param r_top = 400k
vsupply source 0 dc 2.38
rtop source vref {r_top}
rbot vref 0 400k
cload vref 0 2p
izout 0 vref dc 0 ac 1
.control
set num_threads=1
set filetype=binary
op
write zout_op.raw v(vref)
dc izout -10n 10n 10n
write zout_dc.raw v(vref)
ac dec 20 1 10meg
write zout.raw v(vref)
.endc
.end
