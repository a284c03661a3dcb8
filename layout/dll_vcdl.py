# ==============================================================================
# dll_vcdl.py            Drawn delay line, from the kit's PCells
# ==============================================================================

import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Layers (GDS number, datatype)
# ------------------------------------------------------------------------------
LAYERS = {
    "poly":     (5, 0),
    "cont":     (6, 0),
    "metal1":   (8, 0),
    "metal1_t": (8, 25),
    "metal2":   (10, 0),
    "metal2_t": (10, 25),
    "via1":     (19, 0),
    "via2":     (29, 0),
    "metal3":   (30, 0),
    "nwell":    (31, 0),
    "via3":     (49, 0),
    "metal4":   (50, 0),
    "via4":     (66, 0),
    "metal5":   (67, 0),
    "topvia1":  (125, 0),
    "topmetal1": (126, 0),
}

# ------------------------------------------------------------------------------
# Stage floor plan (um)
# ------------------------------------------------------------------------------
# The stage is a column between a vss rail at the bottom and a vdd rail at the
# top. in enters at the left edge and out leaves at the right edge on the same
# Metal2 track, and every other net runs across the cell on its own track, so
# eight stages abut into the line with no wiring between them.
PITCH       = 5.2       # stage width, the line's pitch
STAGES      = 8
HEIGHT      = 11.4

VSS_RAIL    = (0.0, 0.5)
VDD_RAIL    = (10.4, 11.0)
NWELL_Y     = 5.95

STARVE_X    = 0.53      # left edge of both starver actives
N_STARVE_Y  = 1.0
P_STARVE_Y  = 8.65
SWITCH_X    = 1.17      # left edge of the inverter pair
N_ROW_Y     = 3.8       # bottom of the n-switch and band-switch actives
P_SWITCH_Y  = 6.3
BAND0_X     = 2.5
BAND1_X     = 3.7

# Metal2 tracks, centre lines
NBIAS_Y     = 1.985
BAND0_Y     = 2.9
BAND1_Y     = 3.31
IO_Y        = 5.8
PBIAS_Y     = 8.3

# Metal1 straps of the starver drains
SN_STRAP    = (2.33, 2.53)
SP_STRAP    = (7.75, 7.95)

# Band capacitors: MIM units on Metal5 (vss) with TopMetal1 top plates. Each
# top plate drops to its switch through a Metal5 island cut out of the bottom
# plate.
CAP_TAP_Y   = 4.7
CAP0_MIM    = [(0.65, 1.275)]
CAP1_MIM    = [(0.65, 6.8), (2.7, 6.8)]
CAP0_ISLAND = (3.3, 2.0)
CAP1_ISLAND = (3.4, 5.6)
MIM_SIDE    = 1.45
PLATE_SPINE = (0.05, 0.67)

# pitch of the finger stripes in the kit's multi-finger devices at l = 0.26 um
FINGER_PITCH = 0.64


class Drawing:
    """Boxes, vias and PCells into one cell, in um."""

    def __init__(self, layout, cell, library):
        self.layout = layout
        self.cell = cell
        self.library = library
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(pya.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def pcell(self, name, x, y, **params):
        variant = self.layout.create_cell(name, self.library, params)
        if variant is None:
            raise RuntimeError(f"the kit has no PCell {name}")
        self.cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(x, y)))
        return variant

    def label(self, name, layer, x, y):
        self.cell.shapes(self.index[layer + "_t"]).insert(pya.DText(name, pya.DTrans(x, y)))

    # contacts and vias
    def poly_contact(self, x, y):
        self.square("poly", x, y, 0.30)
        self.square("cont", x, y, 0.16)
        self.square("metal1", x, y, 0.31)

    def via1(self, x, y, pad=True):
        """pad=False where a 0.2 um Metal2 track passes over the via and encloses it."""
        self.square("metal1", x, y, 0.31)
        self.square("via1", x, y, 0.19)
        if pad:
            self.square("metal2", x, y, 0.29)

    def stack(self, x, y, top):
        """Vias from Metal1 up to Metal(top), with pads of legal area on each level."""
        self.via1(x, y)
        for level in range(2, top):
            self.square(f"metal{level}", x, y, 0.40)
            self.square(f"via{level}", x, y, 0.19)
        self.square(f"metal{top}", x, y, 0.40 if top < 5 else 0.62)


