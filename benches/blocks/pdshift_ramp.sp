pdshift supply ramps

* VDDA from 0 in 100 us with VDDD at 0 V
Xcold vdda_fast 0 0 pd_cold en_cold enb_cold gcr_pdshift
Vdda_fast vdda_fast 0 pwl(0 0 100u {vdd})
Vpd_cold pd_cold 0 0
C1 en_cold 0 0.3p
C2 enb_cold 0 0.3p

* VDDA from 0 to 3.0 V in 10 ms with VDDD up and PD low
Xslow vdda_slow vddd 0 pd_slow en_slow enb_slow gcr_pdshift
Vdda_slow vdda_slow 0 pwl(0 0 10m 3.0)
Vddd vddd 0 {vddd}
Vpd_slow pd_src 0 0
Rpd pd_src pd_slow 1k
C3 en_slow 0 0.3p
C4 enb_slow 0 0.3p

.option method=gear reltol=1e-4

.control
set num_threads=1
echo "pdshift_ramp: 10.5 ms with both ramps"
tran 100n 10.5m 0 2u

* check that the cold shifter came up powered down
meas tran en_cold_max max v(en_cold) from=0 to=1m
meas tran en_cold_end find v(en_cold) at=1m
meas tran enb_cold_end find v(enb_cold) at=1m
let vdd_end = v(vdda_fast)[length(v(vdda_fast)) - 1]
let cold_ok = 0
if en_cold_max < 0.3 & en_cold_end < 0.1 * vdd_end & enb_cold_end > 0.9 * vdd_end
  let cold_ok = 1
end
echo "cold_ok = $&cold_ok"
echo "en_cold_max_v = $&en_cold_max"

* check that en follows VDDA on the slow ramp
meas tran en_2m5 find v(en_slow) at=2.5m
meas tran en_5m find v(en_slow) at=5m
meas tran en_10m find v(en_slow) at=10m
meas tran enb_10m find v(enb_slow) at=10m
let follow_ok = 0
if en_5m > 0.9 * 1.5 & en_10m > 0.9 * 3.0 & enb_10m < 0.3
  let follow_ok = 1
end
echo "follow_ok = $&follow_ok"
echo "en_at_0v75_v = $&en_2m5"
echo "en_at_1v5_v = $&en_5m"
echo "en_at_3v0_v = $&en_10m"

* find the VDDA level from which en stays within 10% of it
let ratio = v(en_slow) / (v(vdda_slow) + 1e-3)
meas tran t_follow when ratio=0.9 rise=last
meas tran vdda_follow find v(vdda_slow) when ratio=0.9 rise=last
echo "follow_from_vdda_v = $&vdda_follow"
echo "pdshift_ramp: done"
.endc
.end
