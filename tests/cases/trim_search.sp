trim_search test ladder named as the macro's nodes
.param share = 0.0045 vref8 = 1.19 na = 0.66 skew = 0 shift = 0
vtrim_code place 0 0

* Taps at the design step around VREF at code 8
vtap0 xdut.xblocks.r3top 0 {vref8*(1 + (0 - 8)*share)}
vtap1 xdut.xblocks.xtrim.tap[1] 0 {vref8*(1 + (1 - 8)*share)}
vtap2 xdut.xblocks.xtrim.tap[2] 0 {vref8*(1 + (2 - 8)*share)}
vtap3 xdut.xblocks.xtrim.tap[3] 0 {vref8*(1 + (3 - 8)*share)}
vtap4 xdut.xblocks.xtrim.tap[4] 0 {vref8*(1 + (4 - 8)*share)}
vtap5 xdut.xblocks.xtrim.tap[5] 0 {vref8*(1 + (5 - 8)*share)}
vtap6 xdut.xblocks.xtrim.tap[6] 0 {vref8*(1 + (6 - 8)*share)}
vtap7 xdut.xblocks.xtrim.tap[7] 0 {vref8*(1 + (7 - 8)*share)}
vtap8 xdut.xblocks.xtrim.tap[8] 0 {vref8*(1 + (8 - 8)*share)}
vtap9 xdut.xblocks.xtrim.tap[9] 0 {vref8*(1 + (9 - 8)*share)}
vtap10 xdut.xblocks.xtrim.tap[10] 0 {vref8*(1 + (10 - 8)*share)}
vtap11 xdut.xblocks.xtrim.tap[11] 0 {vref8*(1 + (11 - 8)*share)}
vtap12 xdut.xblocks.xtrim.tap[12] 0 {vref8*(1 + (12 - 8)*share)}
vtap13 xdut.xblocks.xtrim.tap[13] 0 {vref8*(1 + (13 - 8)*share)}
vtap14 xdut.xblocks.xtrim.tap[14] 0 {vref8*(1 + (14 - 8)*share)}
vtap15 xdut.xblocks.vtop 0 {vref8*(1 + (15 - 8)*share)}
vna xdut.xblocks.na 0 {na}
vnb xdut.xblocks.nb 0 {na}

* VREF through the tree, moved by shift away from code 8
bvref vref 0 v = {vref8} * (1 + (v(place) - 8) * {share}) + {shift} * (abs(v(place) - 8) > 0.5)

* Drivers at the swept code, moved by skew away from code 8
bheld held 0 v = v(place) + {skew} * (abs(v(place) - 8) > 0.5)
btrim3 trim3 0 v = 1.2 * (floor(v(held)/8 + 1e-6) - 2*floor(v(held)/16 + 1e-6))
btrim2 trim2 0 v = 1.2 * (floor(v(held)/4 + 1e-6) - 2*floor(v(held)/8 + 1e-6))
btrim1 trim1 0 v = 1.2 * (floor(v(held)/2 + 1e-6) - 2*floor(v(held)/4 + 1e-6))
btrim0 trim0 0 v = 1.2 * (floor(v(held) + 1e-6) - 2*floor(v(held)/2 + 1e-6))
.control
set filetype=binary
dc vtrim_code 0 15 1
write trim_search_codes.raw
.endc
.end
