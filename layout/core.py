import argparse
import math
import os
import sys

import gdstk

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
TEXT = (63, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
TEXT_LAYERS = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25), METAL5: (67, 25),
               TOPMETAL2: (134, 25)}
GRID = 0.005

# unit of 64 Cu, plates as the kit's PCell draws them
MSB_UNIT = "9.505u"
MSB_UNIT_SIDE = 9.505
MSB_PITCH = 15.0
MSB_COLUMNS = 10
MSB_ROWS = 6

# core rows from the bottom, both sides centred on row 2.5
MSB_ROW_SIDE = {1: "p", 2: "n", 3: "n", 4: "p"}

# bottom-plate leads on Metal4 under the plates, rows 1 and 2 leave at the
# bottom, rows 3 and 4 at the top, each column on two tracks
MSB_LEAD_TRACK = {1: 2.1, 2: 6.6, 3: 6.6, 4: 2.1}
MSB_LEAD_WIDTH = 0.8

# top plates joined on TopMetal2 straps over their own row, so that no top
# wire runs beside another unit's plates
MSB_STRAP_BOTTOM = 2.75
MSB_STRAP_TOP = 6.75
MSB_SPINE_LEFT = 10.8
MSB_SPINE_RIGHT = 13.3

# dummy ring turns its plate shorts outwards, away from the core
MSB_DUMMY_TURN = {"down": 0, "right": 90, "up": 180, "left": 270}


def snap(value):
    return round(value / GRID) * GRID


def rectangle(layer, x0, y0, x1, y1):
    return gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                           layer=layer[0], datatype=layer[1])


def box(cell, layer, x0, y0, x1, y1):
    cell.add(rectangle(layer, x0, y0, x1, y1))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    text_layer = TEXT_LAYERS[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=text_layer[0], texttype=text_layer[1]))


# kit pcells made one at a time by klayout, copied into gdstk cells once each
class KitCells:
    def __init__(self, library, prefix):
        kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
        for path in (kit, os.path.join(kit, "pycell4klayout-api/source/python")):
            if path not in sys.path:
                sys.path.append(path)
        import pya
        import sg13g2_pycell_lib  # noqa: F401

        self.library = library
        self.prefix = prefix
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.cells = {}

    def get(self, name, **params):
        params = {key: str(value) for key, value in params.items()}
        key = (name,) + tuple(sorted(params.items()))
        if key in self.cells:
            return self.cells[key]
        source = self.layout.create_cell(name, "SG13_dev", params)
        if source is None:
            raise RuntimeError(f"kit pcell {name} {params} was not made")
        source.flatten(True)
        label = "_".join(f"{k}{v}" for k, v in sorted(params.items()))
        label = label.replace(".", "p").replace("-", "m")
        cell = gdstk.Cell(f"{self.prefix}_{name}_{label}")
        dbu = self.layout.dbu
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            layer = (info.layer, info.datatype)
            if info.datatype != 0 or layer == TEXT:
                continue
            for shape in source.shapes(index).each():
                if shape.is_text():
                    continue
                polygon = shape.polygon
                if polygon is None:
                    continue
                points = [(point.x * dbu, point.y * dbu) for point in polygon.each_point_hull()]
                if len(points) >= 3:
                    cell.add(gdstk.Polygon(points, layer=layer[0], datatype=layer[1]))
        self.library.add(cell)
        self.cells[key] = cell
        return cell


class Device:
    def __init__(self, kind, w, l, ng, columns, gate):
        self.kind = kind
        self.w = w
        self.l = l
        self.ng = ng
        self.columns = columns
        self.gate = gate
        assert len(columns) == ng + 1


def mirror(devices, swap):
    mirrored = []
    for device in reversed(devices):
        columns = [swap.get(net, net) for net in reversed(device.columns)]
        mirrored.append(Device(device.kind, device.w, device.l, device.ng, columns,
                               swap.get(device.gate, device.gate)))
    return mirrored


