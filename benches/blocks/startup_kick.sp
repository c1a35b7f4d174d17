start-up kick and release

* device under test on its own supply
Xsu vdda_su 0 en en_b iptat na bn gate_su gcr_startup
Vsink gate gate_su dc 0
Vdda_su vdda_su 0 {vdd}

* enables from the level shifter, released at 2 us with 1 ns edges
Ven en 0 pwl(0 0 2u 0 2.001u {vdd})
Venb en_b 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)

* squarer's IPTAT diode with the core's copy, dead until 20 us, then 2 uA
Xdiode iptat iptat vdda vdda sg13_hv_pmos w=8u l=14u ng=1 m=1
Vdda vdda 0 {vdd}
Iptat iptat 0 pwl(0 0 20u 0 20.1u 2u)

* node A as R1 alone with the diodes off, and the bias NMOS gate
Rna na 0 231k
Xbias bn bn 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1

* leg gates as the leg master's diode and the other 15 fingers
Xmaster gate gate vdda vdda sg13_hv_pmos w=36u l=18u ng=4 m=1
Xlegs vdda gate vdda vdda sg13_hv_pmos w=135u l=18u ng=15 m=1

.option method=gear reltol=1e-4

.control
set num_threads=1
echo "startup_kick: PD released at 2 us, IPTAT on at 20 us"
tran 5n 40u

* check the power-down state before release
meas tran na_off avg v(na) from=1u to=2u
meas tran idd_off avg i(vdda_su) from=1u to=2u

* measure the kick while the core is dead
meas tran na_dead avg v(na) from=15u to=19.5u
meas tran bn_dead avg i(vdda_su) from=15u to=19.5u
let vsg = v(vdda) - v(gate)
meas tran vsg_dead avg vsg from=15u to=19.5u
meas tran sink_dead avg i(vsink) from=15u to=19.5u

* measure the release once IPTAT runs
meas tran na_run avg v(na) from=35u to=40u
meas tran idd_run avg i(vdda_su) from=35u to=40u
meas tran sink_run avg i(vsink) from=35u to=40u
let kick_dead_ua = na_dead / 231e3 * 1e6
let kick_run_na = na_run / 231e3 * 1e9
let idd_run_ua = -idd_run * 1e6
let idd_off_na = -idd_off * 1e9
let prebias_sink_dead_ua = sink_dead * 1e6
let prebias_sink_run_na = sink_run * 1e9
let released = 0
if kick_dead_ua > 0.5 & kick_run_na < 20
  let released = 1
end
echo "kick_dead_ua = $&kick_dead_ua"
echo "kick_run_na = $&kick_run_na"
echo "released = $&released"
echo "idd_run_ua = $&idd_run_ua"
echo "idd_off_na = $&idd_off_na"
echo "prebias_vsg_v = $&vsg_dead"
echo "prebias_sink_dead_ua = $&prebias_sink_dead_ua"
echo "prebias_sink_run_na = $&prebias_sink_run_na"
echo "startup_kick: done"
.endc
.end
