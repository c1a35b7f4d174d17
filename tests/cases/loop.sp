loop test network with poles at 10 Hz and 10 kHz
.param vref_level = 1.19
vin in 0 dc 0 ac 1
e1 n1 0 in 0 1000
r1 n1 n2 1k
c1 n2 0 15.91549431u
e2 n3 0 n2 0 1
r2 n3 n4 1k
c2 n4 0 15.91549431n
vvref vref 0 {vref_level}
.control
set num_threads=1
op
write loop_op.raw v(vref)
ac dec 20 1 100meg
let tloop = 1 * v(n4)
write loop.raw tloop
.endc
.end
