pdshift with VDDD lost

* four shifters, each with its own PD source
Xrun_low vdda vddd 0 pd1 en1 enb1 gcr_pdshift
Xrun_high vdda vddd 0 pd2 en2 enb2 gcr_pdshift
Xoff_high vdda vddd 0 pd3 en3 enb3 gcr_pdshift
Xoff_low vdda vddd 0 pd4 en4 enb4 gcr_pdshift
C1 en1 0 0.3p
C2 en2 0 0.3p
C3 en3 0 0.3p
C4 en4 0 0.3p
C5 enb1 0 0.3p
C6 enb2 0 0.3p
C7 enb3 0 0.3p
C8 enb4 0 0.3p

* VDDA up throughout, VDDD falls from 20 to 60 us
Vdda vdda 0 {vdd}
Vddd vddd 0 pwl(0 {vddd} 20u {vddd} 60u 0 150u 0)

* running before the loss, PD held low or driven high at 20 us
Vpd1 pd1s 0 pwl(0 {vddd} 2u {vddd} 2.001u 0)
Vpd2 pd2s 0 pwl(0 {vddd} 2u {vddd} 2.001u 0 20u 0 20.001u 1.2)

* powered down before the loss, PD held high or released at 20 us
Vpd3 pd3s 0 {vddd}
Vpd4 pd4s 0 pwl(0 {vddd} 20u {vddd} 20.001u 0)
Rpd1 pd1s pd1 1k
Rpd2 pd2s pd2 1k
Rpd3 pd3s pd3 1k
Rpd4 pd4s pd4 1k

.option method=gear reltol=1e-4

.control
set num_threads=1
echo "pdshift_vddd: VDDD falls from 20 to 60 us"
tran 5n 150u
meas tran vdda_level find v(vdda) at=1u
let low = 0.1 * vdda_level
let high = 0.9 * vdda_level

* check the states before the loss
meas tran en1_before find v(en1) at=19u
meas tran en2_before find v(en2) at=19u
meas tran en3_before find v(en3) at=19u
meas tran en4_before find v(en4) at=19u
let before_ok = 0
if en1_before > high & en2_before > high & en3_before < low & en4_before < low
  let before_ok = 1
end
echo "before_ok = $&before_ok"

* check every case in power-down at the end
meas tran en1_after find v(en1) at=149u
meas tran enb1_after find v(enb1) at=149u
meas tran en2_after find v(en2) at=149u
meas tran enb2_after find v(enb2) at=149u
meas tran en3_after find v(en3) at=149u
meas tran enb3_after find v(enb3) at=149u
meas tran en4_after find v(en4) at=149u
meas tran enb4_after find v(enb4) at=149u
let run_low_ok = 0
let run_high_ok = 0
let off_high_ok = 0
let off_low_ok = 0
if en1_after < low & enb1_after > high
  let run_low_ok = 1
end
if en2_after < low & enb2_after > high
  let run_high_ok = 1
end
if en3_after < low & enb3_after > high
  let off_high_ok = 1
end
if en4_after < low & enb4_after > high
  let off_low_ok = 1
end
echo "run_low_ok = $&run_low_ok"
echo "run_high_ok = $&run_high_ok"
echo "off_high_ok = $&off_high_ok"
echo "off_low_ok = $&off_low_ok"

* find the VDDD level at which the running shifter let go
let half_a = vdda_level / 2
meas tran t_trip when v(en1)=$&half_a fall=1
meas tran vddd_trip find v(vddd) when v(en1)=$&half_a fall=1
echo "vddd_trip_v = $&vddd_trip"

* average the supply current once VDDD is gone, four shifters
meas tran ia_lost avg i(vdda) from=100u to=149u
let i_lost_each_na = -ia_lost * 1e9 / 4
echo "i_lost_each_na = $&i_lost_each_na"
echo "pdshift_vddd: done"
.endc
.end