# devices side by side, centred on x = 0, activ bottoms aligned
class Row:
    GAP = 0.42

    def __init__(self, kit, devices):
        self.devices = devices
        self.cells = [kit.get(d.kind, w=f"{d.w}u", l=f"{d.l}u", ng=d.ng) for d in devices]
        self.geometry = [self.measure(cell) for cell in self.cells]
        width = sum(g["width"] for g in self.geometry) + self.GAP * (len(devices) - 1)
        x = -width / 2
        self.origins = []
        for g in self.geometry:
            self.origins.append(x)
            x += g["width"] + self.GAP
        self.left = -width / 2
        self.right = width / 2
        self.top = max(g["height"] for g in self.geometry)

    @staticmethod
    def measure(cell):
        def boxes(layer):
            return [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]

        activ = boxes(ACTIV)
        gates = boxes(GATPOLY)
        return {"columns": sorted({round((b[0][0] + b[1][0]) / 2, 3) for b in boxes(CONT)}),
                "width": max(b[1][0] for b in activ),
                "height": max(b[1][1] for b in activ),
                "gate_left": min(b[0][0] for b in gates),
                "gate_right": max(b[1][0] for b in gates)}

    def sd_pins(self):
        pins = []
        for device, g, x in zip(self.devices, self.geometry, self.origins):
            for net, cx in zip(device.columns, g["columns"]):
                pins.append((net, x + cx, g["height"]))
        return pins

    def gate_pins(self):
        return [(d.gate, x + g["width"] / 2, g["height"])
                for d, g, x in zip(self.devices, self.geometry, self.origins)]


# metal2 rails along channels, metal3 trunks across them
class Router:
    PITCH = 0.55
    RAIL = 0.3
    STRIP = 0.26
    VIA = 0.19

    def __init__(self, cell):
        self.cell = cell
        self.rails = []
        self.trunk_ends = {}

    def channel(self, pins, entries, y_first, step, trunks, partner):
        # an entry is a net, or two nets sharing a track left and right of x = 0.
        # a net listed twice gets a spare rail, and its pins use the track nearest the row.
        # both rails of a pair span the same mirrored extent
        entries = [entry if isinstance(entry, tuple) else (entry,) for entry in entries]
        nets = {net for entry in entries for net in entry}
        spans = {}
        for net in nets:
            xs = [x for n, x, _ in pins if n == net] + trunks.get(net, [])
            spans[net] = (min(xs) - 0.2, max(xs) + 0.2)
        for net in nets:
            other = partner.get(net)
            if other in spans:
                x0, x1 = spans[net]
                y0, y1 = spans[other]
                spans[net] = (min(x0, -y1), max(x1, -y0))
        tracks = {}
        for index, entry in enumerate(entries):
            y = y_first + index * step
            if len(entry) == 2:
                assert spans[entry[0]][1] + 0.21 < spans[entry[1]][0], entry
            for net in entry:
                tracks[net] = y
                x0, x1 = spans[net]
                box(self.cell, METAL2, x0, y - self.RAIL / 2, x1, y + self.RAIL / 2)
                self.rails.append((net, y, x0, x1))
                for x in trunks.get(net, []):
                    self.mark(net, x, y)
        return tracks

    def mark(self, net, x, y, via=True):
        if via:
            square(self.cell, VIA2, x, y, self.VIA)
            square(self.cell, METAL2, x, y, self.RAIL)
        low, high = self.trunk_ends.get((net, x), (y, y))
        self.trunk_ends[(net, x)] = (min(low, y), max(high, y))

    def trunks(self, partner):
        # a pair's trunks span the same height
        ends = dict(self.trunk_ends)
        for (net, x), (low, high) in self.trunk_ends.items():
            other = ends.get((partner.get(net), -x))
            if other:
                ends[(net, x)] = (min(low, other[0]), max(high, other[1]))
        for (net, x), (low, high) in ends.items():
            box(self.cell, METAL3, x - self.RAIL / 2, low - self.RAIL / 2,
                x + self.RAIL / 2, high + self.RAIL / 2)

    def place(self, row, floor, trunks, sd_order, gate_order, partner):
        # source and drain rails from floor up, the row, then its gate rails; returns the top rail
        cell = self.cell
        strip = self.STRIP / 2
        y = floor + (len(sd_order) - 1) * self.PITCH + 0.45
        for device_cell, x in zip(row.cells, row.origins):
            cell.add(gdstk.Reference(device_cell, (snap(x), snap(y))))

        # source and drain strips, a pair's strips equally long
        tracks = self.channel(row.sd_pins(), sd_order, floor, self.PITCH, trunks, partner)
        for net, x, h in row.sd_pins():
            bottom = min(tracks[net], tracks.get(partner.get(net), tracks[net]))
            box(cell, METAL1, x - strip, bottom - 0.15, x + strip, y + h)
            square(cell, VIA1, x, tracks[net], self.VIA)

        if row.devices[0].kind == "pmos":
            box(cell, PSD, row.left - 0.18, y - 0.3, row.right + 0.18, y + row.top + 0.3)

        # gate straps and stubs
        first = y + row.top + 0.85
        tracks = self.channel(row.gate_pins(), gate_order, first, self.PITCH, trunks, partner)
        for (net, x, h), g, x0 in zip(row.gate_pins(), row.geometry, row.origins):
            top = y + h
            box(cell, GATPOLY, min(x0 + g["gate_left"], x - 0.16), top + 0.12,
                max(x0 + g["gate_right"], x + 0.16), top + 0.5)
            square(cell, CONT, x, top + 0.33, 0.16)
            reach = max(tracks[net], tracks.get(partner.get(net), tracks[net]))
            box(cell, METAL1, x - strip, top + 0.22, x + strip, reach + 0.15)
            square(cell, VIA1, x, tracks[net], self.VIA)
        return first + (len(gate_order) - 1) * self.PITCH