# ------------------------------------------------------------------------------
# One stage with its band capacitors
# ------------------------------------------------------------------------------
def draw_stage(layout, library):
    cell = layout.create_cell("dll_vcdl_stage")
    d = Drawing(layout, cell, library)

    # supply rails and well
    d.box("metal1", 0, VSS_RAIL[0], PITCH, VSS_RAIL[1])
    d.box("metal1", 0, VDD_RAIL[0], PITCH, VDD_RAIL[1])
    d.pcell("ptap1", 0.3, VSS_RAIL[0] + 0.03, w="4.6u", l="0.5u")
    # ntap1 draws nBuLay 0.24 um around its active and NBL.a asks for 1 um of
    # it, so neither side of the tap may be under 0.52 um.
    d.pcell("ntap1", PITCH / 2 - 0.5, VDD_RAIL[0], w="1u", l="0.6u")
    d.box("nwell", 0, NWELL_Y, PITCH, HEIGHT)

    # starvers, six fingers each
    # Outer stripes are the sources on the rails; inner stripes are the drains.
    d.pcell("nmos", STARVE_X, N_STARVE_Y, w="3.75u", l="0.26u", ng=6)
    d.pcell("pmos", STARVE_X, P_STARVE_Y, w="7.5u", l="0.26u", ng=6)
    n_top = N_STARVE_Y + 0.625
    p_top = P_STARVE_Y + 1.25
    stripes = [STARVE_X + 0.07 + FINGER_PITCH * k for k in range(7)]
    for k, left in enumerate(stripes):
        if k % 2 == 0:
            d.box("metal1", left, VSS_RAIL[1] - 0.05, left + 0.16, N_STARVE_Y)
            d.box("metal1", left, p_top, left + 0.16, VDD_RAIL[0] + 0.05)
        else:
            d.box("metal1", left, n_top, left + 0.16, SN_STRAP[0])
            d.box("metal1", left, SP_STRAP[1], left + 0.16, P_STARVE_Y)
    d.box("metal1", stripes[1], SN_STRAP[0], stripes[5] + 0.16, SN_STRAP[1])
    d.box("metal1", SWITCH_X + 0.07, SP_STRAP[0], stripes[5] + 0.16, SP_STRAP[1])

    # starver gate straps and bias tracks
    gate_left = STARVE_X + 0.34
    gate_right = STARVE_X + 0.34 + 5 * FINGER_PITCH + 0.26
    d.box("poly", gate_left, n_top + 0.12, gate_right, n_top + 0.52)
    d.box("poly", gate_left, P_STARVE_Y - 0.53, gate_right, P_STARVE_Y - 0.12)
    gate_tap_x = (stripes[1] + stripes[3] + 0.16) / 2
    for y in (NBIAS_Y, PBIAS_Y):
        d.poly_contact(gate_tap_x, y)
        d.via1(gate_tap_x, y, pad=False)
        d.box("metal2", 0, y - 0.1, PITCH, y + 0.1)

    # inverter pair on one gate
    d.pcell("nmos", SWITCH_X, N_ROW_Y, w="1.5u", l="0.13u", ng=1)
    d.pcell("pmos", SWITCH_X, P_SWITCH_Y, w="1.2u", l="0.13u", ng=1)
    n_switch_top = N_ROW_Y + 1.5
    source = SWITCH_X + 0.07
    drain = SWITCH_X + 0.58
    d.box("metal1", source, SN_STRAP[1] - 0.05, source + 0.16, N_ROW_Y)
    d.box("metal1", source, P_SWITCH_Y + 1.2, source + 0.16, SP_STRAP[0] + 0.05)
    d.box("poly", SWITCH_X + 0.34, n_switch_top, SWITCH_X + 0.47, P_SWITCH_Y)
    in_x = SWITCH_X - 0.05
    d.box("poly", in_x - 0.15, IO_Y - 0.15, SWITCH_X + 0.47, IO_Y + 0.15)
    d.poly_contact(in_x, IO_Y)
    d.via1(in_x, IO_Y)
    d.box("metal2", 0, IO_Y - 0.1, in_x + 0.145, IO_Y + 0.1)
    out_x = drain + 0.08
    d.box("metal1", drain, n_switch_top, drain + 0.16, P_SWITCH_Y)
    d.via1(out_x, IO_Y)
    d.box("metal2", out_x - 0.145, IO_Y - 0.1, PITCH, IO_Y + 0.1)

    # band switches: drain up to out, source up to its capacitor tap
    taps = []
    for x, w, track in ((BAND0_X, 0.3, BAND0_Y), (BAND1_X, 0.6, BAND1_Y)):
        d.pcell("nmos", x, N_ROW_Y, w=f"{w}u", l="0.13u", ng=1)
        gate_x = x + 0.405
        d.box("poly", x + 0.34, track, x + 0.47, N_ROW_Y)
        d.poly_contact(gate_x, track)
        d.via1(gate_x, track, pad=False)
        d.box("metal2", 0, track - 0.1, PITCH, track + 0.1)
        d.box("metal1", x + 0.58, N_ROW_Y + w, x + 0.74, IO_Y)
        d.via1(x + 0.66, IO_Y)
        d.box("metal1", x + 0.07, N_ROW_Y + w, x + 0.23, CAP_TAP_Y)
        taps.append(x + 0.15)

    # band capacitor taps, Metal1 to Metal3
    for x in taps:
        d.stack(x, CAP_TAP_Y, 3)

    # capacitor units and bottom plate
    for x, y in CAP0_MIM + CAP1_MIM:
        d.pcell("cmim", x, y, w=f"{MIM_SIDE}u", l=f"{MIM_SIDE}u")
    # The bottom plate covers the units and a spine down to the vss rail only,
    # so that no top-plate wiring runs over it.
    plate = pya.Region()
    for x, y in CAP0_MIM + CAP1_MIM:
        unit = pya.DBox(x - 0.6, y - 0.6, x + MIM_SIDE + 0.6, y + MIM_SIDE + 0.6)
        plate += pya.Region(unit.to_itype(layout.dbu))
    spine = pya.DBox(PLATE_SPINE[0], 0, PLATE_SPINE[1], CAP1_MIM[0][1])
    plate += pya.Region(spine.to_itype(layout.dbu))
    cell.shapes(d.index["metal5"]).insert(plate.merged())
    d.stack(sum(PLATE_SPINE) / 2, VSS_RAIL[0] + 0.31, 5)

    # top plates down to the islands
    cap0_x, cap1_x = taps
    d.box("metal3", cap0_x - 0.1, CAP0_ISLAND[1] - 0.1, cap0_x + 0.1, CAP_TAP_Y + 0.145)
    d.box("metal3", cap0_x - 0.1, CAP0_ISLAND[1] - 0.1, CAP0_ISLAND[0] + 0.145, CAP0_ISLAND[1] + 0.1)
    d.box("metal3", cap1_x - 0.1, CAP_TAP_Y - 0.145, cap1_x + 0.1, CAP1_ISLAND[1] + 0.1)
    d.box("metal3", CAP1_ISLAND[0] - 0.145, CAP1_ISLAND[1] - 0.1, cap1_x + 0.1, CAP1_ISLAND[1] + 0.1)
    for x, y in (CAP0_ISLAND, CAP1_ISLAND):
        d.square("via3", x, y, 0.19)
        d.square("metal4", x, y, 0.40)
        d.square("via4", x, y, 0.19)
        d.square("metal5", x, y, 0.62)
        d.square("topvia1", x, y, 0.42)
    top_left = 0.7
    d.box("topmetal1", top_left, CAP0_ISLAND[1] - 0.82, CAP0_ISLAND[0] + 0.63, CAP0_ISLAND[1] + 0.82)
    cap1_bottom = CAP1_MIM[0][1] - 0.1
    d.box("topmetal1", top_left, cap1_bottom, CAP1_ISLAND[0] + 0.82, cap1_bottom + 1.65)
    d.box("topmetal1", CAP1_ISLAND[0] - 0.82, CAP1_ISLAND[1] - 0.82,
          CAP1_ISLAND[0] + 0.82, cap1_bottom)

    label_ports(d, PITCH)
    return cell


