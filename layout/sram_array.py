#!/usr/bin/env python3
"""Draw sram_cell and sram_replica on sky130A and tile them into sram_array (build/sram_array.gds)."""

import argparse
import importlib.util
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}

# cell pitch, with every other row mirrored
WIDTH = 6.4
HEIGHT = 4.32
REPLICA_WIDTH = 2.9

# horizontal bands, from the shared vss edge (y = 0) up; the row tracks are spread over the cell
# because at their least spacing each row line coupled about 12 fF into its neighbour
ROW_TRACKS = {"wl": 0.885, "wz": 1.885, "wo": 2.885}
BITLINE_VIA = 0.43


def replica_ports():
    spec = importlib.util.spec_from_file_location("gen_array", ROOT / "scripts" / "gen_array.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.REPLICA_PORTS


class Drawing:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.regions = {}

    def box(self, layer, x0, y0, x1, y1):
        box = db.DBox(x0, y0, x1, y1).to_itype(self.layout.dbu)
        self.regions.setdefault(layer, db.Region()).insert(box)

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[metal])).insert(db.DText(text, x, y))
        pin = db.DBox(x - 0.05, y - 0.05, x + 0.05, y + 0.05)
        self.cell.shapes(self.layout.layer(*PIN[metal])).insert(pin)

    # contacts, centred on (x, y)
    def licon(self, x, y, li=True):
        self.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        if li:
            self.box("li", x - 0.165, y - 0.085, x + 0.165, y + 0.085)

    def poly_contact(self, x, y):
        self.box("poly", x - 0.165, y - 0.135, x + 0.165, y + 0.135)
        self.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.licon(x, y)

    def mcon(self, x, y):
        self.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("li", x - 0.165, y - 0.085, x + 0.165, y + 0.085)
        self.box("met1", x - 0.145, y - 0.115, x + 0.145, y + 0.115)

    def via(self, x, y):
        self.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def via2(self, x, y):
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def bitline_stack(self, x):
        # the diffusion contact on the shared edge is jogged up in li past the vss rail
        self.box("li", x - 0.165, -0.095, x + 0.165, BITLINE_VIA + 0.085)
        self.mcon(x, BITLINE_VIA)
        self.via(x, BITLINE_VIA)
        self.via2(x, BITLINE_VIA)
        self.box("met3", x - 0.165, 0, x + 0.165, HEIGHT)

    def row_stack(self, x, y_contact, track):
        self.box("li", x - 0.165, min(y_contact, ROW_TRACKS[track]) - 0.095, x + 0.165, max(y_contact, ROW_TRACKS[track]) + 0.095)
        self.mcon(x, ROW_TRACKS[track])
        self.via(x, ROW_TRACKS[track])

    def rails(self, width):
        self.box("met1", 0, -0.115, width, 0.115)
        self.box("met1", 0, HEIGHT - 0.115, width, HEIGHT + 0.115)

    def ptap(self, x):
        self.box("tap", x - 0.205, -0.145, x + 0.205, 0.145)
        self.box("psdm", x - 0.33, -0.27, x + 0.33, 0.27)
        self.licon(x, 0)
        self.mcon(x, 0)

    def finish(self):
        for name, region in self.regions.items():
            region.merge()
            self.cell.shapes(self.layout.layer(*LAYERS[name])).insert(region)
        return self.cell


def read_port(d, x0):
    """mrd and mra as one strip from the shared rbl contact up to vss; the replica draws the same."""
    x1 = x0 + 0.84
    d.box("diff", x0, -0.145, x1, 0.935)
    d.box("nsdm", x0 - 0.125, -0.27, x1 + 0.125, 1.06)
    d.box("poly", x0 - 0.13, 0.14, x1 + 0.13, 0.29)
    d.box("poly", x0 - 0.13, 0.50, x1 + 0.13, 0.65)
    d.licon(x0 + 0.42, 0, li=False)
    d.bitline_stack(x0 + 0.42)

    # vss on top of the stack, taken down to the rail beside the strip
    d.licon(x1 - 0.125, 0.79)
    d.box("li", x1 - 0.29, 0.695, x1 + 0.24, 0.885)
    d.box("li", x1 + 0.07, -0.095, x1 + 0.24, 0.885)
    d.mcon(x1 + 0.155, 0)