# metal index low to high, 1 for Metal1
def via_stack(cell, x, y, low, high):
    metals = [METAL1, METAL2, METAL3, METAL4, METAL5]
    vias = [VIA1, VIA2, VIA3, VIA4]
    for level in range(low, high + 1):
        square(cell, metals[level - 1], x, y, 0.4)
    for level in range(low, high):
        square(cell, vias[level - 1], x, y, 0.19)


def draw_comparator(library):
    kit = KitCells(library, "comparator")
    top = gdstk.Cell("comparator")
    library.add(top)
    router = Router(top)
    pitch = router.PITCH
    rail = router.RAIL / 2
    swap = {"dp": "dn", "lp": "ln", "sp": "sn", "outp": "outn", "norp": "norn", "inp": "inn"}
    swap.update({value: key for key, value in swap.items()})

    # tail
    tail = [Device("nmos", 3, 0.13, 2, ["vss", "tail", "vss"], "clk")]  # 6/0.13 in two units
    tail_row = Row(kit, tail + mirror(tail, swap))

    # input pair, ABBA between dummies
    pair_a = Device("nmos", 6, 0.5, 2, ["tail", "dp", "tail"], "inp")  # 12/0.5 in two units
    pair_b = Device("nmos", 6, 0.5, 2, ["tail", "dn", "tail"], "inn")
    dummy = Device("nmos", 3, 0.5, 1, ["vss", "vss"], "vss")
    pair_row = Row(kit, [dummy, pair_a, pair_b, pair_b, pair_a, dummy])

    # latch nmos, ABBA, with buffer and nor nmos outside
    cross_a = Device("nmos", 1.5, 0.3, 2, ["dp", "lp", "dp"], "ln")  # 3/0.3 in two units
    cross_b = Device("nmos", 1.5, 0.3, 2, ["dn", "ln", "dn"], "lp")
    left = [Device("nmos", 1, 0.13, 1, ["vss", "outp"], "sn"),
            Device("nmos", 1, 0.13, 1, ["outp", "vss"], "outn"),
            Device("nmos", 0.5, 0.13, 1, ["sp", "vss"], "lp")]
    latch_row = Row(kit, left + [cross_a, cross_b, cross_b, cross_a] + mirror(left, swap))

    # latch pmos, ABBA, between the precharge devices
    load_a = Device("pmos", 1, 0.2, 2, ["vdd", "lp", "vdd"], "ln")  # 2/0.2 in two units
    load_b = Device("pmos", 1, 0.2, 2, ["vdd", "ln", "vdd"], "lp")
    left = [Device("pmos", 1, 0.13, 1, ["dp", "vdd"], "clk"),
            Device("pmos", 1, 0.13, 1, ["vdd", "lp"], "clk")]
    load_row = Row(kit, left + [load_a, load_b, load_b, load_a] + mirror(left, swap))

    # buffer and nor pmos
    left = [Device("pmos", 4, 0.13, 2, ["vdd", "norp", "vdd"], "sn"),
            Device("pmos", 4, 0.13, 2, ["outp", "norp", "outp"], "outn"),
            Device("pmos", 1, 0.13, 1, ["vdd", "sp"], "lp")]
    logic_row = Row(kit, left + mirror(left, swap))

    # trunks, p side on the left
    half_width = max(r.right for r in (tail_row, pair_row, latch_row, load_row, logic_row))
    edge = snap(half_width + 0.7)
    trunks = {"tail": [0.0], "clk": [-0.6, 0.6],
              "outp": [-1.2], "outn": [1.2], "lp": [-1.8], "ln": [1.8],
              "sp": [-2.4], "sn": [2.4], "dp": [-3.0], "dn": [3.0],
              "vss": [-edge, edge], "vdd": [-edge, edge]}

    # substrate tie
    tap_width = snap(2 * edge + 1.0)
    ptap = kit.get("ptap1", w=f"{tap_width}u", l="1u")
    top.add(gdstk.Reference(ptap, (-tap_width / 2, 0)))
    box(top, METAL2, -tap_width / 2, 0.5 - rail, tap_width / 2, 0.5 + rail)
    for x in (-edge, edge):
        square(top, VIA1, x, 0.5, router.VIA)
        router.mark("vss", x, 0.5)
    label(top, METAL2, "vss", 0, 0.5)

    # integration capacitors
    # the bottom plates drop onto the substrate tie, and each top plate reaches its trunk
    # through a topmetal1 tab and a metal5 island above the plate
    cap = kit.get("cmim", w="2.6u", l="2.6u")
    y_island = 0.6 + 2.6 + 0.6 + 0.21 + 0.31
    for side, net in ((-1, "dp"), (1, "dn")):
        x_cap = side * 3.2 - 1.3
        top.add(gdstk.Reference(cap, (snap(x_cap), 0.6)))
        for x in (x_cap - 0.2, x_cap + 2.8):
            via_stack(top, x, 0.5, 1, 5)
        x_island = trunks[net][0]
        box(top, TOPMETAL1, x_island - 0.82, 0.6 + 1.3, x_island + 0.82, y_island + 0.64)
        square(top, METAL5, x_island, y_island, 0.62)
        square(top, TOPVIA1, x_island, y_island, 0.42)
        via_stack(top, x_island, y_island, 3, 5)
        router.mark(net, x_island, y_island, via=False)

    # rows
    # a pair shares one track where each net keeps to its own side, or else takes two
    # adjacent tracks between rails of one net, so both sides of the latch see the same load
    above = router.place(tail_row, 1.6, trunks, ["vss", "tail"], ["clk"], swap)
    above = router.place(pair_row, above + pitch, trunks,
                         ["vss", "dp", "dn", "vss", "tail"], ["vss", "inp", "inn", "vss"], swap)
    above = router.place(latch_row, above + pitch, trunks,
                         [("outp", "outn"), ("sp", "sn"), "vss", "lp", "ln", "vss", "dp", "dn", "vss"],
                         ["vss", "lp", "ln", "vss", "sn", "outn", "outp", "sp", "vss"], swap)
    nwell_bottom = above + 0.5
    above = router.place(load_row, above + pitch + 1.0, trunks,
                         [("dp", "dn"), "vdd", "lp", "ln", "vdd"], ["clk", "lp", "ln", "clk"], swap)
    above = router.place(logic_row, above + pitch, trunks,
                         [("norp", "norn"), ("outp", "outn"), ("sp", "sn"), "vdd"],
                         [("lp", "ln"), "vdd", "sn", "outn", "outp", "sp", "vdd"], swap)

    # well tie and nwell
    y_tap = above + 0.9
    ntap = kit.get("ntap1", w=f"{tap_width}u", l="1u")
    top.add(gdstk.Reference(ntap, (-tap_width / 2, snap(y_tap))))
    y_rail = y_tap + 0.5
    box(top, METAL2, -tap_width / 2, y_rail - rail, tap_width / 2, y_rail + rail)
    for x in (-edge, edge):
        square(top, VIA1, x, y_rail, router.VIA)
        router.mark("vdd", x, y_rail)
    label(top, METAL2, "vdd", 0, y_rail)
    box(top, NWELL, -tap_width / 2 - 0.24, nwell_bottom, tap_width / 2 + 0.24, y_tap + 1.24)

    router.trunks(swap)

    # ports
    for net, y_rail, x0, x1 in router.rails:
        if net in ("inp", "inn", "clk", "outp", "outn"):
            label(top, METAL2, net, (x0 + x1) / 2, y_rail)
    return top


