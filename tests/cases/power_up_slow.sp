power-up test network with VDDD first and a slow VDDA ramp
.param final = 1.17
vvdda vdda 0 pwl(0 0 180u 3.3)
vvddd vddd 0 1.2
vpd pd 0 0
vvref vref 0 pwl(0 0 150u 0 160u 1.3 180u 1.3 195u 1 195.5u {final})
.control
set num_threads=1
tran 100n 200u
write power_up_slow.raw v(vref) v(vdda) v(vddd) v(pd)
.endc
.end
