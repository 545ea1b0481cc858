#!/usr/bin/env python3
#------------------------------------------------------------------------------
# quaddiv.py  Layout of the CML quadrature divider
#------------------------------------------------------------------------------
"""Draws build/layout/quaddiv.gds from the kit's device PCells.

Run it with the kit's Python ($PYTHON_EXE), which has the klayout module that
the PCells need; gdstk places and wires them.
"""

import os
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout"

# ------------------------------------------------------------------------------
# Layers and rules (um)
# ------------------------------------------------------------------------------
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]
PIN = {METAL1: 8, METAL2: 10, METAL3: 30, METAL4: 50, METAL5: 67, TOPMETAL1: 126}

VIA = 0.19
PAD = 0.40                  # metal around a lone via, as tall as a strap
WIRE = 0.30                 # routing wire on Metal2 to Metal5
BUS = 0.40                  # horizontal bus lines on Metal4


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def via_stack(cell, x, y, bottom, top, columns=1, rows=1):
    """Vias from metal index bottom to top (1 = Metal1) with a pad on each metal."""
    pitch = 0.41
    width = (columns - 1) * pitch
    height = (rows - 1) * pitch
    for level in range(bottom, top + 1):
        half = PAD / 2
        box(cell, METALS[level - 1], x - width / 2 - half, y - height / 2 - half,
            x + width / 2 + half, y + height / 2 + half)
    for level in range(bottom, top):
        for i in range(columns):
            for j in range(rows):
                cx = x - width / 2 + i * pitch
                cy = y - height / 2 + j * pitch
                box(cell, VIAS[level - 1], cx - VIA / 2, cy - VIA / 2, cx + VIA / 2, cy + VIA / 2)


