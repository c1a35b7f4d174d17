"""gcr_opamp schematic"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))
from schematic import Sheet, symbol  # noqa: E402

PORTS = [("io", "VDDA"), ("io", "VSS"), ("in", "en"), ("in", "en_b"), ("in", "inp"), ("in", "inn"), ("in", "bp"), ("out", "gate"), ("out", "stage1")]
s = Sheet("Two-stage op-amp", "xschem/gcr_opamp.py")
s.ports(PORTS)
s.note("Compensation returns to VSS so that gate follows VDDA above the loop bandwidth", 900, 560)

s.device("pmos", 300, 0, "M10", ("st", "en_b", "VDDA", "VDDA"), "W/L 2/1: tail series switch", w="2u", l="1u")
s.device("pmos", 300, 120, "M9", ("tail", "bp", "st", "VDDA"), "W/L 4/10: tail 2.3 uA, twice the bias branch", w="4u", l="10u")
s.device("pmos", 200, 260, "M1", ("c1", "inp", "tail", "tail"), "W/L 20/20: 0.23 mV VT sigma, the largest term of the VREF spread", w="20u", l="20u")
s.device("pmos", 420, 260, "M2", ("c2", "inn", "tail", "tail"), "W/L 20/20: 0.23 mV VT sigma, the largest term of the VREF spread", w="20u", l="20u")
s.device("pmos", 200, 380, "M3", ("d1", "vc", "c1", "tail"), "W/L 10/2: cascode for gain", w="10u", l="2u")
s.device("pmos", 420, 380, "M4", ("stage1", "vc", "c2", "tail"), "W/L 10/2: cascode for gain", w="10u", l="2u")
s.device("pmos", 640, 260, "M11", ("vc", "vc", "tail", "tail"), "W/L 1/30: sets cascode gate below tail", w="1u", l="30u")
s.device("nmos", 640, 400, "M12", ("vc", "sink", "VSS", "VSS"), "W/L 1/20: 0.28 uA for the cascode gate", w="1u", l="20u")
s.device("pmos", 640, 0, "M17", ("sink", "bp", "VDDA", "VDDA"), "W/L 1/10: 0.57 uA, fast on wake", w="1u", l="10u")
s.device("nmos", 640, 540, "M18", ("sink", "sink", "VSS", "VSS"), "W/L 1/10: small gate for a fast wake", w="1u", l="10u")
s.device("nmos", 200, 520, "M5", ("d1", "d1", "VSS", "VSS"), "W/L 16/50: gain, 0.39 mV VT sigma", w="16u", l="50u")
s.device("nmos", 420, 520, "M6", ("stage1", "d1", "VSS", "VSS"), "W/L 16/50: gain, 0.39 mV VT sigma", w="16u", l="50u")
s.device("nmos", 900, 260, "M8", ("gate", "en", "so", "VSS"), "W/L 4/1: second-stage series switch", w="4u", l="1u")
s.device("nmos", 900, 400, "M7", ("so", "stage1", "VSS", "VSS"), "W/L 24/4 ng 2: sinks the 5.2 uA master current", w="24u", l="4u", ng=2)
s.device("rppd", 1150, 300, "R1", ("stage1", "oz"), "78 kohm: zero near 250 kHz for phase margin", w="1e-6", l="300e-6")
s.device("cmim", 1150, 420, "C1", ("oz", "VSS"), "8 pF to VSS: dominant pole, leg gates follow VDDA", w="74e-6", l="74e-6")
s.device("pmos", 1400, 0, "M13", ("gate", "en", "VDDA", "VDDA"), "W/L 1/1: gate to VDDA in power-down", w="1u", l="1u")
s.device("nmos", 1400, 150, "M14", ("stage1", "en_b", "VSS", "VSS"), "W/L 1/1: clamp", w="1u", l="1u")
s.device("nmos", 1400, 270, "M15", ("d1", "en_b", "VSS", "VSS"), "W/L 1/1: clamp", w="1u", l="1u")
s.device("nmos", 1400, 390, "M16", ("vc", "en_b", "VSS", "VSS"), "W/L 1/1: clamp", w="1u", l="1u")
s.device("cap", 1650, 100, "Cw1", ("gate", "VSS"), "route to the leg gates", value="20f")
s.device("cap", 1650, 250, "Cw2", ("bp", "VSS"), "route from gcr_bias", value="10f")

s.write(HERE / "gcr_opamp.sch")
symbol(HERE / "gcr_opamp.sym", "gcr_opamp", PORTS)
