"""Core resistor string include writer"""

from pathlib import Path

# Unit counts of gcr_core, in series and in parallel groups
STRINGS = {
    "r1a": (115, [2, 4]),
    "r1b": (115, [2, 4]),
    "r2": (16, []),
    "r3": (105, []),
    "r4": (24, []),
}
UNIT = "rppd w=2e-6 l=13e-6 b=0"

lines = ["* gcr_core resistor strings, each from node NAME_top to ground", "* Written by benches/blocks/core_strings.py"]
for name, (series, groups) in STRINGS.items():
    # Chain the series units, then each parallel group
    nodes = [f"{name}_top"] + [f"{name}_{index}" for index in range(1, series + len(groups))] + ["0"]
    for index in range(series):
        lines.append(f"x{name}_{index} {nodes[index]} {nodes[index + 1]} 0 {UNIT}")
    for offset, count in enumerate(groups):
        upper, lower = nodes[series + offset], nodes[series + offset + 1]
        lines += [f"x{name}_p{count}_{index} {upper} {lower} 0 {UNIT}" for index in range(count)]

Path(__file__).with_name("core_strings.inc").write_text("\n".join(lines) + "\n")
print(f"core_strings: wrote {len(lines) - 2} units in {len(STRINGS)} strings")