def label_ports(d, width):
    d.label("in", "metal2", 0.1, IO_Y)
    d.label("out", "metal2", width - 0.1, IO_Y)
    d.label("nbias", "metal2", 0.1, NBIAS_Y)
    d.label("pbias", "metal2", 0.1, PBIAS_Y)
    d.label("band0", "metal2", 0.1, BAND0_Y)
    d.label("band1", "metal2", 0.1, BAND1_Y)
    d.label("vss", "metal1", 0.1, sum(VSS_RAIL) / 2)
    d.label("vdd", "metal1", 0.1, sum(VDD_RAIL) / 2)


# ------------------------------------------------------------------------------
# Eight stages abutted, as the line will place them
# ------------------------------------------------------------------------------
def draw_row(layout, stage):
    cell = layout.create_cell("dll_vcdl_row")
    for k in range(STAGES):
        cell.insert(pya.DCellInstArray(stage.cell_index(), pya.DTrans(k * PITCH, 0)))
    label_ports(Drawing(layout, cell, None), STAGES * PITCH)
    return cell


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def write(cell, path):
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    cell.write(str(path), options)
    box = cell.dbbox()
    print(f"{path.relative_to(ROOT)}: {box.width():.2f} x {box.height():.2f} um")


def main():
    if pya.Library.library_by_name("SG13_dev") is None:
        raise RuntimeError("SG13_dev not found: set KLAYOUT_PATH to the kit's klayout folder")
    layout = pya.Layout()
    layout.dbu = 0.001
    stage = draw_stage(layout, "SG13_dev")
    out = ROOT / "build" / "layout"
    out.mkdir(parents=True, exist_ok=True)
    write(stage, out / "dll_vcdl_stage.gds")
    write(draw_row(layout, stage), out / "dll_vcdl_row.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
