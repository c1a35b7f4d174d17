trim_search test ladder named as the macro's nodes
.param share = 0.0045 vref8 = 1.19 na = 0.66 held = 6 shift = 0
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
* VREF through the tree and the drivers' levels
vvref vref 0 {vref8}
.control
set filetype=binary
op
write trim_search_code8.raw
.endc
.end
