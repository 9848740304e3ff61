# ---------------------------------------------------------------------------
# pwell_figures.py  Junction figures of the dn detector's p-well
# ---------------------------------------------------------------------------
"""Print the drawn p-well's area and perimeter and the fixture's junction size.

Usage: python3 layout/pwell_figures.py [build/gds/havel_dn_latch.gds]
A generator of figures: the xpw_d0..xpw_d2 sizes in benches/fixture.inc
come from its output. The p-well is the deep n-well less the n-well. Its
zero-bias junction is taken at tt from the kit's pw2dn model, less the
p-well to deep n-well capacitance that Magic's extraction already carries,
and the rest is sized as the drain of an off pfet_01v8 of w = 0.42 um.
"""

import os
import pathlib
import re
import sys

import gdstk

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
PW2DN = KIT / "libs.tech/ngspice/parasitics/sky130_fd_pr__model__parasitic__diode_pw2dn.model.spice"
PW2DN_TT = KIT / "libs.tech/ngspice/corners/tt/nonfet.spice"
PFET_TT = KIT / "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__pfet_01v8__tt.pm3.spice"
MAGIC_TECH = KIT / "libs.tech/magic/sky130A.tech"

PFET_W = 0.42


def number(text, pattern):
    match = re.search(pattern, text)
    if not match:
        sys.exit(f"pwell_figures.py: no match for {pattern}")
    return float(match.group(1))


def main(argv):
    gds = argv[1] if len(argv) > 1 else "build/gds/havel_dn_latch.gds"
    cell = gdstk.read_gds(gds).top_level()[0]
    deep = cell.get_polygons(layer=64, datatype=18)
    well = cell.get_polygons(layer=64, datatype=20)
    pwell = gdstk.boolean(deep, well, "not")
    if len(pwell) != 1:
        sys.exit(f"pwell_figures.py: {len(pwell)} p-wells in {gds}, one expected")
    area, perimeter = pwell[0].area(), pwell[0].perimeter()

    # kit figures, F/m2 and F/m turned into fF/um2 and fF/um
    model, corner = PW2DN.read_text(), PW2DN_TT.read_text()
    cj = number(model, r"\+ cj = '([0-9.e+-]+)\*") * number(corner, r"pw2dn__ajunction_mult = ([0-9.e+-]+)") * 1e3
    cjsw = number(model, r"\+ cjsw = '([0-9.e+-]+)\*") * number(corner, r"pw2dn__pjunction_mult = ([0-9.e+-]+)") * 1e9
    pfet = PFET_TT.read_text()
    cjs = number(pfet, r"\+ cjs = ([0-9.e+-]+)") * 1e3
    cjsws = number(pfet, r"\+ cjsws = ([0-9.e+-]+)") * 1e9
    cjswgs = number(pfet, r"\+ cjswgs = ([0-9.e+-]+)") * 1e9
    magic = number(MAGIC_TECH.read_text(), r"defaultoverlap\s+pwell well dnwell dwell\s+([0-9.]+)") * 1e-3

    # the junction, the part Magic extracts, and the pfet drain for the rest
    bottom, side = cj * area, cjsw * perimeter
    extracted = magic * area
    ad = (bottom - extracted) / cjs
    pd = (side - cjswgs * PFET_W) / cjsws + PFET_W

    print(f"pwell_area_um2       = {area:.4f}")
    print(f"pwell_perimeter_um   = {perimeter:.3f}")
    print(f"pw2dn_cj_ff_um2      = {cj:.4f}")
    print(f"pw2dn_cjsw_ff_um     = {cjsw:.4f}")
    print(f"junction_ff          = {bottom + side:.3f}")
    print(f"magic_pwell_ff       = {extracted:.3f}")
    print(f"fixture_ff           = {bottom + side - extracted:.3f}")
    print(f"pfet_cjs_ff_um2      = {cjs:.4f}")
    print(f"pfet_cjsws_ff_um     = {cjsws:.4f}")
    print(f"pfet_cjswgs_ff_um    = {cjswgs:.4f}")
    print(f"pfet_ad_um2          = {ad:.2f}")
    print(f"pfet_pd_um           = {pd:.1f}")


if __name__ == "__main__":
    main(sys.argv)