def dummy_short(cell, x, y, turn):
    # a TopVia1 on a Metal5 tab outside the MIM, drawn pointing down and turned
    shapes = [
        rectangle(TOPMETAL1, 3.75, -2.1, 5.75, 0.84),
        rectangle(METAL5, 3.75, -2.1, 5.75, -0.5),
        rectangle(TOPVIA1, 4.54, -1.6, 4.96, -1.18),
    ]
    centre = MSB_UNIT_SIDE / 2
    for shape in shapes:
        shape.rotate(math.radians(MSB_DUMMY_TURN[turn]), (centre, centre))
        shape.translate(x, y)
    cell.add(*shapes)


def draw_msb_array(library):
    unit = KitCells(library, "msb_array").get("cmim", w=MSB_UNIT, l=MSB_UNIT)
    top = gdstk.Cell("msb_array")
    library.add(top)

    last_column = MSB_COLUMNS - 1
    last_row = MSB_ROWS - 1
    bottom_edge = -3.1
    top_edge = last_row * MSB_PITCH + MSB_UNIT_SIDE + 3.1
    index = {"p": 0, "n": 0}

    for row in range(MSB_ROWS):
        for column in range(MSB_COLUMNS):
            x = column * MSB_PITCH
            y = row * MSB_PITCH
            top.add(gdstk.Reference(unit, (x, y)))

            # dummy ring, plates shorted and joined on Metal5 as vss
            if row in (0, last_row) or column in (0, last_column):
                turn = {0: "down", last_row: "up"}.get(row) or ("left" if column == 0 else "right")
                dummy_short(top, x, y, turn)
                if row in (0, last_row) and column < last_column:
                    top.add(rectangle(METAL5, x + 10.0, y + 3.75, x + MSB_PITCH - 0.5, y + 5.75))
                if column in (0, last_column) and row < last_row:
                    top.add(rectangle(METAL5, x + 3.75, y + 10.0, x + 5.75, y + MSB_PITCH - 0.5))
                continue

            # top plate up to the row strap
            for via_x in (3.32, 5.28):
                for via_y in (3.32, 5.28):
                    top.add(rectangle(TOPVIA2, x + via_x, y + via_y, x + via_x + 0.9, y + via_y + 0.9))

            # bottom plate down to Metal4 and out to the near edge
            side = MSB_ROW_SIDE[row]
            name = f"b{side}{index[side]}"
            index[side] += 1
            track = x + MSB_LEAD_TRACK[row]
            centre = track + MSB_LEAD_WIDTH / 2
            for via_x in (-0.3, 0.11):
                for via_y in (-0.3, 0.11):
                    top.add(rectangle(VIA4, centre + via_x, y + 4.75 + via_y, centre + via_x + 0.19, y + 4.94 + via_y))
            if row < 3:
                top.add(rectangle(METAL4, track, bottom_edge, track + MSB_LEAD_WIDTH, y + 5.15))
                label(top, METAL4, name, centre, bottom_edge + 0.4)
            else:
                top.add(rectangle(METAL4, track, y + 4.35, track + MSB_LEAD_WIDTH, top_edge))
                label(top, METAL4, name, centre, top_edge - 0.4)

    # straps reach from their own side's spine to the far column's plate,
    # so tp and tn are mirror images of each other on the 5 nm grid
    mirror = last_column * MSB_PITCH + 9.5
    strap_end = (last_column - 1) * MSB_PITCH + 9.16
    for row, side in MSB_ROW_SIDE.items():
        y = row * MSB_PITCH
        if side == "p":
            top.add(rectangle(TOPMETAL2, MSB_SPINE_LEFT, y + MSB_STRAP_BOTTOM, strap_end, y + MSB_STRAP_TOP))
        else:
            top.add(rectangle(TOPMETAL2, mirror - strap_end, y + MSB_STRAP_BOTTOM, mirror - MSB_SPINE_LEFT, y + MSB_STRAP_TOP))
    spine_bottom = MSB_PITCH + MSB_STRAP_BOTTOM
    spine_top = (last_row - 1) * MSB_PITCH + MSB_STRAP_TOP
    top.add(rectangle(TOPMETAL2, MSB_SPINE_LEFT, spine_bottom, MSB_SPINE_RIGHT, spine_top))
    top.add(rectangle(TOPMETAL2, mirror - MSB_SPINE_RIGHT, spine_bottom, mirror - MSB_SPINE_LEFT, spine_top))
    label(top, TOPMETAL2, "tp", (MSB_SPINE_LEFT + MSB_SPINE_RIGHT) / 2, (spine_bottom + spine_top) / 2)
    label(top, TOPMETAL2, "tn", mirror - (MSB_SPINE_LEFT + MSB_SPINE_RIGHT) / 2, (spine_bottom + spine_top) / 2)
    label(top, METAL5, "vss", MSB_PITCH - 2.75, 4.75)
    return top



def render(gds, png, width, height):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


# cell, its drawing, picture size
CELLS = [("comparator", draw_comparator, (600, 900)), ("msb_array", draw_msb_array, (640, 420))]


def main(argv):
    parser = argparse.ArgumentParser(description="draw the comparator and the msb array, one GDS each")
    parser.add_argument("--out", default="build/layout")
    parser.add_argument("--png", help="folder for a picture of each cell")
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    if args.png:
        os.makedirs(args.png, exist_ok=True)
    for name, draw, size in CELLS:
        library = gdstk.Library(name, unit=1e-6, precision=1e-9)
        draw(library)
        gds = os.path.join(args.out, f"{name}.gds")
        library.write_gds(gds)
        if args.png:
            render(gds, os.path.join(args.png, f"{name}_layout.png"), *size)


if __name__ == "__main__":
    main(sys.argv[1:])
