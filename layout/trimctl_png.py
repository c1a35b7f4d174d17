# Write the routed picture doc/img/gcr_trimctl_routed.png

import os
import sys

from layout_png import render

GDS = "build/flow/results/ihp-sg13g2/gcr_trimctl/base/6_final.gds"
PNG = "doc/img/gcr_trimctl_routed.png"

# Name the run that the committed picture comes from
RUN = "make flow at commit 7f1e347, the stock OpenROAD flow with the slow and fast corners, its 6_final.gds"

if not os.path.isfile(GDS):
    sys.exit(f"trimctl_png: {GDS} is missing, so run make flow first")
print(f"trimctl_png: drawing {PNG} from {RUN}")
render(GDS, PNG, side=800)
