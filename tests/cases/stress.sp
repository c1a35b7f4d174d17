stress test network with known terminal voltages

* Stand-in devices, so that the network runs without the PDK
.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1
r1 d s 1g
r2 g s 1g
r3 b s 1g
.ends
.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1
r1 d s 1g
r2 g s 1g
r3 b s 1g
.ends
.subckt npn13G2 c b e bn Nx=1
r1 c e 1g
r2 b e 1g
r3 bn e 1g
.ends

* Level shifter stand-in with one rail device
.subckt gcr_pdshift VDDA VSS PD en
XM1 en PD VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=1
ben en VSS v=v(vdda, vss)
.ends

* Core stand-in with a signal device and a bipolar
.subckt gcr_core VDDA VSS gate VREF
XM2 inner gate VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XQ1 VREF base VSS VSS npn13G2 Nx=1
binner inner VSS v={inner_peak}*v(gate, vss)
bbase base VSS v=0.7 - {reverse}*v(gate, vss)
.ends

.subckt gavcurveref VDDA VDDD VSS PD TRIM3 TRIM2 TRIM1 TRIM0 VREF
xpdshift VDDA VSS PD en gcr_pdshift
xcore VDDA VSS gate VREF gcr_core
bgate gate VSS v=v(pd, vss)
.ends

.param inner_peak = 2 reverse = 1 vdda_peak = 3.6 vref_level = 1.2 pd_peak = 1
vvdda vdda 0 pwl(0 0 1u {vdda_peak} 2u 3.0)
vvddd vddd 0 1.2
vpd pd 0 pwl(0 0 1u 0 1.5u {pd_peak} 2u 0)
vvref vref 0 {vref_level}
xdut vdda vddd 0 pd 0 0 0 0 vref gavcurveref

.control
set num_threads=1
set filetype=binary
tran 10n 2u
write stress_sequence.raw
alterparam pd_peak = 1.5
reset
tran 10n 2u
write stress_pdhigh.raw
alterparam pd_peak = 0.5
alterparam vdda_peak = 3.9
reset
tran 10n 2u
write stress_slow.raw
.endc

.end
