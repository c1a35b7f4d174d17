npn13G2 unit VBE over temperature

* One unit at the Q1 unit current of 0.25 uA
ibias 0 b 0.25u
xq b b 0 0 npn13G2 Nx=1

.control
set num_threads=1
dc temp -20 85 5
let vbe = v(b)
meas dc vbe_m20c_v find vbe at=-20
meas dc vbe_27c_v find vbe at=27
meas dc vbe_85c_v find vbe at=85
let slope = (vbe_85c_v - vbe_m20c_v)/105*1000
echo "vbe_slope_mv_per_k = $&slope"
.endc

.end
