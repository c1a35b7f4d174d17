"""gcr_squarer schematic"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))
from schematic import Sheet, symbol  # noqa: E402

PORTS = [("io", "VDDA"), ("io", "VSS"), ("in", "en"), ("in", "en_b"), ("io", "ia"), ("io", "ia2"), ("io", "iptat"), ("out", "isq")]
s = Sheet("IPTAT squarer", "xschem/gcr_squarer.py")
s.ports(PORTS)
LOOP = "W/L 15/7: IC near 5 at Ia, 105 um2 for matching"
n = lambda *a, **k: s.device("nmos", *a, **k)
p = lambda *a, **k: s.device("pmos", *a, **k)

# translinear loop
n(0, 0, "M27", ("ia", "ia", "stack_mid", "VSS"), "W/L 28/7: 1.9 M29, offsets its body effect", w="28u", l="7u")
n(0, 200, "M29", ("stack_mid", "stack_mid", "VSS", "VSS"), LOOP, w="15u", l="7u")
n(400, 0, "M30", ("drain30", "ia", "x", "VSS"), LOOP, w="15u", l="7u")
n(400, 200, "M28", ("x", "x", "VSS", "VSS"), "W/L 25/7: n squared of M30, offsets body effect", w="25u", l="7u")
n(800, 200, "M40", ("copy_drain", "x", "VSS", "VSS"), "W/L 25/7: copy of M28", w="25u", l="7u")
# cascodes that keep the sum node's VDDA swing off the loop
n(400, -200, "M42", ("ia2", "casc", "drain30", "VSS"), "W/L 20/2: wide, low VGS for M30 headroom", w="20u", l="2u")
n(800, 0, "M41", ("copy_top", "ia", "copy_drain", "VSS"), "W/L 20/2: drain of M40 near x, as M28", w="20u", l="2u")
n(800, -200, "M45", ("ia2", "casc", "copy_top", "VSS"), "W/L 20/2: splits VDS, drain leakage at 85 C", w="20u", l="2u")
n(1200, 0, "M43", ("casc", "casc", "casc_mid", "VSS"), "W/L 1/20: high overdrive lifts casc above ia", w="1u", l="20u")
n(1200, 200, "M44", ("casc_mid", "casc_mid", "VSS", "VSS"), "W/L 1/20: second diode of the casc stack", w="1u", l="20u")
# IPTAT input and copies
p(0, -600, "M50", ("iptat", "iptat", "VDDA", "VDDA"), "W/L 8/14: port near VDDA - 1.1 V, 112 um2", w="8u", l="14u")
p(400, -600, "M51", ("x", "iptat", "VDDA", "VDDA"), "W/L 8/14: IPTAT into x, matches M50", w="8u", l="14u")
p(1200, -600, "M52", ("casc", "iptat", "VDDA", "VDDA"), "W/L 0.8/14: IPTAT/10 for the casc stack", w="0.8u", l="14u")
# sum diode and output mirror, A = 1
p(800, -600, "M53", ("ia2", "ia2", "VDDA", "VDDA"), "W/L 10/10: low VSG leaves room for M42", w="10u", l="10u")
p(1600, -600, "M54", ("out_top", "ia2", "VDDA", "VDDA"), "W/L 10/10: A = 1, long L for supply rejection", w="10u", l="10u")
p(1600, -400, "M55", ("isq", "iptat", "out_top", "VDDA"), "W/L 20/2: cascode, keeps M54 under 3.3 V", w="20u", l="2u")
# power-down switches
SW = "W/L 1/1: switch, leakage only"
p(2000, -600, "M60", ("iptat", "en", "VDDA", "VDDA"), SW, w="1u", l="1u")
p(2400, -600, "M61", ("ia2", "en", "VDDA", "VDDA"), SW, w="1u", l="1u")
n(2000, 200, "M62", ("ia", "en_b", "VSS", "VSS"), SW, w="1u", l="1u")
n(2400, 200, "M63", ("stack_mid", "en_b", "VSS", "VSS"), SW, w="1u", l="1u")
n(2800, 200, "M64", ("x", "en_b", "VSS", "VSS"), SW, w="1u", l="1u")
n(3200, 200, "M65", ("casc", "en_b", "VSS", "VSS"), SW, w="1u", l="1u")
n(3600, 200, "M66", ("casc_mid", "en_b", "VSS", "VSS"), SW, w="1u", l="1u")
# wire loads
s.device("cap", 2000, 600, "Cw1", ("isq", "VSS"), "route to the R3/R4 tap", value="20f")
s.device("cap", 2400, 600, "Cw2", ("iptat", "VSS"), "route from the npn copy", value="10f")
s.device("cap", 2800, 600, "Cw3", ("ia", "VSS"), "route from the Ia leg", value="10f")
s.device("cap", 3200, 600, "Cw4", ("ia2", "VSS"), "route from the 2Ia leg", value="10f")
s.write(HERE / "gcr_squarer.sch")
symbol(HERE / "gcr_squarer.sym", "gcr_squarer", PORTS)
