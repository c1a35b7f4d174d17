Kuijk array delta VBE, one mismatch sample

* Q1 as 8 units and Q2 as 64 units, each at its share of IPTAT
iq1 0 a 2u
iq2 0 b 2u
xq1a a a 0 0 npn13G2 Nx=1
xq1b a a 0 0 npn13G2 Nx=1
xq1c a a 0 0 npn13G2 Nx=1
xq1d a a 0 0 npn13G2 Nx=1
xq1e a a 0 0 npn13G2 Nx=1
xq1f a a 0 0 npn13G2 Nx=1
xq1g a a 0 0 npn13G2 Nx=1
xq1h a a 0 0 npn13G2 Nx=1
.include $ROOT/benches/blocks/q2_array.inc

.control
set num_threads=1
op
let dvbe = (v(a) - v(b))*1000
echo "delta_vbe_mv = $&dvbe"
.endc

.end