def via_only(cell, level, x, y):
    """One via from Metal<level> to the metal above, with no pads."""
    box(cell, VIAS[level - 1], x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def vwire(cell, layer, x, y0, y1, width=WIRE):
    box(cell, layer, x - width / 2, y0, x + width / 2, y1)


def hwire(cell, layer, y, x0, x1, width=WIRE):
    box(cell, layer, x0, y - width / 2, x1, y + width / 2)


def label(cell, layer, text, x, y, size=0.4):
    """Port pin and name on a metal, in the top cell."""
    number = PIN[layer]
    box(cell, (number, 2), x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    cell.add(gdstk.Label(text, (x, y), layer=number, texttype=25))


# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------

def kit_devices(specs):
    """Draw each device once with the kit's PCells and return a gdstk library."""
    pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    sys.path[:0] = [str(pdk), str(pdk / "pycell4klayout-api" / "source" / "python")]
    import pya  # noqa: E402
    import sg13g2_pycell_lib  # noqa: F401,E402

    layout = pya.Layout()
    layout.dbu = 0.001
    names = {}
    for key, (kind, params) in specs.items():
        cell = layout.create_cell(kind, "SG13_dev", params)
        if cell is None:
            raise SystemExit(f"the kit has no PCell {kind}")
        static = layout.cell(layout.convert_cell_to_static(cell.cell_index()))
        static.name = f"quaddiv_{key}"
        names[key] = static.name
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / "quaddiv_devices.gds"
    for cell in list(layout.each_cell()):
        if not cell.name.startswith("quaddiv_"):
            layout.delete_cell(cell.cell_index())
    layout.write(str(path))
    library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.cells}
    return {key: cells[name] for key, name in names.items()}


def shapes(cell, layer):
    """Bounding boxes of a device cell's polygons on one layer, left to right."""
    found = []
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(set(found))


class Mos:
    """A placed multi-finger MOS with its source and drain strips and gates."""

    def __init__(self, cell, device, x, y):
        self.x, self.y = x, y
        cell.add(gdstk.Reference(device, (x, y)))
        strips = [s for s in shapes(device, METAL1)]
        self.strips = [((s[0] + s[2]) / 2 + x, s[1] + y, s[3] + y) for s in strips]
        gates = shapes(device, GATPOLY)
        self.gates = [(g[0] + x, g[2] + x) for g in gates]
        self.gate_low = min(g[1] for g in gates) + y
        self.gate_high = max(g[3] for g in gates) + y
        self.bottom = min(s[1] for s in self.strips)
        self.top = max(s[2] for s in self.strips)
        self.left = min(g[0] for g in self.gates) - 0.34
        self.right = max(g[1] for g in self.gates) + 0.34

    def strap(self, cell, parity, side, extend=(0.0, 0.0)):
        """Metal2 strap over the strips of one parity (0 sources, 1 drains) at one end."""
        if side == "bottom":
            y = self.bottom + 0.20
        else:
            y = self.top - 0.20
        picked = self.strips[parity::2]
        for sx, _, _ in picked:
            box(cell, METAL1, sx - 0.145, y - 0.145, sx + 0.145, y + 0.145)
            via_only(cell, 1, sx, y)
        x0 = min(s[0] for s in picked) - 0.2 - extend[0]
        x1 = max(s[0] for s in picked) + 0.2 + extend[1]
        box(cell, METAL2, x0, y - 0.2, x1, y + 0.2)
        return y

    def gate_bar(self, cell, side, reach=(0.0, 0.0)):
        """Poly bar joining the gates beyond the active area, contacted along its length."""
        left = self.gates[0][0] - 0.1
        right = self.gates[-1][1] + 0.1
        if side == "top":
            edge = self.gate_high
            y = edge + 0.26
            box(cell, GATPOLY, left, edge - 0.01, right, edge + 0.48)
        else:
            edge = self.gate_low
            y = edge - 0.26
            box(cell, GATPOLY, left, edge + 0.01, right, edge - 0.48)
        for g0, g1 in self.gates:
            cx = (g0 + g1) / 2
            box(cell, CONT, cx - 0.08, y - 0.08, cx + 0.08, y + 0.08)
        box(cell, METAL1, left - reach[0], y - 0.13, right + reach[1], y + 0.13)
        return y


class Single:
    """A placed one-finger MOS: pins come up on Metal3 from its strips and gate."""

    def __init__(self, cell, device, x, y):
        cell.add(gdstk.Reference(device, (x, y)))
        strips = shapes(device, METAL1)
        gate = shapes(device, GATPOLY)[0]
        self.source = ((strips[0][0] + strips[0][2]) / 2 + x, y)
        self.drain = ((strips[-1][0] + strips[-1][2]) / 2 + x, y)
        self.height = max(s[3] for s in strips)
        self.gate = (gate[0] + x, gate[2] + x, gate[3] + y)
        self.x, self.y = x, y

    def strip_pin(self, cell, which, track_y):
        sx = self.source[0] if which == "s" else self.drain[0]
        sy = self.y + self.height / 2
        narrow_stack(cell, sx, sy)
        vwire(cell, METAL3, sx, sy - 0.36, track_y + 0.145, width=0.2)
        via_only(cell, 3, sx, track_y)
        return sx

    def gate_pin(self, cell, pin_x, track_y):
        g0, g1, top = self.gate
        cx = (g0 + g1) / 2
        half = max((g1 - g0) / 2, 0.15)
        box(cell, GATPOLY, cx - half, top - 0.01, cx + half, top + 0.48)
        y = top + 0.26
        box(cell, CONT, cx - 0.08, y - 0.08, cx + 0.08, y + 0.08)
        box(cell, METAL1, min(cx - 0.13, pin_x - 0.2), y - 0.13, max(cx + 0.13, pin_x + 0.2), y + 0.13)
        via_stack(cell, pin_x, y, 1, 3)
        vwire(cell, METAL3, pin_x, y, track_y + 0.145, width=0.2)
        via_only(cell, 3, pin_x, track_y)
        return pin_x


def narrow_stack(cell, x, y):
    """Via1 and via2 in a 0.2 um column over a 0.16 um strip."""
    box(cell, METAL1, x - 0.105, y - 0.225, x + 0.105, y + 0.225)
    box(cell, METAL2, x - 0.1, y - 0.36, x + 0.1, y + 0.36)
    via_only(cell, 1, x, y)
    via_only(cell, 2, x, y)


def rail_pin(cell, x, y, track_y):
    """Metal1 pad (a resistor head) up to a Metal4 track on Metal3."""
    via_stack(cell, x, y, 1, 3)
    vwire(cell, METAL3, x, min(y, track_y) - 0.145, max(y, track_y) + 0.145, width=0.3)
    via_only(cell, 3, x, track_y)


def ptap(cell, x0, y0, x1, y1):
    """Substrate tie: p+ active under Metal1 with a row of contacts."""
    box(cell, ACTIV, x0, y0, x1, y1)
    box(cell, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    count = int((x1 - x0 - 0.14) // 0.36)
    cy = (y0 + y1) / 2
    for i in range(count):
        cx = x0 + 0.07 + 0.08 + i * 0.36 + ((x1 - x0 - 0.14) - (count - 1) * 0.36 - 0.16) / 2
        box(cell, CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    box(cell, METAL1, x0 + 0.02, y0, x1 - 0.02, y1)


def ptap_column(cell, x0, y0, x1, y1):
    """Substrate tie running upward, contacted every 0.36 um."""
    box(cell, ACTIV, x0, y0, x1, y1)
    box(cell, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    cx = (x0 + x1) / 2
    for j in range(int((y1 - y0 - 0.3) // 0.36)):
        cy = y0 + 0.15 + j * 0.36
        box(cell, CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    box(cell, METAL1, x0 + 0.02, y0, x1 - 0.02, y1)


def ntap(cell, x0, y0, x1, y1):
    """Well tie: n+ active in the well under Metal1."""
    box(cell, ACTIV, x0, y0, x1, y1)
    cx = (x0 + x1) / 2
    count = int((y1 - y0 - 0.14) // 0.36)
    for j in range(count):
        cy = y0 + 0.15 + j * 0.36 + ((y1 - y0 - 0.14) - (count - 1) * 0.36 - 0.16) / 2
        box(cell, CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    box(cell, METAL1, x0, y0 + 0.02, x1, y1 - 0.02)


def dummy_gates(cell, first, last):
    """Poly lines two pitches beyond a row's end gates, so the end fingers have poly on both sides."""
    pitch = first.gates[1][0] - first.gates[0][0]
    for gate, step in ((first.gates[0], -pitch), (last.gates[-1], pitch)):
        x0 = gate[0] + step * 2
        box(cell, GATPOLY, x0, first.gate_low, x0 + gate[1] - gate[0], first.gate_high)


# ------------------------------------------------------------------------------
# Latch (master orientation, outer edge at x = 0)
# ------------------------------------------------------------------------------
LATCH_WIDTH = 15.6
TAIL = (3.82, 2.0)
CLOCK_Y = 13.25
DATA_Y = 22.45
LOAD_Y = 33.45
TRACK_PAD = 0.55            # clock pad of the track device, outer side
HOLD_PAD = 14.3             # clock pad of the hold device, inner side
IBIAS_PAD = 15.3
BUS_Y = {"ip": 29.65, "in": 30.45, "qp": 32.05, "qn": 32.85}
SHIELD_Y = (28.85, 31.25, 33.65)
CLOCK_LINE_Y = {"gp": 22.2, "gn": 23.0}
VSS_LINE_Y = 0.55
IBIAS_LINE_Y = 1.56
VDD_RAIL_Y = 38.33


def draw_latch(devices):
    """One CML latch with its loads; returns the cell and the x of each bus tap."""
    cell = gdstk.Cell("quaddiv_latch")

    # substrate tie and tail
    ptap(cell, -0.6, 0.3, 14.68, 0.8)
    ptap_column(cell, -0.6, 0.8, -0.1, DATA_Y + 6.0)
    tail = Mos(cell, devices["tail"], *TAIL)
    tail.strap(cell, 0, "bottom")
    tail.strap(cell, 1, "top")
    tail.gate_bar(cell, "bottom", reach=(0.0, IBIAS_PAD + 0.2 - tail.gates[-1][1]))
    via_stack(cell, IBIAS_PAD, tail.gate_low - 0.26, 1, 4)
    box(cell, METAL2, 0.3, 0.2, 14.68, tail.bottom + 0.4)
    for x in (1.0, 4.0, 7.0, 10.0, 13.5):
        via_only(cell, 1, x, 0.55)
        via_stack(cell, x, VSS_LINE_Y, 2, 4)

    # clock pair
    track = Mos(cell, devices["clock"], 3.0, CLOCK_Y)
    hold = Mos(cell, devices["clock"], 9.44, CLOCK_Y)
    dummy_gates(cell, track, hold)
    box(cell, METAL2, 0.3, tail.top - 0.4, 14.68, CLOCK_Y + 0.4)
    for device, pad in ((track, TRACK_PAD), (hold, HOLD_PAD)):
        device.strap(cell, 0, "bottom")
        device.strap(cell, 1, "top")
        left = device.gates[0][0]
        right = device.gates[-1][1]
        reach = (left - pad + 0.2, 0.0) if pad < left else (0.0, pad + 0.2 - right)
        y = device.gate_bar(cell, "top", reach=reach)
        via_stack(cell, pad, y, 1, 3)
        vwire(cell, METAL3, pad, y, CLOCK_LINE_Y["gn"] + 0.35)

    # data pairs: a and b track, c and d hold
    xa, xb, xc, xd = 1.76, 4.80, 7.84, 10.88
    pairs = {}
    for name, x in (("a", xa), ("b", xb), ("c", xc), ("d", xd)):
        pairs[name] = Mos(cell, devices["data"], x, DATA_Y)
        pairs[name].strap(cell, 0, "bottom")
        pairs[name].strap(cell, 1, "top", extend={"a": (0.45, 0.0), "d": (0.0, 0.45)}.get(name, (0.0, 0.0)))
    dummy_gates(cell, pairs["a"], pairs["d"])
    box(cell, METAL2, xa, track.top - 0.4, xb + 2.34, DATA_Y + 0.4)
    box(cell, METAL2, xc, hold.top - 0.4, xd + 2.34, DATA_Y + 0.4)
    top_strap = pairs["a"].top - 0.2
    box(cell, METAL2, xb, top_strap - 0.2, xc + 2.34, top_strap + 0.2)

    bus_low = min(BUS_Y.values()) - 0.35
    bus_high = max(BUS_Y.values()) + 0.35
    taps = {}
    for name in "abcd":
        device = pairs[name]
        x = (device.gates[0][0] + device.gates[-1][1]) / 2
        y = device.gate_bar(cell, "top")
        via_stack(cell, x, y, 1, 3)
        vwire(cell, METAL3, x, y, bus_high)
        taps["gate_" + name] = x
    for name, x in (("out_n_a", xa + 0.25), ("out_n_d", xd + 2.09)):
        via_stack(cell, x, top_strap, 2, 3)
        vwire(cell, METAL3, x, top_strap, bus_high)
        taps[name] = x

    # loads
    load_p = 5.2
    load_n = 9.0
    cell.add(gdstk.Reference(devices["load"], (load_p, LOAD_Y)))
    cell.add(gdstk.Reference(devices["load"], (load_n, LOAD_Y)))
    head_low = LOAD_Y - 0.28
    head_high = LOAD_Y + 4.6 + 0.28
    x_p = 6.8
    via_stack(cell, x_p, top_strap, 2, 3)
    via_stack(cell, x_p, head_low, 1, 3)
    vwire(cell, METAL3, x_p, top_strap, head_low)
    taps["out_p"] = x_p
    x_n = 10.0
    via_stack(cell, x_n, head_low, 1, 3)
    vwire(cell, METAL3, x_n, bus_low, head_low)
    taps["out_n_load"] = x_n
    for x in (load_p + 1.0, load_n + 1.0):
        via_stack(cell, x, head_high, 1, 4, columns=3)

    return cell, taps


def jog_pin(cell, x, y, dx, track_y):
    """Metal1 pad over to Metal3 dx away on Metal2, then up or down to a track."""
    via_stack(cell, x, y, 1, 2)
    hwire(cell, METAL2, y, min(x, x + dx) - 0.195, max(x, x + dx) + 0.195, width=PAD)
    rail_pin_from_m2(cell, x + dx, y, track_y)


def rail_pin_from_m2(cell, x, y, track_y):
    via_stack(cell, x, y, 2, 3)
    vwire(cell, METAL3, x, min(y, track_y) - 0.145, max(y, track_y) + 0.145, width=0.3)
    via_only(cell, 3, x, track_y)


# ------------------------------------------------------------------------------
# Whole divider
# ------------------------------------------------------------------------------
CENTRE = 3.0                # half width of the column between the latches
TRACK_Y = {"vb": -1.6, "vtop": -2.4, "vx": -3.2, "enb": -4.0, "ibias": -4.8,
           "vdd": -5.6, "vss": -6.4, "en": -7.2}
BIAS_Y = -12.5              # active bottom of the bias devices
RES_Y = -13.2               # body bottom of the bias resistors
CAP_Y = -31.0
RISER_X = 0.7


def device_specs():
    return {
        "tail":   ("nmos", {"w": "84u", "l": "0.5u", "ng": "8"}),
        "clock":  ("nmos", {"w": "32u", "l": "0.18u", "ng": "4"}),
        "data":   ("nmos", {"w": "24u", "l": "0.13u", "ng": "4"}),
        "load":   ("rppd", {"w": "2u", "l": "4.6u"}),
        "couple": ("cmim", {"w": "16u", "l": "16u"}),
        "hold":   ("cmim", {"w": "8u", "l": "8u"}),
        "rgate":  ("rhigh", {"w": "0.5u", "l": "3.6u"}),
        "rtop":   ("rhigh", {"w": "0.5u", "l": "5u"}),
        "rbottom": ("rhigh", {"w": "0.5u", "l": "9u"}),
        "lift":   ("nmos", {"w": "1.3u", "l": "0.13u"}),
        "header": ("pmos", {"w": "2u", "l": "0.13u"}),
        "diode":  ("nmos", {"w": "4.67u", "l": "0.5u"}),
        "off":    ("nmos", {"w": "1u", "l": "0.13u"}),
        "inv_p":  ("pmos", {"w": "0.5u", "l": "0.13u"}),
        "inv_n":  ("nmos", {"w": "0.3u", "l": "0.13u"}),
    }


# one-finger devices of the bias row: device, x, source, drain and gate nets, gate pin x
SINGLES = [
    ("header", -5.0,  "vdd", "vtop",  "enb",   -3.4),
    ("lift",   -11.0, "vx",  "vb",    "vb",    -11.8),
    ("diode",  3.5,   "vss", "ibias", "ibias", 5.3),
    ("off",    6.5,   "vss", "ibias", "enb",   7.9),
    ("inv_n",  9.5,   "vss", "enb",   "en",    10.9),
    ("inv_p",  13.5,  "vdd", "enb",   "en",    14.9),
]


def place_singles(top, devices, vias, rows):
    """Place one-finger devices and bring each pin up to its net's track."""
    for name, x, source, drain, gate, gate_x in rows:
        device = Single(top, devices[name], x, BIAS_Y)
        vias[source].append(device.strip_pin(top, "s", TRACK_Y[source]))
        vias[drain].append(device.strip_pin(top, "d", TRACK_Y[drain]))
        vias[gate].append(device.gate_pin(top, gate_x, TRACK_Y[gate]))


def resistor_heads(x0, y0, length):
    """Centres of a resistor's lower and upper Metal1 heads."""
    return (x0 + 0.25, y0 - 0.28), (x0 + 0.25, y0 + length + 0.28)


def draw_bias(top, devices, risers):
    """Clock bias, tail mirror and enable below the latches."""
    vias = {net: [] for net in TRACK_Y}
    for net, x in risers.items():
        vias[net].append(x)

    # gate resistors, mirrored about the riser pair
    for sign, riser in ((-1, -RISER_X), (1, RISER_X)):
        x0 = -2.05 if sign < 0 else 1.55
        top.add(gdstk.Reference(devices["rgate"], (x0, RES_Y)))
        low, high = resistor_heads(x0, RES_Y, 3.6)
        via_stack(top, low[0], low[1], 1, 5)
        hwire(top, METAL5, low[1], min(low[0], riser) - 0.3, max(low[0], riser) + 0.3, width=0.6)
        rail_pin(top, high[0], high[1], TRACK_Y["vb"])
        vias["vb"].append(high[0])

    # clock bias: header, lift diode and resistors
    place_singles(top, devices, vias, SINGLES[:1])
    ntap(top, -6.3, BIAS_Y, -5.8, BIAS_Y + 1.0)
    narrow_stack(top, -6.05, BIAS_Y + 0.5)
    vwire(top, METAL3, -6.05, BIAS_Y + 0.14, TRACK_Y["vdd"] + 0.145, width=0.2)
    via_only(top, 3, -6.05, TRACK_Y["vdd"])
    vias["vdd"].append(-6.05)
    box(top, NWELL, -6.6, BIAS_Y - 0.31, -3.88, BIAS_Y + 2.31)

    top.add(gdstk.Reference(devices["rtop"], (-8.5, RES_Y)))
    low, high = resistor_heads(-8.5, RES_Y, 5.0)
    rail_pin(top, high[0], high[1], TRACK_Y["vb"])
    vias["vb"].append(high[0])
    jog_pin(top, low[0], low[1], 1.0, TRACK_Y["vtop"])
    vias["vtop"].append(low[0] + 1.0)

    place_singles(top, devices, vias, SINGLES[1:2])
    ptap(top, -11.3, -13.6, -9.3, -13.1)
    narrow_stack(top, -9.55, -13.35)
    vwire(top, METAL3, -9.55, -13.71, TRACK_Y["vss"] + 0.145, width=0.2)
    via_only(top, 3, -9.55, TRACK_Y["vss"])
    vias["vss"].append(-9.55)

    top.add(gdstk.Reference(devices["rbottom"], (-14.0, RES_Y)))
    low, high = resistor_heads(-14.0, RES_Y, 9.0)
    rail_pin(top, high[0], high[1], TRACK_Y["vx"])
    vias["vx"].append(high[0])
    jog_pin(top, low[0], low[1], -1.0, TRACK_Y["vss"])
    vias["vss"].append(low[0] - 1.0)

    # tail mirror diode, standby switch and enable inverter
    place_singles(top, devices, vias, SINGLES[2:])
    ntap(top, 12.2, BIAS_Y, 12.7, BIAS_Y + 1.0)
    narrow_stack(top, 12.45, BIAS_Y + 0.5)
    vwire(top, METAL3, 12.45, BIAS_Y + 0.14, TRACK_Y["vdd"] + 0.145, width=0.2)
    via_only(top, 3, 12.45, TRACK_Y["vdd"])
    vias["vdd"].append(12.45)
    box(top, NWELL, 11.9, BIAS_Y - 0.31, 14.62, BIAS_Y + 1.31)
    ptap(top, 3.3, -13.6, 11.0, -13.1)
    narrow_stack(top, 5.9, -13.35)
    vwire(top, METAL3, 5.9, -13.71, TRACK_Y["vss"] + 0.145, width=0.2)
    via_only(top, 3, 5.9, TRACK_Y["vss"])
    vias["vss"].append(5.9)

    # vb hold capacitor: bottom plate on the vss track, top plate over to the vb track
    x0, y0 = 15.5, -13.0
    top.add(gdstk.Reference(devices["hold"], (x0, y0)))
    for x in (16.5, 18.5, 20.5, 22.5):
        via_only(top, 4, x, TRACK_Y["vss"])
        box(top, METAL4, x - 0.2, TRACK_Y["vss"] - 0.2, x + 0.2, TRACK_Y["vss"] + 0.2)
    vias["vss"].append(22.7)
    box(top, TOPMETAL1, x0 + 5.5, y0 + 7.78 - 1.64, x0 + 10.6, y0 + 7.78)
    box(top, TOPMETAL1, x0 + 8.7, y0 + 6.14, x0 + 10.6, TRACK_Y["vb"] + 0.7)
    tv_x = x0 + 9.55
    box(top, METAL5, tv_x - 0.5, TRACK_Y["vb"] - 0.5, tv_x + 0.5, TRACK_Y["vb"] + 0.5)
    box(top, TOPVIA1, tv_x - 0.21, TRACK_Y["vb"] - 0.21, tv_x + 0.21, TRACK_Y["vb"] + 0.21)
    via_only(top, 4, tv_x, TRACK_Y["vb"])
    vias["vb"].append(tv_x)

    # tracks
    for net, y in TRACK_Y.items():
        xs = vias[net]
        hwire(top, METAL4, y, min(xs) - 0.3, max(xs) + 0.3, width=BUS)
    return vias


def draw(devices):
    latch, taps = draw_latch(devices)
    top = gdstk.Cell("quaddiv")
    outer = CENTRE + LATCH_WIDTH
    top.add(gdstk.Reference(latch, (-outer, 0)))
    top.add(gdstk.Reference(latch, (outer, 0), rotation=3.141592653589793, x_reflection=True))

    def master(x):
        return x - outer

    def slave(x):
        return outer - x

    # data buses: each latch's outputs and the other latch's gates
    nets = {
        "ip": [master(taps["gate_d"]), master(taps["out_p"]), slave(taps["gate_a"])],
        "in": [master(taps["gate_c"]), master(taps["out_n_a"]), master(taps["out_n_d"]),
               master(taps["out_n_load"]), slave(taps["gate_b"])],
        "qp": [slave(taps["gate_d"]), slave(taps["out_p"]), master(taps["gate_b"])],
        "qn": [slave(taps["gate_c"]), slave(taps["out_n_a"]), slave(taps["out_n_d"]),
               slave(taps["out_n_load"]), master(taps["gate_a"])],
    }
    span = max(abs(x) for xs in nets.values() for x in xs) + 0.3
    for net, xs in nets.items():
        y = BUS_Y[net]
        hwire(top, METAL4, y, -span, span, width=BUS)
        for x in xs:
            via_only(top, 3, x, y)
        label(top, METAL4, net, -span + 0.3, y)

    # Each line has its complement on one side and a vdd shield on the other.
    # An I line beside a Q line couples the quarter-period edges into each
    # other and moved the spacing by 1.5 deg in the extracted netlist.
    shield_x = span + 0.6
    for y in SHIELD_Y:
        hwire(top, METAL4, y, -shield_x - 0.2, shield_x + 0.2, width=BUS)
        for x in (-shield_x, shield_x):
            via_only(top, 3, x, y)
    for x in (-shield_x, shield_x):
        vwire(top, METAL3, x, min(SHIELD_Y) - 0.145, VDD_RAIL_Y + 0.145)
        via_only(top, 3, x, VDD_RAIL_Y)

    # clock lines from the coupling capacitors' bottom plates
    clock_taps = {"gp": [master(TRACK_PAD), slave(HOLD_PAD)],
                  "gn": [master(HOLD_PAD), slave(TRACK_PAD)]}
    for net, xs in clock_taps.items():
        y = CLOCK_LINE_Y[net]
        hwire(top, METAL4, y, min(xs) - 0.3, max(xs) + 0.3, width=BUS)
        for x in xs:
            via_only(top, 3, x, y)
    couple_x = {"gp": -16.8, "gn": 0.8}
    port = {"gp": "ckp", "gn": "ckn"}
    for net, riser in (("gp", -RISER_X), ("gn", RISER_X)):
        x0 = couple_x[net]
        top.add(gdstk.Reference(devices["couple"], (x0, CAP_Y)))
        vwire(top, METAL5, riser, CAP_Y + 15.0, CLOCK_LINE_Y[net] + 0.3, width=0.6)
        via_only(top, 4, riser, CLOCK_LINE_Y[net])
        label(top, TOPMETAL1, port[net], x0 + 8.0, CAP_Y + 8.0, size=1.0)

    # supplies and tail bias between the latches
    hwire(top, METAL4, VSS_LINE_Y, master(1.0) - 0.3, slave(1.0) + 0.3, width=BUS)
    hwire(top, METAL4, IBIAS_LINE_Y, master(IBIAS_PAD) - 0.3, slave(IBIAS_PAD) + 0.3, width=BUS)
    hwire(top, METAL4, VDD_RAIL_Y, -span - 0.8, span + 0.8, width=0.8)
    label(top, METAL4, "vss", master(1.0), VSS_LINE_Y)
    label(top, METAL4, "ibias", 0.0, IBIAS_LINE_Y)
    label(top, METAL4, "vdd", 0.0, VDD_RAIL_Y)

    feeds = (("vdd", 0.0, VDD_RAIL_Y), ("vss", -2.4, VSS_LINE_Y), ("ibias", 2.4, IBIAS_LINE_Y))
    vias = draw_bias(top, devices, {net: x for net, x, _ in feeds})
    for net, x, y in feeds:
        vwire(top, METAL3, x, TRACK_Y[net] - 0.145, y + 0.145, width=0.3)
        via_only(top, 3, x, y)
        via_only(top, 3, x, TRACK_Y[net])
    label(top, METAL4, "en", max(vias["en"]) + 0.1, TRACK_Y["en"])
    return top


def main():
    devices = kit_devices(device_specs())
    top = draw(devices)
    library = gdstk.Library("quaddiv", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    OUT.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT / "quaddiv.gds"))
    (OUT / "quaddiv_devices.gds").unlink()


if __name__ == "__main__":
    main()