def draw_cell(layout):
    d = Drawing(layout, "sram_cell")
    d.rails(WIDTH)
    for track, y in ROW_TRACKS.items():
        d.box("met2", 0, y - 0.13, WIDTH, y + 0.13)
    # the low-threshold implant stops short of the read port, which has the standard threshold
    d.box("lvtn", 0, -0.4, 4.85, 2.2)
    d.ptap(0.585)

    # foot, in its own n-well tied to a
    d.box("nwell", 0.2, 0.655, 1.66, 1.935)
    d.box("tap", 0.38, 0.855, 0.79, 1.105)
    d.box("nsdm", 0.255, 0.73, 0.915, 1.23)
    d.licon(0.585, 0.98)
    d.box("diff", 1.06, 0.835, 1.48, 1.755)
    d.box("psdm", 0.935, 0.71, 1.605, 1.88)
    d.box("poly", 0.93, 1.12, 1.965, 1.47)
    d.licon(1.27, 0.98)
    d.licon(1.27, 1.61)
    d.mcon(1.27, 1.61)
    d.box("met1", 1.125, -0.115, 1.415, 1.725)
    d.poly_contact(1.80, 1.34)

    # mr and ma0: bl, wl, a, wz, q
    d.box("diff", 2.32, -0.145, 3.32, 1.705)
    d.box("nsdm", 2.195, -0.27, 6.135, 1.9)
    d.box("poly", 2.19, 0.14, 3.45, 0.64)
    d.box("poly", 2.19, 0.92, 3.76, 1.42)
    d.licon(2.82, 0, li=False)
    d.bitline_stack(2.82)
    d.licon(2.82, 0.78)
    d.licon(2.525, 1.56)
    d.poly_contact(3.595, 1.20)
    d.row_stack(3.595, 1.20, "wz")

    # ma1: a, wo, qb
    d.box("diff", 4.10, 0.705, 4.52, 1.775)
    d.box("poly", 3.97, 0.99, 4.65, 1.49)
    d.box("poly", 4.65, 1.01, 5.755, 1.49)
    d.licon(4.31, 0.85)
    d.licon(4.31, 1.63)

    # wl runs under ma1 from mr to mra
    d.box("poly", 3.45, 0.14, 4.415, 0.535)
    d.box("poly", 4.415, 0.14, 5.17, 0.29)
    d.poly_contact(4.25, 0.40)
    d.mcon(4.25, 0.40)
    d.box("met1", 4.09, 0.285, 4.41, 1.045)
    d.via(4.25, ROW_TRACKS["wl"])

    # mrd and mra, qb taken to the gate from the left
    read_port(d, 5.17)
    d.poly_contact(4.815, 0.635)
    d.box("poly", 4.65, 0.50, 5.17, 0.65)
    d.box("npc", 4.3, 0.315, 5.0, 0.585)

    # wo contact over the read port
    d.poly_contact(5.59, 1.22)
    d.row_stack(5.59, 1.22, "wo")

    # a: tap, foot, mr and ma1
    d.box("li", 0.42, 0.895, 2.985, 1.065)
    d.box("li", 2.655, 0.695, 2.985, 1.065)
    d.box("li", 2.655, 0.72, 4.475, 0.935)

    # q: mr and ma0, foot gate, mp0 drain; qb: ma1, mrd gate, mp1 drain
    d.box("li", 1.635, 1.255, 2.69, 1.645)
    d.box("li", 2.365, 1.255, 2.695, 3.635)
    d.box("li", 4.65, 0.545, 4.98, 3.635)
    d.box("li", 4.145, 1.535, 4.98, 1.725)

    # storage pair in the shared vdd well
    d.box("nwell", 0, HEIGHT - 1.105, WIDTH, HEIGHT + 1.105)
    d.box("psdm", 2.195, HEIGHT - 1.05, 5.145, HEIGHT + 1.05)
    for x in (2.32, 4.60):
        d.box("diff", x, HEIGHT - 0.925, x + 0.42, HEIGHT + 0.145)
        d.licon(x + 0.21, HEIGHT - 0.78)
        d.licon(x + 0.21, HEIGHT)
        d.mcon(x + 0.21, HEIGHT)
    d.box("tap", 0.38, HEIGHT - 0.145, 0.79, HEIGHT + 0.145)
    d.box("nsdm", 0.255, HEIGHT - 0.27, 0.915, HEIGHT + 0.27)
    d.licon(0.585, HEIGHT)
    d.mcon(0.585, HEIGHT)

    # mp0 gate to qb through li, mp1 gate to q through met1
    d.box("poly", 2.19, HEIGHT - 0.64, 3.75, HEIGHT - 0.14)
    d.poly_contact(3.585, HEIGHT - 0.39)
    d.box("li", 3.42, HEIGHT - 0.875, 3.75, HEIGHT - 0.3)
    d.box("li", 3.42, HEIGHT - 0.875, 4.98, HEIGHT - 0.685)
    d.box("poly", 4.47, HEIGHT - 0.64, 5.51, HEIGHT - 0.14)
    d.poly_contact(5.345, HEIGHT - 0.39)
    d.mcon(5.345, HEIGHT - 0.39)
    d.mcon(2.53, HEIGHT - 0.78)
    d.box("met1", 2.385, HEIGHT - 0.505, 5.49, HEIGHT - 0.275)
    d.box("met1", 2.385, HEIGHT - 0.895, 2.675, HEIGHT - 0.275)

    d.label("met2", "wl", 0.2, ROW_TRACKS["wl"])
    d.label("met2", "wz", 0.2, ROW_TRACKS["wz"])
    d.label("met2", "wo", 0.2, ROW_TRACKS["wo"])
    d.label("met3", "bl", 2.82, 2.0)
    d.label("met3", "rbl", 5.59, 2.0)
    d.label("met1", "vdd", 0.2, HEIGHT)
    d.label("met1", "vss", 0.2, 0)
    return d.finish()


