"""Draw the trim register's routed GDS (make flow) as doc/akb_trim_layout.png; run with $PYTHON_EXE."""

import sys

from plot_layout import draw

GDS = "build/logic/flow/results/sky130hd/akb_trim/base/6_final.gds"
PNG = "doc/akb_trim_layout.png"

# diffusion, poly, li and metal1 to metal4
SHOWN = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20)}


def main(gds=GDS, png=PNG):
    draw(gds, png, SHOWN, 800, "doc/plot_trim_layout.py (make flow)")


if __name__ == "__main__":
    main(*sys.argv[1:])
