"""gcr_bias schematic"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))
from schematic import Sheet, symbol  # noqa: E402

PORTS = [("io", "VDDA"), ("io", "VSS"), ("in", "en"), ("in", "en_b"), ("io", "bn"), ("out", "bp"), ("out", "casp"), ("out", "casn")]
s = Sheet("Beta-multiplier bias", "xschem/gcr_bias.py")
s.ports(PORTS)

s.device("pmos", 200, 0, "M3", ("pa", "bp", "VDDA", "VDDA"), "W/L 2/10: 1.1 uA mirror", w="2u", l="10u")
s.device("pmos", 200, 120, "M5", ("bn", "casp", "pa", "VDDA"), "W/L 4/2: cascode", w="4u", l="2u")
s.device("nmos", 200, 260, "M1", ("bn", "bn", "sa", "VSS"), "W/L 8/2: weak inversion at 1.1 uA", w="8u", l="2u")
s.device("nmos", 200, 380, "M7", ("sa", "en", "VSS", "VSS"), "W/L 2/1: series switch", w="2u", l="1u")
s.device("pmos", 450, 0, "M4", ("pb", "bp", "VDDA", "VDDA"), "W/L 2/10: 1.1 uA diode", w="2u", l="10u")
s.device("pmos", 450, 120, "M6", ("bp", "casp", "pb", "VDDA"), "W/L 4/2: cascode", w="4u", l="2u")
s.device("nmos", 450, 260, "M8", ("bp", "en", "m2d", "VSS"), "W/L 2/1: series switch, keeps VDDA off M2", w="2u", l="1u")
s.device("nmos", 450, 380, "M2", ("m2d", "bn", "s2", "VSS"), "W/L 32/2 ng 4: K = 4", w="32u", l="2u", ng=4)
s.device("rppd", 450, 500, "R1", ("s2", "VSS"), "49 kohm: sets 1.1 uA", w="1e-6", l="190e-6")
s.device("pmos", 750, 0, "M9", ("rc", "rc", "VDDA", "VDDA"), "W/L 20/2: weak inversion, sets leg VSD", w="20u", l="2u")
s.device("pmos", 750, 120, "M10", ("casp", "casp", "rc", "VDDA"), "W/L 3.5/2: core cascode density", w="3.5u", l="2u")
s.device("nmos", 750, 260, "M11", ("casp", "en", "cs", "VSS"), "W/L 2/1: series switch", w="2u", l="1u")
s.device("nmos", 750, 380, "M12", ("cs", "bn", "VSS", "VSS"), "W/L 8/2: copy of M1", w="8u", l="2u")
s.device("pmos", 1050, 0, "M13", ("pn", "bp", "VDDA", "VDDA"), "W/L 2/10: copy of M4", w="2u", l="10u")
s.device("pmos", 1050, 120, "M14", ("casn", "en_b", "pn", "VDDA"), "W/L 2/1: series switch", w="2u", l="1u")
s.device("nmos", 1050, 260, "M15", ("casn", "casn", "x", "VSS"), "W/L 2/2: core cascode density", w="2u", l="2u")
s.device("nmos", 1050, 380, "M16", ("x", "x", "VSS", "VSS"), "W/L 2/4: collector level near 0.8 V", w="2u", l="4u")
s.device("pmos", 1350, 0, "M17", ("bp", "en", "VDDA", "VDDA"), "W/L 1/1: clamp", w="1u", l="1u")
s.device("pmos", 1350, 120, "M18", ("casp", "en", "VDDA", "VDDA"), "W/L 1/1: clamp", w="1u", l="1u")
s.device("nmos", 1350, 260, "M19", ("bn", "en_b", "VSS", "VSS"), "W/L 1/1: clamp", w="1u", l="1u")
s.device("nmos", 1350, 380, "M20", ("casn", "en_b", "VSS", "VSS"), "W/L 1/1: clamp", w="1u", l="1u")
s.device("cap", 1600, 0, "Cw1", ("bp", "VSS"), "route to gcr_opamp", value="10f")
s.device("cap", 1600, 120, "Cw2", ("casp", "VSS"), "route to the core cascodes", value="20f")
s.device("cap", 1600, 240, "Cw3", ("casn", "VSS"), "route to the npn copy", value="10f")
s.device("cap", 1600, 360, "Cw4", ("bn", "VSS"), "route from gcr_startup", value="5f")

s.write(HERE / "gcr_bias.sch")
symbol(HERE / "gcr_bias.sym", "gcr_bias", PORTS)
