"""gcr_pdshift schematic"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))
from schematic import Sheet, symbol  # noqa: E402

PORTS = [("io", "VDDA"), ("io", "VDDD"), ("io", "VSS"), ("in", "PD"), ("out", "en"), ("out", "en_b")]
s = Sheet("PD level shifter", "xschem/gcr_pdshift.py")
s.ports(PORTS)
n = lambda *a, **k: s.device("nmos", *a, **k)
p = lambda *a, **k: s.device("pmos", *a, **k)

# VDDD input inverter
p(0, -200, "M1", ("pd_inv", "PD", "VDDD", "VDDD"), "W/L 1/0.5: drives the Na gate only", w="1u", l="0.5u")
n(0, 200, "M2", ("pd_inv", "PD", "VSS", "VSS"), "W/L 1/0.5: drives the Na gate only", w="1u", l="0.5u")
# latch
p(400, -200, "M3", ("off_node", "on_node", "VDDA", "VDDA"), "W/L 0.45/10: weak, 2x under M5 at ss and sf", w="0.45u", l="10u")
p(800, -200, "M4", ("on_node", "off_node", "VDDA", "VDDA"), "W/L 0.45/10: weak, 2x under M6 at ss and sf", w="0.45u", l="10u")
n(400, 200, "M5", ("off_node", "pd_inv", "VSS", "VSS"), "W/L 8/0.5: sets running from 1.08 V", w="8u", l="0.5u")
n(800, 200, "M6", ("on_node", "PD", "VSS", "VSS"), "W/L 8/0.5: sets power-down from 1.08 V", w="8u", l="0.5u")
n(1200, 200, "M7", ("on_node", "off_node", "VSS", "VSS"), "W/L 1/1: holds power-down once off_node is high", w="1u", l="1u")
# VDDD presence sense
WEAK = "W/L 0.45/100: one of four, 0.1 uA in series"
p(1200, -1000, "M8", ("sense1", "VSS", "VDDA", "VDDA"), WEAK, w="0.45u", l="100u")
p(1200, -800, "M9", ("sense2", "VSS", "sense1", "VDDA"), WEAK, w="0.45u", l="100u")
p(1200, -600, "M18", ("sense3", "VSS", "sense2", "VDDA"), WEAK, w="0.45u", l="100u")
p(1200, -400, "M19", ("off_node", "VSS", "sense3", "VDDA"), WEAK, w="0.45u", l="100u")
# output buffers
p(1600, -200, "M10", ("en_pre", "on_node", "VDDA", "VDDA"), "W/L 1/0.5: small load on the latch", w="1u", l="0.5u")
n(1600, 200, "M11", ("en_pre", "on_node", "VSS", "VSS"), "W/L 0.5/0.5: small load on the latch", w="0.5u", l="0.5u")
p(2000, -200, "M12", ("en", "en_pre", "VDDA", "VDDA"), "W/L 4/0.5: 0.3 pF in under 20 ns", w="4u", l="0.5u")
n(2000, 200, "M13", ("en", "en_pre", "VSS", "VSS"), "W/L 2/0.5: 0.3 pF in under 20 ns", w="2u", l="0.5u")
p(2400, -200, "M14", ("en_b_pre", "off_node", "VDDA", "VDDA"), "W/L 1/0.5: small load on the latch", w="1u", l="0.5u")
n(2400, 200, "M15", ("en_b_pre", "off_node", "VSS", "VSS"), "W/L 0.5/0.5: small load on the latch", w="0.5u", l="0.5u")
p(2800, -200, "M16", ("en_b", "en_b_pre", "VDDA", "VDDA"), "W/L 4/0.5: 0.3 pF in under 20 ns", w="4u", l="0.5u")
n(2800, 200, "M17", ("en_b", "en_b_pre", "VSS", "VSS"), "W/L 2/0.5: 0.3 pF in under 20 ns", w="2u", l="0.5u")
# wire loads
s.device("cap", 2000, 600, "Cw1", ("en", "VSS"), "enable route", value="20f")
s.device("cap", 2400, 600, "Cw2", ("en_b", "VSS"), "enable route", value="20f")
s.device("cap", 2800, 600, "Cw3", ("PD", "VSS"), "PD route from the pin", value="5f")
s.write(HERE / "gcr_pdshift.sch")
symbol(HERE / "gcr_pdshift.sym", "gcr_pdshift", PORTS)
