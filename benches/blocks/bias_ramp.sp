gcr_bias start on a slow supply ramp

.option method=gear reltol=1e-4

* Supply ramps 0 to 3.0 V in 10 ms, en follows it
VDDA vdda 0 pwl(0 0 10m 3.0 12m 3.0)
VBIAS vdda vbias 0
Ven en vdda 0
Venb en_b 0 0

* Weak kick of 100 nA into bn held on
IKICK vdda bn 100n

* Bias
XBIAS vbias 0 en en_b bn bp casp casn gcr_bias

.control
set num_threads=1
tran 1u 12m 0 5u

* Take the final levels
let ibias = i(vbias)
let idd_bias_ua = ibias[length(ibias)-1]*1e6
let casp_drop_v = 3.0 - v(casp)[length(ibias)-1]
let casn_v = v(casn)[length(ibias)-1]
print idd_bias_ua casp_drop_v casn_v
if idd_bias_ua < 3
  echo "bias_ramp: the bias did not start"
  quit 1
end

* Find the supply at which the bias runs
let running = ibias gt 1u
let t_start = vecmin(time + (1 - running)*1)
let start_vdd_v = t_start/10m*3.0
print start_vdd_v
.endc
.end
