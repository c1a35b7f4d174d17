zout test network with a 1 A AC current into vref
iprobe 0 vref dc 0 ac 1
rout vref 0 250k
cload vref 0 2p
.control
set num_threads=1
ac dec 10 1 10meg
write zout.raw v(vref)
.endc
.end
