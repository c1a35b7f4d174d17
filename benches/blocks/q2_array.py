"""Kuijk array include writer"""

from pathlib import Path

# Type out one instance per unit, one mismatch draw each
lines = ["* Q2 array of 128 npn13G2 units on node b", "* Written by benches/blocks/q2_array.py"]
lines += [f"xq2_{index} b b 0 0 npn13G2 Nx=1" for index in range(128)]
Path(__file__).with_name("q2_array.inc").write_text("\n".join(lines) + "\n")
print(f"q2_array: wrote {len(lines) - 2} units")
