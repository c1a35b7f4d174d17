"""Q2 array include writer"""

from pathlib import Path

# Type out 64 unit instances, one mismatch draw each
lines = ["* Q2 array of 64 npn13G2 units on node b", "* Written by benches/blocks/q2_array.py"]
lines += [f"xq2_{index} b b 0 0 npn13G2 Nx=1" for index in range(64)]
Path(__file__).with_name("q2_array.inc").write_text("\n".join(lines) + "\n")