def draw_replica(layout):
    d = Drawing(layout, "sram_replica")
    d.rails(REPLICA_WIDTH)
    d.box("met2", 0, ROW_TRACKS["wl"] - 0.13, REPLICA_WIDTH, ROW_TRACKS["wl"] + 0.13)
    read_port(d, 0.9)

    # wl from the left, the driver gate to vdd on the right
    d.box("poly", 0.25, 0.14, 0.9, 0.29)
    d.poly_contact(0.415, 0.275)
    d.row_stack(0.415, 0.275, "wl")
    d.box("npc", 0.23, 0, 0.6, 0.46)
    d.box("poly", 1.87, 0.50, 2.55, 0.65)
    d.poly_contact(2.385, 0.61)
    d.mcon(2.385, 0.61)
    d.box("met1", 2.24, 0.495, 2.53, HEIGHT)
    d.ptap(2.505)

    d.label("met2", "wl", 0.2, ROW_TRACKS["wl"])
    d.label("met3", "rbl", 1.32, 2.0)
    d.label("met1", "vdd", 0.2, HEIGHT)
    d.label("met1", "vss", 0.2, 0)
    return d.finish()


def draw_array(layout, cell, replica, ports, rows=16, columns=16):
    d = Drawing(layout, "sram_array")
    top = d.cell
    for row in range(rows):
        # odd rows are mirrored, so rows pair on the vdd edge and on the vss edge
        turn = db.DTrans(db.DTrans.M0, db.DVector(0, (row + 1) * HEIGHT)) if row % 2 else db.DTrans(0, row * HEIGHT)
        for column in range(columns):
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(column * WIDTH, 0) * turn))
        for port in range(ports):
            place = columns * WIDTH + port * REPLICA_WIDTH
            top.insert(db.DCellInstArray(replica.cell_index(), db.DTrans(place, 0) * turn))
    right = columns * WIDTH + ports * REPLICA_WIDTH

    # vss rails meet a met3 strap on the left, vdd rails one on the right
    for edge in range(0, rows + 1, 2):
        y = edge * HEIGHT
        d.box("met1", -1.0, y - 0.115, 0, y + 0.115)
        d.via(-0.75, y)
        d.via2(-0.75, y)
    d.box("met3", -0.915, -0.165, -0.585, rows * HEIGHT + 0.165)
    for edge in range(1, rows, 2):
        y = edge * HEIGHT
        d.box("met1", right, y - 0.115, right + 1.0, y + 0.115)
        d.via(right + 0.75, y)
        d.via2(right + 0.75, y)
    d.box("met3", right + 0.585, HEIGHT - 0.165, right + 0.915, (rows - 1) * HEIGHT + 0.165)

    # the replica read bitlines join below the array
    first = columns * WIDTH + 1.32
    last = first + (ports - 1) * REPLICA_WIDTH
    for port in range(ports):
        d.box("met3", first + port * REPLICA_WIDTH - 0.165, -1.2, first + port * REPLICA_WIDTH + 0.165, 0)
    d.box("met3", first - 0.165, -1.2, last + 0.165, -0.8)

    for row in range(rows):
        for track, y in ROW_TRACKS.items():
            at = (row + 1) * HEIGHT - y if row % 2 else row * HEIGHT + y
            d.label("met2", f"{track}{row}", 0.2, at)
    for column in range(columns):
        d.label("met3", f"bl{column}", column * WIDTH + 2.82, 0.1)
        d.label("met3", f"rbl{column}", column * WIDTH + 5.59, 0.1)
    d.label("met3", "rrbl", first, -1.0)
    d.label("met3", "vss", -0.75, 0.3)
    d.label("met3", "vdd", right + 0.75, HEIGHT + 0.3)
    return d.finish()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", default=str(ROOT / "build" / "sram_array.gds"))
    args = parser.parse_args()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw_cell(layout)
    replica = draw_replica(layout)
    draw_array(layout, cell, replica, replica_ports())
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.output)


if __name__ == "__main__":
    main()
