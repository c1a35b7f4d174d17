* trim_step test stand-in for the macro

.subckt gavcurveref vdda vddd vss pd trim3 trim2 trim1 trim0 vref
* Read the code from the pins, whose levels are whole shares of VDDD once settled
bcode code vss v = (8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0)) / v(vddd)

* Hold VREF at the code's level while PD is low, at VSS while it is high
blevel level vss v = (1 - v(pd)/v(vddd)) * 1.19 * (1 + (v(code) - 8) * 0.00448)
rout level vref 250k

* Name the nodes that the operating point starts from
xblocks vss gavcurveref_blocks
rgate gate vss 1meg
.ends

.subckt gavcurveref_blocks vss
rna na vss 1meg
rnb nb vss 1meg
rvtop vtop vss 1meg
rr3top r3top vss 1meg
.ends
