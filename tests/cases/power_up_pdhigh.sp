power-up test network with VDDD late and PD high
vvdda vdda 0 pwl(0 0 100u 3.3)
vvddd vddd 0 pwl(0 0 150u 0 151u 1.2)
vpd pd 0 pwl(0 0 150u 0 151u 1.2)
vvref vref 0 pwl(0 0.01 40u 0.01 50u 0.4 60u 0.01 110u 0.01 120u 0.1 130u 0.01 160u 0.01 170u 0.2 180u 0.01)
.control
set num_threads=1
tran 100n 200u
write power_up_pdhigh.raw v(vref) v(vdda) v(vddd) v(pd)
.endc
.end
