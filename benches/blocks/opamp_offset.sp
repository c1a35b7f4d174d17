gcr_opamp offset in unity feedback

.option method=gear reltol=1e-4
.nodeset v(bn)=0.6 v(bp)={vdd-1.3} v(casp)={vdd-1.8}

* Start the loop near its running point
* Without these the solver can settle with gate at VDDA and the master off, a state that the bench rejects.
.nodeset v(gate)={vdd-1.1} v(inp)=0.63 v(stage1)=0.9

* Supplies and enables
VDDA vdda 0 {vdd}
Ven en 0 {vdd}
Venb en_b 0 0

* Bias and op-amp
XBIAS vdda 0 en en_b bn bp casp casn gcr_bias
XOPAMP vdda 0 en en_b inp inn bp gate stage1 gcr_opamp

* Leg master as the load
XPM m1 gate vdda vdda sg13_hv_pmos w=18u l=9u ng=2 m=1
XPMC gate casp m1 vdda sg13_hv_pmos w=18u l=2u ng=2 m=1

* Inverting input at the core level
VINN inn 0 0.63

* Feed gate back to inp through a level shift
* The output falls when inp rises, so unity negative feedback returns gate to inp.
* The shift puts gate where the master carries about 5.2 uA.
VSHIFT gate shifted {vdd - 1.1 - 0.63}
RIN shifted inp 10k

.control
set num_threads=1
op

* Check the running point
let imaster_ua = abs(@n.xpm.nsg13_hv_pmos[ids])*1e6
print imaster_ua
if imaster_ua < 1
  echo "opamp_offset: the op-amp did not reach its running point"
  quit 1
end

* Print the input offset beside the master current
let offset_mv = (v(inp) - v(inn))*1000
print offset_mv

* Refer the offset to VREF
* An offset between nodes A and B moves IPTAT by Vos/R2 and also the current through R1B,
* so VREF moves by about 11.4 Vos at slow, -20 C, as the error model fits it, and not by
* the 8.4 of (R3+R4)/R2 alone.
let core_gain = 11.4
let vref_share_mv = offset_mv*core_gain
print core_gain vref_share_mv
.endc
.end
