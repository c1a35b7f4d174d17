supply test network entering power-down at 30 us
.param vref_level = 1.19 loada_off = 3.295875
vvdda vdda 0 3.3
vvddd vddd 0 1.2
vpd pd 0 pwl(0 0 30u 0 30.001u 1.2)
vvref vref 0 pwl(0 {vref_level} 30u {vref_level} 30.2u 0)

* 40 uA running and 50 nA powered down
vloada loada 0 pwl(0 0 30u 0 30.001u {loada_off})
rloada vdda loada 82.5k

* 2 uA running and 10 nA powered down
vloadd loadd 0 pwl(0 0 30u 0 30.001u 1.194)
rloadd vddd loadd 600k

* 20 uA just outside the running window and 30 uA inside the peak window
vkick kick 0 pwl(0 3 28.5u 3 29u 2 32u 2 33u -1)
ckick vdda kick 10p

.control
set num_threads=1
tran 10n 1.2m
write supply.raw i(vvdda) i(vvddd) v(pd) v(vref)

* Repeat with 100 nA, then 80 nA, from VDDA while powered down
alterparam loada_off = 3.29175
reset
tran 10n 1.2m
write supply_code0.raw i(vvdda) i(vvddd) v(pd) v(vref)
alterparam loada_off = 3.2934
reset
tran 10n 1.2m
write supply_code15.raw i(vvdda) i(vvddd) v(pd) v(vref)
.endc
.end
