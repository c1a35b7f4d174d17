Trim string and tap tree

* device under test with the ADC load
Xtrim 0 en_b vtop r3top t3 t3_b t2 t2_b t1 t1_b t0 t0_b vref gcr_trim
Cadc vref 0 2p

* output leg of the core
.param ileg = 4.4u
Ileg 0 vtop dc {ileg}

* R3+R4 of the core, 129 separate units
.subckt units1 a b
Xu a b 0 rppd w=2e-6 l=13e-6 b=0
.ends
.subckt units2 a b
X1 a n units1
X2 n b units1
.ends
.subckt units4 a b
X1 a n units2
X2 n b units2
.ends
.subckt units8 a b
X1 a n units4
X2 n b units4
.ends
.subckt units16 a b
X1 a n units8
X2 n b units8
.ends
.subckt units32 a b
X1 a n units16
X2 n b units16
.ends
.subckt units64 a b
X1 a n units32
X2 n b units32
.ends
.subckt units128 a b
X1 a n units64
X2 n b units64
.ends
Xr34 r3top r34_last units128
Xr34_last r34_last 0 units1

* code lines at VDDA level through 10 kohm
* lev0 = 0 holds both level-0 lines low for the leakage run.
.param b3 = 1 b2 = 0 b1 = 0 b0 = 0 lev0 = 1
Vt3 t3_src 0 dc {vdd*b3}
Rt3 t3_src t3 10k
Vt3b t3b_src 0 dc {vdd*(1 - b3)}
Rt3b t3b_src t3_b 10k
Vt2 t2_src 0 dc {vdd*b2}
Rt2 t2_src t2 10k
Vt2b t2b_src 0 dc {vdd*(1 - b2)}
Rt2b t2b_src t2_b 10k
Vt1 t1_src 0 dc {vdd*b1}
Rt1 t1_src t1 10k
Vt1b t1b_src 0 dc {vdd*(1 - b1)}
Rt1b t1b_src t1_b 10k
Vt0 t0_src 0 dc {vdd*b0*lev0}
Rt0 t0_src t0 10k
Vt0b t0b_src 0 dc {vdd*(1 - b0)*lev0}
Rt0b t0b_src t0_b 10k

* pull-down off while running
Ven en_b_src 0 dc 0
Ren en_b_src en_b 10k

* test current into VREF, AC only
Itest 0 vref dc 0 ac 1

* VREF hold for the leakage run, open until then
.param vhold = 0 rhold = 1e15
Vhold vhold_src 0 dc {vhold}
Rhold vhold_src vref {rhold}

* Resolve leakage below the default 1 pA current tolerance
.option abstol=1e-15

.control
set num_threads=1
echo "trim_tree: VREF and tree resistance at each code"

* Keep every result in the constants plot, which later analyses leave readable
setplot const
let vref_code = vector(16)
let tree_ohm = vector(16)
let run_ok = 1
let vtop_top = 0
let tree_top = 0
let held_error = 1
let leak_a = 0

* Step through the codes
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit3 = floor($code/8)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit0 = $code - 2*floor($code/2)
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  reset
  op
  let vref_code[$code] = v(vref)
  if v(vref) < 0.5 | v(vref) > v(vtop) + 1e-3
    echo "trim_tree: code $code gave no VREF through the tree"
    let run_ok = 0
  end

* The string above the tap carries no AC, so vtop follows the tap and VREF less vtop is the tree alone
  ac lin 1 1 1
  let tree_ohm[$code] = real(v(vref) - v(vtop))
  let vnow = vref_code[$code]
  let rnow = tree_ohm[$code]/1000
  echo "trim_tree: code $code, VREF $&vnow V, tree $&rnow kohm"
end

* Raise tap 15 to 1.25 V, the macro's highest tap at slow, and measure code 15 there
* The bench's 4.4 uA is less than the macro's I0 plus Isq, so its taps sit below the macro's.
let ileg_top = 4.4e-6*1.25/vref_code[15]
alterparam ileg = $&ileg_top
reset
op
let vtop_top = v(vtop)
ac lin 1 1 1
let tree_top = real(v(vref) - v(vtop))/1000
echo "trim_tree: code 15 with vtop at $&vtop_top V, tree $&tree_top kohm"

* Hold VREF at the code-8 level with code 8's upper path on and both level-0 devices off
* Nothing then feeds the path from the string, so the hold source carries every junction and channel leakage onto VREF.
echo "trim_tree: leakage onto VREF held at the code-8 level"
let vhold_v = vref_code[8]
alterparam b3 = 1
alterparam b2 = 0
alterparam b1 = 0
alterparam b0 = 0
alterparam lev0 = 0
alterparam ileg = 4.4u
alterparam rhold = 1k
alterparam vhold = $&vhold_v
reset
op
let held_error = v(vref) - v(vhold_src)
let leak_a = i(vhold)

* Judge the steps against 0.6 units over 133.8 at code 8
let vref8 = vref_code[8]
let design = 0.6/133.8
let step_min = 1
let step_max = -1
let error_worst = 0
let vprev = vref_code[0]
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let share = (vref_code[$code] - vprev)/vref8
  if share < step_min
    let step_min = share
  end
  if share > step_max
    let step_max = share
  end
  let step_error = (share/design - 1)*100
  if abs(step_error) > abs(error_worst)
    let error_worst = step_error
  end
  let vprev = vref_code[$code]
end
let tree_worst = vecmax(tree_ohm)/1000
let tree_least = vecmin(tree_ohm)/1000

* Check every measure before printing
if abs(vtop_top - 1.25) > 0.02
  echo "trim_tree: vtop reached $&vtop_top V, not 1.25 V"
  let run_ok = 0
end
if abs(held_error) > 1e-3
  echo "trim_tree: VREF was not held for the leakage run"
  let run_ok = 0
end
if tree_least <= 0 | tree_worst > 1e3 | tree_top <= 0 | tree_top > 1e3
  echo "trim_tree: tree resistance out of range"
  let run_ok = 0
end
if run_ok = 0
  echo "trim_tree: FAILED, no figures printed"
  quit 1
end

* Print the figures
let monotonic = 0
if step_min > 0
  let monotonic = 1
end
let step_min_pct = step_min*100
let step_max_pct = step_max*100
let step_design_error_pct = error_worst
let tree_kohm = tree_worst
let tree_top_kohm = tree_top
let vref_code8_v = vref8
let leak_na = abs(leak_a)*1e9
echo "step_min_pct = $&step_min_pct"
echo "step_max_pct = $&step_max_pct"
echo "step_design_error_pct = $&step_design_error_pct"
echo "monotonic = $&monotonic"
echo "tree_kohm = $&tree_kohm"
echo "tree_top_kohm = $&tree_top_kohm"
echo "vref_code8_v = $&vref_code8_v"
echo "leak_na = $&leak_na"
echo "trim_tree: done"
.endc

.end
