power-up test network with VDDD 50 us late
.param final = 1.19
vvdda vdda 0 pwl(0 0 100u 3.3)
vvddd vddd 0 pwl(0 0 150u 0 151u 1.2)
vpd pd 0 0
vvref vref 0 pwl(0 0 40u 0 50u 0.5 60u 0 110u 0 120u 0.08 130u 0 151u 0 160u 1 195u 1 195.5u {final})
.control
set num_threads=1
tran 100n 200u
write power_up_late.raw v(vref) v(vdda) v(vddd) v(pd)
.endc
.end
