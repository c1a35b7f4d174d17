trimshift in and en toggle

* device under test with the load of eight pass gates and their route
Xts vdda_ts vddd_ts 0 en en_b in t t_b gcr_trimshift
Ct t 0 80f
Ctb t_b 0 80f

* enables from a real PD level shifter with the macro's enable load
Xls vdda vddd 0 pd en en_b gcr_pdshift
Cen en 0 0.3p
Cenb en_b 0 0.3p

* supplies, with the trim shifter's own currents read through 0 V sources
Vdda vdda 0 {vdd}
Vddd vddd 0 pwl(0 {vddd} 35u {vddd} 36u 0 65u 0)
Vsense_a vdda vdda_ts 0
Vsense_d vddd vddd_ts 0

* PD from a 1 kohm source with 1 ns edges, high, low from 10 to 25 us, high
Vpd pd_src 0 pwl(0 {vddd} 10u {vddd} 10.001u 0 25u 0 25.001u {vddd} 65u {vddd})
Rpd pd_src pd 1k

* trim bit from a 1 kohm source with 1 ns edges, driven on while VDDD is gone
Vin in_src 0 pwl(0 0 5u 0 5.001u {vddd} 15u {vddd} 15.001u 0 20u 0 20.001u {vddd}
+ 30u {vddd} 30.001u 0 45u 0 45.001u {vddd} 55u {vddd} 55.001u 0 65u 0)
Rin in_src in 1k

* latch device sizes, kept equal to MN1 and MP1 of the leaf
Xpull_down down vgate 0 0 sg13_hv_nmos w=4u l=0.5u ng=1 m=1
Xpull_up up 0 vtop vtop sg13_hv_pmos w=0.45u l=5u ng=1 m=1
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

* run the ten states
echo "trimshift_toggle: en low to 10 us, high to 25 us, then low"
echo "trimshift_toggle: in high 5 to 15, 20 to 30 and 45 to 55 us, VDDD off from 36 us"
tran 2n 65u

* Preset every measure to -1, because a failed measure keeps its old value.
set states = ( 1 2 3 4 5 6 7 8 9 10 )
set ends = ( 4.9u 9.9u 14.9u 19.9u 24.9u 29.9u 34.9u 44.9u 54.9u 64.9u )
set starts = ( 3u 8u 13u 18u 23u 28u 33u 42u 52u 62u )
set measures = ( vdda_level vddd_level d_t_fall d_tb_rise d_t_rise d_tb_fall )
set measures = ( $measures e_t_fall e_tb_rise e_t_rise e_tb_fall )
foreach state $states
  set measures = ( $measures t_$state tb_$state ia_$state id_$state )
end
foreach name $measures
  let $name = -1
end

* sample the outputs at the end of each state
meas tran vdda_level find v(vdda) at=1u
meas tran vddd_level find v(vddd) at=1u
let index = 1
foreach state $states
  set end_time = $ends[$&index]
  meas tran t_$state find v(t) at=$end_time
  meas tran tb_$state find v(t_b) at=$end_time
  let index = index + 1
end

* average both supply currents of the trim shifter over each settled state
let index = 1
foreach state $states
  set start_time = $starts[$&index]
  set end_time = $ends[$&index]
  meas tran ia_$state avg i(vsense_a) from=$start_time to=$end_time
  meas tran id_$state avg i(vsense_d) from=$start_time to=$end_time
  let index = index + 1
end

* time the in edges while en is high to the outputs at half rail
let half_a = vdda_level / 2
let half_d = vddd_level / 2
meas tran d_t_fall trig v(in) val=$&half_d fall=1 td=14u targ v(t) val=$&half_a fall=1 td=14u
meas tran d_tb_rise trig v(in) val=$&half_d fall=1 td=14u targ v(t_b) val=$&half_a rise=1 td=14u
meas tran d_t_rise trig v(in) val=$&half_d rise=1 td=19u targ v(t) val=$&half_a rise=1 td=19u
meas tran d_tb_fall trig v(in) val=$&half_d rise=1 td=19u targ v(t_b) val=$&half_a fall=1 td=19u

* time the output edges from 10 to 90% on the same in edges
let low = 0.1 * vdda_level
let high = 0.9 * vdda_level
meas tran e_t_fall trig v(t) val=$&high fall=1 td=14u targ v(t) val=$&low fall=1 td=14u
meas tran e_tb_rise trig v(t_b) val=$&low rise=1 td=14u targ v(t_b) val=$&high rise=1 td=14u
meas tran e_t_rise trig v(t) val=$&low rise=1 td=19u targ v(t) val=$&high rise=1 td=19u
meas tran e_tb_fall trig v(t_b) val=$&high fall=1 td=19u targ v(t_b) val=$&low fall=1 td=19u

* check that every measure ran
let measured = 1
foreach name $measures
  if $name eq -1
    echo "trimshift_toggle: measure $name failed"
    let measured = 0
  end
end
if measured eq 0
  echo "trimshift_toggle: no figure printed"
  quit 1
end

* check the levels, both outputs low unless en is high
let levels_ok = 1
foreach state 1 2 6 7 8 9 10
  if t_$state > low | tb_$state > low
    echo "trimshift_toggle: state $state with en low left an output high"
    let levels_ok = 0
  end
end
foreach state 3 5
  if t_$state < high | tb_$state > low
    echo "trimshift_toggle: state $state with en and in high is wrong"
    let levels_ok = 0
  end
end
if t_4 > low | tb_4 < high
  echo "trimshift_toggle: state 4 with en high and in low is wrong"
  let levels_ok = 0
end
echo "levels_ok = $&levels_ok"

* take the largest static current of VDDA and VDDD together
let i_static = ia_1 + id_1
foreach state $states
  let i_static = max(i_static, ia_$state + id_$state)
end
let i_static_na = i_static * 1e9
echo "i_static_na = $&i_static_na"

* take the worse in edge to output delay
let delay_ns = max(max(d_t_fall, d_tb_rise), max(d_t_rise, d_tb_fall)) * 1e9
echo "delay_ns = $&delay_ns"
let edge_ns = max(max(e_t_fall, e_tb_rise), max(e_t_rise, e_tb_fall)) * 1e9
echo "edge_ns = $&edge_ns"
echo "trimshift_toggle: done"
.endc
.end
