pdshift PD toggle

* device under test with the enable loads
Xls vdda vddd 0 pd en en_b gcr_pdshift
Cen en 0 0.3p
Cenb en_b 0 0.3p

* supplies, measured separately
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* PD from a 1 kohm source with 1 ns edges, high, low, high
Vpd pd_src 0 pwl(0 {vddd} 5u {vddd} 5.001u 0 10u 0 10.001u {vddd} 500u {vddd})
Rpd pd_src pd 1k

* latch device sizes, compared on their own supplies
Xpull_down down vgate 0 0 sg13_hv_nmos w=8u l=0.5u ng=1 m=1
Xpull_up up 0 vtop vtop sg13_hv_pmos w=0.45u l=10u ng=1 m=1
Vgate vgate 0 {vddd}
Vtop vtop 0 {vdd}
Vdown down 0 {vdd / 2}
Vup up 0 {vdd / 2}

.option method=gear reltol=1e-4

.control
set num_threads=1

* compare the pull-down with the latch PMOS at half rail
op
let pull_ratio = -i(vdown) / i(vup)
echo "pull_ratio = $&pull_ratio"

* toggle PD
echo "pdshift_toggle: PD high, low at 5 us, high from 10 to 500 us"
tran 2n 500u

* sample the output levels in each state
meas tran en_off1 find v(en) at=4.9u
meas tran enb_off1 find v(en_b) at=4.9u
meas tran en_on find v(en) at=9.9u
meas tran enb_on find v(en_b) at=9.9u
meas tran en_off2 find v(en) at=499u
meas tran enb_off2 find v(en_b) at=499u
meas tran vdda_level find v(vdda) at=1u
let low = 0.1 * vdda_level
let high = 0.9 * vdda_level
let levels_ok = 0
if en_off1 < low & enb_off1 > high & en_on > high & enb_on < low & en_off2 < low & enb_off2 > high
  let levels_ok = 1
end
echo "levels_ok = $&levels_ok"

* time PD edges to the outputs at half rail
let half_a = vdda_level / 2
let half_d = v(vddd)[0] / 2
meas tran t_on_en trig v(pd) val=$&half_d fall=1 targ v(en) val=$&half_a rise=1
meas tran t_on_enb trig v(pd) val=$&half_d fall=1 targ v(en_b) val=$&half_a fall=1
meas tran t_off_en trig v(pd) val=$&half_d rise=1 targ v(en) val=$&half_a fall=1
meas tran t_off_enb trig v(pd) val=$&half_d rise=1 targ v(en_b) val=$&half_a rise=1
meas tran rise_en trig v(en) val=$&low rise=1 targ v(en) val=$&high rise=1
meas tran fall_en trig v(en) val=$&high fall=1 targ v(en) val=$&low fall=1
let delay_on_ns = max(t_on_en, t_on_enb) * 1e9
let delay_off_ns = max(t_off_en, t_off_enb) * 1e9
let edge_ns = max(rise_en, fall_en) * 1e9
echo "delay_on_ns = $&delay_on_ns"
echo "delay_off_ns = $&delay_off_ns"
echo "edge_en_ns = $&edge_ns"

* average the static currents from both supplies
meas tran irun_a avg i(vdda) from=8u to=9.9u
meas tran irun_d avg i(vddd) from=8u to=9.9u
meas tran ipd_a avg i(vdda) from=400u to=500u
meas tran ipd_d avg i(vddd) from=400u to=500u
let i_run_na = -(irun_a + irun_d) * 1e9
let i_pd_na = -(ipd_a + ipd_d) * 1e9
echo "i_run_na = $&i_run_na"
echo "i_pd_na = $&i_pd_na"
echo "pdshift_toggle: done"
.endc
.end
