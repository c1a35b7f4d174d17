Design failures
===============

Each note gives the failure as it was seen, its cause and the fix that is now in the design.

First-order balance left a rising VREF
--------------------------------------

The first sizing of R1 against R2 (ratio 8.54) made the core's leg current I0 flat over temperature, as the plan suggested. VREF still rose by 212 uV/K in a temperature sweep of the core with an ideal loop in the testbench, 180 ppm/C over the range. VREF is I0 times R3+R4, and rppd has a first-order coefficient near 170 ppm/K, so a flat I0 gives a VREF that follows the resistor. The ratio is now set for a flat VREF instead, which leaves I0 falling by about 170 ppm/K. R1 is 56 units against 8 units of R2 (ratio 7.0), with the squarer's linear term taken into account.

Loop sign with a current-sinking op-amp output
-----------------------------------------------

The op-amp's second stage sinks the leg master's current, so raising its output current lowers the leg gates and raises every leg current. With the input that raises that current tied to node B, as in a core whose op-amp drives the PMOS gates directly, the loop had positive feedback. A run of the core and start-up with a behavioural first stage in the testbench ran to VREF = 3.48 V. The input that raises the sink current is now tied to node A (na), which is the negative-feedback sign for this core, because node B moves more than node A for the same change of leg current.

Start-up kick on the leg gates latched a wrong state
-----------------------------------------------------

The first start-up pulled the leg gates down with an NMOS driven by a kick node that stayed high while the op-amp's first-stage output was low. When the legs overshot, the op-amp lowered its first stage to cut the current, which kept the kick on, and the macro settled at VREF = 3.0 V with the kick carrying the legs. A weaker kick of 0.6 uA on the leg gates left the core in its dead zone instead, with node A at 0.23 V, both diodes off and nodes A and B equal, where only the op-amp's offset decides. The kick now injects about 1 uA directly into node A. This lifts node A above node B by some 0.2 V whatever the offset, so the op-amp always turns the legs on, and the kick stops as soon as a replica of the second stage sees the op-amp drive. Runs with a first-stage offset of +3 mV and -3 mV both started.

Transient stall at an ideal enable edge
---------------------------------------

A testbench that switched en and en_b with 1 ns ideal edges stopped with 'timestep too small' at node na, where the npn13G2 devices leave zero current. With 20 ns edges, which is what the level shifter gives, the same run went through. The PD pin itself still receives a 1 ns edge in every bench, and the enables reach the blocks through gcr_pdshift.
