# Sentap core layout

import argparse
from pathlib import Path

import gdstk

# GDS layers of the kit, (layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
LVTN = (125, 44)
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# Tap buffer devices: width um, length um, fingers. Each pmos and the nmos below it share fingers.
TAP_BUFFER = {
    "pinput": (1.2, 0.25, 1),
    "ninput": (1.0, 0.25, 1),
    "ptrue": (2.0, 0.15, 1),
    "ntrue": (1.0, 0.15, 1),
    "ppass": (1.0, 0.15, 1),
    "npass": (0.7, 0.5, 1),
}

# Rules used below, in nm
SD = 290            # source or drain between gates, one contact wide
GATE_GAP = 160      # diffusion edge to the gate strap
STRAP = 330         # gate strap height, a contact and its poly enclosure
EAR = 300           # diffusion edge to the gate contact beside it
LINE = 260          # first and second metal lines that take a via
IMPLANT = 125


def um(value):
    return round(value * 1000)


class Canvas:
    """A gdstk cell drawn in nm."""

    def __init__(self, library, name):
        self.cell = library.new_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """A centred array of square cuts inside a box."""
        columns = max(1, (x1 - x0 + space) // (size + space))
        rows = max(1, (y1 - y0 + space) // (size + space))
        left = x0 + (x1 - x0 - columns * size - (columns - 1) * space) // 2
        bottom = y0 + (y1 - y0 - rows * size - (rows - 1) * space) // 2
        left, bottom = left // 5 * 5, bottom // 5 * 5
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * (size + space), bottom + j * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def place(self, other, x=0, y=0):
        self.cell.add(gdstk.Reference(other.cell, (x / 1000, y / 1000)))

    def label(self, layer, text, x, y):
        number, kind = LABEL[layer]
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=kind))

    # wiring
    def vline(self, layer, x, y0, y1, width=LINE):
        self.box(layer, x - width // 2, y0, x + width // 2, y1)

    def hline(self, layer, y, x0, x1, width=LINE):
        self.box(layer, x0, y - width // 2, x1, y + width // 2)

    def via1(self, x, y):
        self.box(VIA1, x - 75, y - 75, x + 75, y + 75)

    def mcon(self, x, y):
        self.box(MCON, x - 85, y - 85, x + 85, y + 85)

    def stack(self, x, y):
        """Vias from first metal up to third metal, with landing pads."""
        self.via1(x, y)
        self.box(MET1, x - 130, y - 160, x + 130, y + 160)
        self.box(VIA2, x - 100, y - 100, x + 100, y + 100)
        self.box(MET2, x - 185, y - 185, x + 185, y + 185)
        self.box(MET3, x - 200, y - 200, x + 200, y + 200)


class Mos:
    """A MOS with vertical gate fingers, a contact column in every source and drain, and a gate strap.

    The strap joins the fingers above ("top") or below ("bottom") the diffusion, with a contact on
    every finger and local interconnect out to a first-metal gate contact at each ear.
    """

    def __init__(self, canvas, kind, x, y, width, length, fingers, strap="top", ears=("left",), ear=EAR):
        self.kind, self.x, self.y, self.w, self.l, self.nf = kind, x, y, width, length, fingers
        self.right = x + (fingers + 1) * SD + fingers * length
        self.top = y + width
        self.strips = [x + SD // 2 + i * (SD + length) for i in range(fingers + 1)]
        self.gates = [x + SD + i * (SD + length) for i in range(fingers)]
        c = canvas

        # diffusion and source and drain contacts
        c.box(DIFF, x, y, self.right, self.top)
        licons = max(1, (width - 120 + 170) // 340)
        first = y + (width - (2 * licons - 1) * 170) // 2 // 5 * 5
        last = first + (2 * licons - 1) * 170
        for strip in self.strips:
            for n in range(licons):
                c.box(LICON, strip - 85, first + 340 * n, strip + 85, first + 340 * n + 170)
            c.box(LI, strip - 85, first - 80, strip + 85, last + 80)
            c.cuts(MCON, strip - 85, max(y + 60, first - 80), strip + 85, min(self.top - 60, last + 80), 170, 190)
            c.box(MET1, strip - 130, y, strip + 130, self.top)

        # gate fingers and strap
        if strap == "top":
            strap_low = self.top + GATE_GAP
            far = y - 130
        else:
            strap_low = y - GATE_GAP - STRAP
            far = self.top + 130
        self.strap_y = strap_low + STRAP // 2
        centres = [gate + length // 2 for gate in self.gates]
        poly_left = min(self.gates[0], centres[0] - 135)
        poly_right = max(self.gates[-1] + length, centres[-1] + 135)
        for gate in self.gates:
            c.box(POLY, gate, far, gate + length, strap_low + (STRAP if strap == "top" else 0))
        c.box(POLY, poly_left, strap_low, poly_right, strap_low + STRAP)
        for centre in centres:
            c.box(LICON, centre - 85, self.strap_y - 85, centre + 85, self.strap_y + 85)
        c.box(NPC, centres[0] - 185, self.strap_y - 185, centres[-1] + 185, self.strap_y + 185)
        li_left, li_right = centres[0] - 165, centres[-1] + 165
        self.ears = {}
        for side in ears:
            at = x - ear if side == "left" else self.right + ear
            self.ears[side] = at
            li_left, li_right = min(li_left, at - 125), max(li_right, at + 125)
            c.mcon(at, self.strap_y)
            c.box(MET1, at - 130, self.strap_y - 165, at + 130, self.strap_y + 165)
        c.box(LI, li_left, self.strap_y - 85, li_right, self.strap_y + 85)

    def ear(self, side="left"):
        return self.ears[side]


def poly_resistor(canvas, x, y, length):
    """A horizontal high-resistance p+ poly resistor 0.35 um wide, without its implant and marker
    layers. Returns the centres of its two contacts."""
    c, width, head = canvas, 350, 2100
    total = length + 2 * head
    c.box(POLY, x, y, x + total, y + width)
    c.box(POLY_RES, x + head, y, x + head + length, y + width)
    ends = []
    for start in (x + 80, x + head + length + 20):
        c.box(LICON, start, y + 80, start + 2000, y + 270)
        c.box(LI, start - 80, y, start + 2080, y + width)
        c.cuts(MCON, start, y + 90, start + 2000, y + 260, 170, 190)
        c.box(MET1, start - 60, y + 50, start + 2060, y + width - 50)
        ends.append((start + 1000, y + width // 2))
    return ends


def resistor_array(canvas, x, y, length, count, pitch=800):
    """Resistors stacked at one pitch under shared implant, silicide block and marker layers."""
    c, total = canvas, length + 2 * 2100
    ends = [poly_resistor(c, x, y + n * pitch, length) for n in range(count)]
    top = y + (count - 1) * pitch + 350
    c.box(PSDM, x - 110, y - 110, x + total + 110, top + 110)
    c.box(NPC, x - 95, y - 95, x + total + 95, top + 95)
    c.box(RPM, x - 200, min(y - 460, (y + top) // 2 - 635), x + total + 200, max(top + 460, (y + top) // 2 + 635))
    return ends


def write_picture(gds_path, png_path, detail, width=1200):
    """Render a block whole above a detail of it, with the kit's layer colours."""
    import os
    import struct
    import klayout.db as db
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds_path), True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(properties))
    view.max_hier()
    whole = view.active_cellview().cell.dbbox().enlarged(1, 1)
    panels = []
    for box in (whole, db.DBox(*detail)):
        height = max(40, round(width * box.height() / box.width()))
        view.zoom_box(box)
        panels.append(view.get_pixels(width, height).to_bytes())

    # Stack the panels with a white gap between them
    gap = b"\xff" * (4 * width * 8)
    rows = panels[0][8:] + gap + panels[1][8:]
    height = len(rows) // (4 * width)
    lay.PixelBuffer.from_bytes(struct.pack("<II", width, height) + rows).write_png(str(png_path))


# Delay line


class Row:
    """Heights of the delay line's row in nm, from the ground rail up."""

    def __init__(self, buffer):
        self.vss_rail = (0, 1000)
        self.ptap = (295, 705)
        self.foot_low = 1300
        self.foot_top = self.foot_low + 6000
        self.vbn = self.foot_top + GATE_GAP + STRAP // 2
        self.foot_bus = (self.foot_top + 170, self.foot_top + 530)
        switch_low = self.foot_top + 900
        self.n_top = switch_low + 1750
        self.p_low = self.n_top + 2400
        self.n_strap = self.n_top + GATE_GAP + STRAP // 2
        self.p_strap = self.p_low - GATE_GAP - STRAP // 2
        self.tracks = {name: self.n_top + 570 + 420 * n for n, name in enumerate("TXYZ")}
        self.well = self.n_top + 1200
        switch_top = self.p_low + 3500
        self.head_bus = (switch_top + 170, switch_top + 530)
        self.head_low = switch_top + 900
        self.vbp = self.head_low - GATE_GAP - STRAP // 2
        self.head_top = self.head_low + 6000
        self.ntap = (self.head_top + 595, self.head_top + 1005)
        self.vdd_rail = (self.head_top + 300, self.head_top + 1300)
        self.height = self.vdd_rail[1]
        self.sampler_top = self.n_top - max(um(buffer[key][0]) for key in ("ninput", "ntrue", "npass")) - 900


def column(canvas, row, x, p_size, n_size, ears=("left",), n_ears=None):
    """A pmos above the track zone and an nmos below it, their straps facing the zone."""
    (pw, pl, pf), (nw, nl, nf) = p_size, n_size
    p = Mos(canvas, "p", x, row.p_low, um(pw), um(pl), pf, strap="bottom", ears=ears)
    n = Mos(canvas, "n", x, row.n_top - um(nw), um(nw), um(nl), nf, strap="top", ears=ears if n_ears is None else n_ears)
    return p, n


def to_rails(canvas, row, device, strips):
    """Run first-metal stubs from source strips to the rail of the device's kind."""
    for index in strips:
        x = device.strips[index]
        if device.kind == "p":
            canvas.vline(MET1, x, device.top, row.vdd_rail[0] + 100)
        else:
            canvas.vline(MET1, x, row.vss_rail[1] - 100, device.y)


def join(canvas, p, n, strips):
    """Join the pmos and nmos strips across the zone, with a jog at the pmos strap where they differ in length."""
    for index in strips:
        upper, lower = p.strips[index], n.strips[index]
        if upper == lower:
            canvas.vline(MET1, upper, n.top, p.y)
            continue
        canvas.vline(MET1, upper, p.strap_y - 130, p.y)
        canvas.hline(MET1, p.strap_y, min(upper, lower) - 130, max(upper, lower) + 130)
        canvas.vline(MET1, lower, n.top, p.strap_y + 130)


def ear_line(canvas, p, n, side="left"):
    canvas.vline(MET1, p.ear(side), n.strap_y - 165, p.strap_y + 165)
    return p.ear(side)


def bridge_straps(canvas, first, second):
    """Continue one gate strap into the next device's."""
    canvas.box(POLY, first.gates[0], first.strap_y - STRAP // 2, second.gates[-1] + second.l, first.strap_y + STRAP // 2)
    canvas.box(LI, first.gates[0], first.strap_y - 85, second.gates[-1] + second.l, first.strap_y + 85)


def draw_delay_cell(library, row):
    c = Canvas(library, "vcdl_cell")
    t = row.tracks

    # switches
    s1p, s1n = column(c, row, 600, (3, 0.15, 1), (1.5, 0.15, 1))
    s2p, s2n = column(c, row, s1p.right + 600, (3.5, 0.15, 2), (1.75, 0.15, 2))

    # heads and feet
    h1 = Mos(c, "p", 600, row.head_low, 6000, 250, 2, strap="bottom", ears=())
    h2 = Mos(c, "p", h1.right + 400, row.head_low, 6000, 250, 6, strap="bottom", ears=("right",))
    f1 = Mos(c, "n", 600, row.foot_low, 6000, 500, 1, strap="top", ears=())
    f2 = Mos(c, "n", f1.right + 400, row.foot_low, 6000, 500, 3, strap="top", ears=("right",))
    bridge_straps(c, h1, h2)
    bridge_straps(c, f1, f2)
    c.via1(h2.ear("right"), row.vbp)
    c.via1(f2.ear("right"), row.vbn)

    # supplies
    to_rails(c, row, h1, [0, 2])
    to_rails(c, row, h2, [0, 2, 4, 6])
    to_rails(c, row, f1, [0])
    to_rails(c, row, f2, [0, 2])

    # head and foot nodes
    for head, switch, drains, sources in ((h1, s1p, [1], [0]), (h2, s2p, [1, 3, 5], [0, 2])):
        xs = [head.strips[i] for i in drains] + [switch.strips[i] for i in sources]
        c.box(MET1, min(xs) - 130, row.head_bus[0], max(xs) + 130, row.head_bus[1])
        for i in drains:
            c.vline(MET1, head.strips[i], row.head_bus[0], head.y)
        for i in sources:
            c.vline(MET1, switch.strips[i], switch.top, row.head_bus[1])
    for foot, switch, drains, sources in ((f1, s1n, [1], [0]), (f2, s2n, [1, 3], [0, 2])):
        xs = [foot.strips[i] for i in drains] + [switch.strips[i] for i in sources]
        c.box(MET1, min(xs) - 130, row.foot_bus[0], max(xs) + 130, row.foot_bus[1])
        for i in drains:
            c.vline(MET1, foot.strips[i], foot.top, row.foot_bus[1])
        for i in sources:
            c.vline(MET1, switch.strips[i], row.foot_bus[0], switch.y)

    # input, inner node and output
    ear_in = ear_line(c, s1p, s1n)
    c.via1(ear_in, t["T"])
    join(c, s1p, s1n, [1])
    c.via1(s1p.strips[1], t["X"])
    ear_inner = ear_line(c, s2p, s2n)
    c.via1(ear_inner, t["X"])
    c.hline(MET2, t["X"], s1p.strips[1] - 160, ear_inner + 160)
    join(c, s2p, s2n, [1])
    return c, {"in": ear_in, "out": s2p.strips[1], "right": h2.ear("right") + 600}


def draw_tap_buffer(library, row, sizes):
    c = Canvas(library, "tap_buffer")
    t = row.tracks
    for p_key, n_key in (("pinput", "ninput"), ("ptrue", "ntrue"), ("ppass", "npass")):
        assert sizes[p_key][2] == sizes[n_key][2] in (1, 2), "a column's pmos and nmos have one or two fingers each"

    # input inverter
    ap, an = column(c, row, 0, sizes["pinput"], sizes["ninput"])
    to_rails(c, row, ap, range(0, ap.nf + 1, 2))
    to_rails(c, row, an, range(0, an.nf + 1, 2))
    join(c, ap, an, range(1, ap.nf + 1, 2))
    c.via1(ear_line(c, ap, an), t["T"])
    c.via1(an.strips[1], t["X"])

    # output inverter
    bp, bn = column(c, row, max(ap.right, an.right) + 600, sizes["ptrue"], sizes["ntrue"])
    to_rails(c, row, bp, range(0, bp.nf + 1, 2))
    to_rails(c, row, bn, range(0, bn.nf + 1, 2))
    join(c, bp, bn, range(1, bp.nf + 1, 2))
    c.via1(ear_line(c, bp, bn), t["X"])

    # Tie the pass gate's pmos to ground and its nmos to the supply with first-metal lines
    # beside the column, since no rail of that kind runs near either strap.
    cp, cn = column(c, row, max(bp.right, bn.right) + 600, sizes["ppass"], sizes["npass"], ears=("left",), n_ears=("right",))
    join(c, cp, cn, range(cp.nf + 1))
    c.vline(MET1, cp.ear("left"), row.vss_rail[1] - 100, cp.strap_y + 165)
    c.vline(MET1, cn.ear("right"), cn.strap_y - 165, row.vdd_rail[0] + 100)
    passed = list(range(0, cp.nf + 1, 2))
    for index in passed:
        c.via1(cn.strips[index], t["X"])
    c.hline(MET2, t["X"], an.strips[1] - 160, cn.strips[passed[-1]] + 160)
    right = max(cp.right, cn.right, cn.ear("right") - EAR)
    return c, {"d": bp.strips[1], "db": cp.strips[1], "d_zone": bn.strips[1], "db_zone": cn.strips[1],
               "pitch": right + 1100, "b_n": bn, "c_n": cn,
               "d_height": bp.w, "db_height": cp.w}


def draw_inverter(library, row, name, p_size, n_size, track):
    """An inverter column whose gate is reached on one track of the zone."""
    c = Canvas(library, name)
    p, n = column(c, row, 0, p_size, n_size)
    to_rails(c, row, p, list(range(0, p.nf + 1, 2)))
    to_rails(c, row, n, list(range(0, n.nf + 1, 2)))
    join(c, p, n, list(range(1, p.nf + 1, 2)))
    c.via1(ear_line(c, p, n), row.tracks[track])
    return c, {"out": p.strips[1], "right": p.right, "height": p.w}


def draw_sampler(canvas, row, x_ear, side):
    """A sampler's input nmos whose gate contact sits under the output strip above it."""
    width = 1000

    # Under an output nmos, sit 295 nm from the ear so that the replica's source lands under that nmos's source.
    ear = 295 if side == "right" else EAR
    x = x_ear - ear - 730 if side == "right" else x_ear + ear
    device = Mos(canvas, "n", x, row.sampler_top - width, width, 150, 1, strap="top", ears=(side,), ear=ear)
    to_rails(canvas, row, device, [0, 1])
    return device


def draw_bias(library, row):
    c = Canvas(library, "vcdl_bias")
    t = row.tracks

    # pmos mirror and diode interleaved in one diffusion: supply, vbn, supply, vbp, supply, twice
    pmos = Mos(c, "p", 850, row.p_low, 4000, 250, 8, strap="bottom", ears=("left",))
    to_rails(c, row, pmos, [0, 2, 4, 6, 8])
    c.vline(MET1, pmos.ear("left"), t["X"] - 160, pmos.strap_y + 165)
    c.via1(pmos.ear("left"), t["X"])
    for index in (3, 7):
        c.vline(MET1, pmos.strips[index], t["X"] - 160, row.vbp + 165)
        c.via1(pmos.strips[index], t["X"])
        c.via1(pmos.strips[index], row.vbp)

    # join the mirror's two drains on the free track
    c.vline(MET1, pmos.strips[5], t["Z"] - 160, pmos.y)
    for index in (1, 5):
        c.via1(pmos.strips[index], t["Z"])
    c.hline(MET2, t["Z"], pmos.strips[1] - 160, pmos.strips[5] + 160)

    # nmos diode under the mirror's drain
    ndiode = Mos(c, "n", pmos.strips[1] - 935, row.n_top - 2500, 2500, 500, 4, strap="top", ears=("right",))
    c.vline(MET1, pmos.strips[1], ndiode.top, pmos.y)
    c.vline(MET1, ndiode.strips[3], ndiode.top, ndiode.strap_y)
    c.hline(MET1, ndiode.strap_y, ndiode.strips[1] - 130, ndiode.ear("right") + 130)
    c.vline(MET1, ndiode.strips[1], row.vbn - 165, ndiode.y)
    c.via1(ndiode.strips[1], row.vbn)
    to_rails(c, row, ndiode, [0, 2, 4])

    # floor device, gate tied to the supply
    floor = Mos(c, "n", pmos.right + 750, row.n_top - 1680, 1680, 8000, 2, strap="top", ears=("left",))
    c.vline(MET1, floor.ear("left"), floor.strap_y - 165, row.vdd_rail[0] + 100)
    c.vline(MET1, floor.strips[1], floor.y, t["X"] + 160)
    c.via1(floor.strips[1], t["X"])
    to_rails(c, row, floor, [0, 2])

    # input device
    xinput = Mos(c, "n", floor.right + 400, row.n_top - 4000, 4000, 500, 8, strap="top", ears=("right",))
    for index in (1, 3, 5, 7):
        c.vline(MET1, xinput.strips[index], xinput.top, t["X"] + 160)
        c.via1(xinput.strips[index], t["X"])
    c.hline(MET2, t["X"], pmos.ear("left") - 160, xinput.strips[7] + 160)
    vctrl = xinput.ear("right")
    c.vline(MET1, vctrl, xinput.strap_y - 165, t["Y"] + 160)
    c.via1(vctrl, t["Y"])

    # Keep the resistors' marker 0.49 um below the n implant, which the kit's rules ask of n+ areas,
    # and that implant 0.125 um beyond the input device. Start the arrays clear of the floor's
    # ground stub, and space them 1.3 um apart so that their markers keep 0.84 um between them.
    n_implant = xinput.y - IMPLANT
    low = n_implant - 490 - 460 - 350 - 3 * 800
    first = floor.right + 300
    arrays = [resistor_array(c, x, low, 4000, 4) for x in (first, first + 4000 + 2 * 2100 + 1300)]
    bus = xinput.y - 370
    c.hline(MET1, bus, xinput.strips[0] - 130, arrays[1][0][0][0] + 130)
    for index in (0, 2, 4, 6, 8):
        c.vline(MET1, xinput.strips[index], bus, xinput.y)
    for ends in arrays:
        c.vline(MET1, ends[0][0][0], ends[0][0][1], bus)
        c.vline(MET1, ends[0][1][0], row.vss_rail[1] - 100, ends[-1][1][1])
    right = max(arrays[1][0][1][0] + 2000, vctrl + 800)
    return c, {"vctrl": vctrl, "right": right, "n_implant": n_implant}


def rails(canvas, row, left, right):
    """Supply rails over their substrate and well taps."""
    c = canvas
    for (low, high), (tap_low, tap_high), implant in ((row.vss_rail, row.ptap, PSDM), (row.vdd_rail, row.ntap, NSDM)):
        c.box(MET1, left, low, right, high)
        c.box(TAP, left + 200, tap_low, right - 200, tap_high)
        c.box(LI, left + 200, tap_low, right - 200, tap_high)
        c.box(implant, left + 75, tap_low - IMPLANT, right - 75, tap_high + IMPLANT)
        c.cuts(LICON, left + 320, tap_low + 120, right - 320, tap_high - 120, 170, 170)
        c.cuts(MCON, left + 320, tap_low + 120, right - 320, tap_high - 120, 170, 190)


def port_up(canvas, row, name, x, y):
    """Take a first-metal strip up to a third-metal port at the top edge."""
    canvas.stack(x, y)
    canvas.vline(MET3, x, y - 200, row.height, width=400)
    canvas.label(MET3, name, x, row.height - 200)


def draw_vcdl(library, buffer=TAP_BUFFER):
    row = Row(buffer)
    t = row.tracks
    cell, cell_at = draw_delay_cell(library, row)
    tap_buffer, buffer_at = draw_tap_buffer(library, row, buffer)
    pfd_load, pfd_at = draw_inverter(library, row, "vcdl_pfd_load", (0.84, 0.15, 1), (0.42, 0.15, 1), "Y")
    clock, clock_at = draw_inverter(library, row, "vcdl_clock_inverter", (2.0, 0.15, 2), (1.0, 0.15, 2), "Z")
    bias, bias_at = draw_bias(library, row)
    top = Canvas(library, "vcdl")

    # slice plan, the same for every tap
    first = cell_at["right"]
    buffers = [first + n * buffer_at["pitch"] for n in range(3)]
    pfd_x = buffers[2] + buffer_at["pitch"]
    clock_x = pfd_x + pfd_at["right"] + 600
    pitch = clock_x + clock_at["right"] + 200
    margin = 500
    slices = [margin + k * pitch for k in range(18)]
    bias_x = slices[17] + first
    width = bias_x + bias_at["right"]

    # delay cells with their taps' loads
    for k, x in enumerate(slices):
        top.place(cell, x)
        top.via1(x + cell_at["out"], t["T"])
        if k == 17:
            top.hline(MET2, t["T"], x + cell_at["out"] - 160, x + cell_at["out"] + 160)
            break
        for b in buffers:
            top.place(tap_buffer, x + b)
        if k not in (0, 16):
            top.place(pfd_load, x + pfd_x)
        top.place(clock, x + clock_x)

        # tap wire to the next cell's input
        top.hline(MET2, t["T"], x + cell_at["out"] - 160, x + pitch + cell_at["in"] + 160)

        # third buffer to the phase detector load and the clock inverter
        third = x + buffers[2]
        if k in (0, 16):
            port_up(top, row, "pfd_ref" if k == 0 else "pfd_fb", third + buffer_at["d"], row.p_low + min(500, buffer_at["d_height"] // 2))
        else:
            top.via1(third + buffer_at["d_zone"], t["Y"])
            top.hline(MET2, t["Y"], third + buffer_at["d_zone"] - 160, x + pfd_x - EAR + 160)
        top.via1(third + buffer_at["db_zone"], t["Z"])
        top.hline(MET2, t["Z"], third + buffer_at["db_zone"] - 160, x + clock_x - EAR + 160)
        if k in (0, 8):
            port_up(top, row, f"clk{k}", x + clock_x + clock_at["out"], row.p_low + min(500, clock_at["height"] // 2))

        # sampler outputs, or the samplers' replicas on the last tap
        for n, kind in enumerate(("start", "stop")):
            b = x + buffers[n]
            if k < 16:
                port_up(top, row, f"{kind}_d{k}", b + buffer_at["d"], row.p_low + min(500, buffer_at["d_height"] // 2))
                port_up(top, row, f"{kind}_db{k}", b + buffer_at["db"], row.p_low + min(500, buffer_at["db_height"] // 2))
                continue
            ntrue, npass = buffer_at["b_n"], buffer_at["c_n"]
            assert ntrue.nf == 1 and ntrue.l == 150, "the replicas sit under a one-finger output nmos"
            d = draw_sampler(top, row, b + ntrue.strips[1], "right")
            top.vline(MET1, b + ntrue.strips[1], d.strap_y - 165, row.n_top - ntrue.w)
            db = draw_sampler(top, row, b + npass.strips[1], "left")
            top.vline(MET1, b + npass.strips[1], db.strap_y - 165, row.n_top - npass.w)

            # Name the last tap's pairs, which the start and stop sides would otherwise swap in
            # the extracted netlist, so that benches can probe them.
            top.label(MET1, f"{kind}_d16", b + ntrue.strips[1], (d.strap_y + row.n_top - ntrue.w) // 2)
            top.label(MET1, f"{kind}_db16", b + npass.strips[1], (db.strap_y + row.n_top - npass.w) // 2)

    # line input
    top.hline(MET2, t["T"], 0, slices[0] + cell_at["in"] + 160)
    top.label(MET2, "clk_in", 100, t["T"])

    # bias and its lines
    top.place(bias, bias_x)
    top.hline(MET2, t["Y"], bias_x + bias_at["vctrl"] - 160, width)
    top.label(MET2, "vctrl", width - 100, t["Y"])
    for name, y in (("vbn", row.vbn), ("vbp", row.vbp)):
        top.hline(MET2, y, 0, width)
        top.label(MET2, name, width - 100, y)

    # supplies, wells and implants
    rails(top, row, 0, width)
    top.label(MET1, "vss", 100, sum(row.vss_rail) // 2)
    top.label(MET1, "vdd", 100, sum(row.vdd_rail) // 2)
    top.box(NWELL, 0, row.well, width, row.height)
    top.box(PSDM, 0, row.well, width, row.ntap[0] - IMPLANT)
    top.box(NSDM, 0, row.ptap[1] + IMPLANT, bias_x, row.well)
    top.box(NSDM, bias_x, bias_at["n_implant"], width, row.well)
    return top, (0, -0.5, (margin + 2 * pitch) / 1000, (row.height + 500) / 1000)


# Charge pump

# Loop capacitor units as in loop_cap.spice, and pump_buffer's compensation capacitor, side in um
LOOP_UNIT = 7.5
LOOP_COUNT = 4
COMP_UNIT = 10.0
CAP_GAP = 1000

# Zone tracks from the bottom up, the nmos row's own nets first and the pmos row's own nets last.
# A pmos drop and an nmos drop at one x need their tracks two apart, so vctrl and dummy are split.
# A quiet track lies between each switch drive and its complement, which would otherwise couple
# 4 fF that switches twice over.
PUMP_TRACKS = [
    "floor_n", "vbn", "dn_ref_low", "dn_low", "tail_n", "dn_common", "dn", "ref_p",
    "dnb", "casp", "casn", "dn_ref", "pbias", "n_load", "vctrl", "p_load", "dummy",
    "up_common", "up_high", "dn_copy", "tail_p", "up", "rst_n", "upb",
]


class Zone:
    """Second-metal tracks between the rows, one a net, each reached by first-metal drops with a via."""

    def __init__(self, canvas, bottom, nets):
        self.canvas = canvas
        self.y = {net: bottom + 420 * n for n, net in enumerate(nets)}
        self.top = bottom + 420 * (len(nets) - 1)
        self.reach = {net: [] for net in nets}
        self.drops = []

    def drop(self, net, x, edge):
        y = self.y[net]
        low, high = (edge, y + 160) if edge < y else (y - 160, edge)
        for other, at, other_low, other_high in self.drops:
            clear = other == net or abs(at - x) >= 400 or other_high + 140 <= low or high + 140 <= other_low
            assert clear, f"the drop of {net} at x {x} meets the drop of {other} at x {at}"
        self.drops.append((net, x, low, high))
        self.canvas.vline(MET1, x, low, high)

        # Merge a drop that lands beside another of its net, and share that one's via.
        near = [at for at in self.reach[net] if abs(at - x) < 400]
        for at in near:
            self.canvas.box(MET1, min(at, x), y - 160, max(at, x), y + 160)
        if not any(abs(at - x) < 320 for at in near):
            self.canvas.via1(x, y)
        self.reach[net].append(x)

    def extend(self, net, x):
        self.reach[net].append(x)

    def finish(self):
        for net, xs in self.reach.items():
            assert xs, f"nothing reaches the track of {net}"
            self.canvas.hline(MET2, self.y[net], min(xs) - 160, max(xs) + 160)


def tie(canvas, zone, row, device, nets, gate=None):
    """Take each strip to its rail or its track, and the gate ears to the gate's track."""
    for x, net in zip(device.strips, nets, strict=True):
        if net == "vdd":
            canvas.vline(MET1, x, device.top, row.vdd_rail[0] + 100)
        elif net == "vss":
            canvas.vline(MET1, x, row.vss_rail[1] - 100, device.y)
        else:
            zone.drop(net, x, device.y if device.kind == "p" else device.top)
    for at in device.ears.values():
        zone.drop(gate, at, device.strap_y)


def interdigitated(canvas, kind, x, y, width, length, pattern):
    """Units of two fingers for each letter of pattern, with letters that repeat drawn as one unit,
    on one bridged gate strap. Returns the units."""
    units, at = [], x
    strap = "bottom" if kind == "p" else "top"
    groups = []
    for letter in pattern:
        if groups and groups[-1][0] == letter:
            groups[-1][1] += 2
        else:
            groups.append([letter, 2])
    for n, (letter, fingers) in enumerate(groups):
        unit = Mos(canvas, kind, at, y, width, length, fingers, strap=strap, ears=("left",) if n == 0 else ())
        unit.letter = letter
        units.append(unit)
        at = unit.right + 400
    bridge_straps(canvas, units[0], units[-1])
    return units


def mim(canvas, x, y, side):
    """A MIM unit: capm over the bottom plate, and a via3 array up to a fourth-metal top plate of its size."""
    canvas.box(CAPM, x, y, x + side, y + side)
    canvas.cuts(VIA3, x + 300, y + 300, x + side - 300, y + side - 300, 200, 200)
    canvas.box(MET4, x, y, x + side, y + side)


def riser(canvas, x, y, plate_edge):
    """Bring a top plate down to a track: fourth metal out to a third-metal island, via2 to the track."""
    canvas.hline(MET4, y + 500, min(x, plate_edge) - 200, max(x, plate_edge) + 200, width=400)
    canvas.box(VIA3, x - 100, y + 400, x + 100, y + 600)
    canvas.box(MET3, x - 200, y - 200, x + 200, y + 700)
    canvas.box(VIA2, x - 100, y - 100, x + 100, y + 100)
    canvas.box(MET2, x - 185, y - 140, x + 185, y + 140)


class PumpRow:
    """Heights of the charge pump in nm, from the ground rail up."""

    def __init__(self):
        self.vss_rail = (0, 1000)
        self.ptap = (295, 705)
        self.n_low = 1300
        self.track_low = 4100
        self.p_low = self.track_low + 420 * (len(PUMP_TRACKS) - 1) + 790
        self.p_top = self.p_low + 4000
        self.ntap = (self.p_top + 595, self.p_top + 1005)
        self.vdd_rail = (self.p_top + 300, self.p_top + 1300)
        self.height = self.vdd_rail[1]


def draw_charge_pump(library, loop_unit=LOOP_UNIT, loop_count=LOOP_COUNT):
    c = Canvas(library, "charge_pump")
    row = PumpRow()
    zone = Zone(c, row.track_low, PUMP_TRACKS)
    p_top, n_low = row.p_top, row.n_low

    # risers left of the bottom plate
    supply_x, dummy_x = 400, 1100
    sheet_left = dummy_x + 1500

    # pmos sources, xup_src interdigitated with xdn_copy about the casn bias
    x = 1300
    casp_diode = Mos(c, "p", x, p_top - 1000, 1000, 500, 1, strap="bottom")
    tie(c, zone, row, casp_diode, ["vdd", "casp"], "casp")
    x = casp_diode.right + 600
    sources = Mos(c, "p", x, p_top - 2000, 2000, 500, 14, strap="bottom")
    tie(c, zone, row, sources, ["vdd", "ref_p", "vdd", "up_high", "vdd", "dn_copy", "vdd", "casn",
                                "vdd", "dn_copy", "vdd", "up_high", "vdd", "ref_p", "vdd"], "ref_p")

    # pmos cascodes, xup_casc (a) about xdn_copy_c (b)
    x = sources.right + 600
    cascodes = interdigitated(c, "p", x, p_top - 2000, 2000, 500, "abba")
    for unit in cascodes:
        source, drain = ("up_high", "up_common") if unit.letter == "a" else ("dn_copy", "dn_ref")
        tie(c, zone, row, unit, [source, drain] * (unit.nf // 2) + [source], "casp")

    # up steering pair, drawn alike
    x = cascodes[-1].right + 600
    for gate, drain in (("upb", "vctrl"), ("up", "dummy")):
        switch = Mos(c, "p", x, p_top - 2000, 2000, 150, 2, strap="bottom")
        tie(c, zone, row, switch, ["up_common", drain, "up_common"], gate)
        x = switch.right + 600

    # reset
    reset = Mos(c, "p", x, p_top - 2000, 2000, 500, 1, strap="bottom")
    tie(c, zone, row, reset, ["vdd", "vctrl"], "rst_n")
    x = reset.right + 600

    # buffer's pmos bias and tail
    tail = Mos(c, "p", x, p_top - 2000, 2000, 500, 6, strap="bottom")
    tie(c, zone, row, tail, ["vdd", "tail_p", "vdd", "pbias", "vdd", "tail_p", "vdd"], "pbias")
    x = tail.right + 600

    # buffer's pmos pair
    for gate, drain in (("vctrl", "p_load"), ("dummy", "dummy")):
        pair = Mos(c, "p", x, p_top - 4000, 4000, 500, 4, strap="bottom")
        tie(c, zone, row, pair, ["tail_p", drain, "tail_p", drain, "tail_p"], gate)
        x = pair.right + 600

    # buffer's pmos mirror load
    load = Mos(c, "p", x, p_top - 2000, 2000, 1500, 6, strap="bottom")
    tie(c, zone, row, load, ["n_load", "vdd", "n_load", "vdd", "dummy", "vdd", "dummy"], "n_load")
    c.box(LVTN, load.x - 180, load.y - 180, load.right + 180, load.top + 180)
    p_right = load.right

    # floor mirror and cell copies
    x = 1300
    floor = Mos(c, "n", x, n_low, 500, 1000, 4, strap="top")
    tie(c, zone, row, floor, ["ref_p", "vss", "floor_n", "vss", "casp"], "floor_n")
    x = floor.right + 600
    copies = Mos(c, "n", x, n_low, 500, 500, 2, strap="top")
    tie(c, zone, row, copies, ["ref_p", "vss", "casp"], "vbn")
    x = copies.right + 600
    casn_diode = Mos(c, "n", x, n_low, 420, 600, 1, strap="top")
    tie(c, zone, row, casn_diode, ["vss", "casn"], "casn")
    x = casn_diode.right + 600

    # nmos cascodes, xdn_ref_c (a) about xdn_casc (b)
    n_cascodes = interdigitated(c, "n", x, n_low, 1000, 500, "abba")
    for unit in n_cascodes:
        source, drain = ("dn_ref_low", "dn_ref") if unit.letter == "a" else ("dn_low", "dn_common")
        tie(c, zone, row, unit, [source, drain] * (unit.nf // 2) + [source], "casn")
    x = n_cascodes[-1].right + 600

    # down mirror, xdn_ref (a) about xdn_src (b), flanked by the buffer's bias and tails
    mirror = Mos(c, "n", x, n_low, 1000, 500, 20, strap="top")
    drains = ["tail_n", "tail_n", "pbias", "dn_ref_low", "dn_low", "dn_low", "dn_ref_low", "pbias", "tail_n", "tail_n"]
    tie(c, zone, row, mirror, ["vss"] + [net for drain in drains for net in (drain, "vss")], "dn_ref")
    x = mirror.right + 600

    # down steering pair, drawn alike
    for gate, drain in (("dn", "vctrl"), ("dnb", "dummy")):
        switch = Mos(c, "n", x, n_low, 1000, 150, 2, strap="top")
        tie(c, zone, row, switch, ["dn_common", drain, "dn_common"], gate)
        x = switch.right + 600

    # buffer's nmos pair and its mirror load
    for gate, drain in (("vctrl", "n_load"), ("dummy", "dummy")):
        pair = Mos(c, "n", x, n_low, 2000, 500, 4, strap="top")
        tie(c, zone, row, pair, ["tail_n", drain, "tail_n", drain, "tail_n"], gate)
        x = pair.right + 600
    load = Mos(c, "n", x, n_low, 1500, 1500, 4, strap="top")
    tie(c, zone, row, load, ["vss", "p_load", "vss", "dummy", "vss"], "p_load")
    devices_right = max(p_right, load.right)

    # Draw the floor resistor as three straight segments in series below the ground rail. Each
    # further segment adds one end resistance, and three come out 0.7% above the schematic.
    ends = resistor_array(c, 0, -2710, 50000, 3)
    c.vline(MET1, ends[0][1][0], ends[0][1][1], ends[1][1][1], width=400)
    c.vline(MET1, ends[1][0][0], ends[1][0][1], ends[2][0][1], width=400)
    end_x, floor_y = ends[2][1]

    # Run the riser up beside the device rows, jogging right below the ground rail if they reach
    # past the resistor's end.
    floor_x = max(end_x, devices_right + 800)
    c.box(MET1, end_x - 165, floor_y - 160, floor_x + 165, floor_y + 160)
    c.via1(floor_x, floor_y)
    c.vline(MET2, floor_x, floor_y - 160, zone.y["floor_n"])
    zone.extend("floor_n", floor_x)

    # Lay the compensation and loop units over the zone. The pump under them keeps to first and
    # second metal, since other third metal must stay 1.2 um from the bottom plate.
    middle = (row.track_low + zone.top) // 2
    comp, unit = um(COMP_UNIT), um(loop_unit)
    comp_x = sheet_left + 140
    mim(c, comp_x, middle - comp // 2, comp)
    loops = [comp_x + comp + CAP_GAP + n * (unit + CAP_GAP) for n in range(loop_count)]
    for x in loops:
        mim(c, x, middle - unit // 2, unit)
    vctrl_y = zone.y["vctrl"]
    assert middle - unit // 2 + 300 < vctrl_y + 300 < middle + unit // 2 - 300, "the vctrl riser misses the loop units"
    c.box(MET4, loops[0], middle - unit // 2, loops[-1] + unit, middle + unit // 2)
    sheet_right = loops[-1] + unit + 140
    c.box(MET3, sheet_left, 0, sheet_right, middle + max(comp, unit) // 2 + 140)

    # top plates down to their tracks outside the bottom plate
    riser(c, dummy_x, zone.y["dummy"], comp_x)
    zone.extend("dummy", dummy_x)
    vctrl_x = sheet_right + 1500
    riser(c, vctrl_x, vctrl_y, loops[-1] + unit)
    zone.extend("vctrl", vctrl_x)

    # bottom plate to the ground rail
    for x in range(sheet_left + 500, sheet_right - 400, 4000):
        if abs(x - floor_x) > 800:
            c.stack(x, sum(row.vss_rail) // 2)

    # supply to the resistor on third metal
    c.stack(supply_x, sum(row.vdd_rail) // 2)
    c.stack(supply_x, ends[0][0][1])
    c.vline(MET3, supply_x, ends[0][0][1], sum(row.vdd_rail) // 2, width=400)

    # ports
    # Label the switch drives beside their own gates, so that their tracks stay short. Long
    # tracks loaded the down drive 10 fF more than the schematic, and the loop locked the
    # line 240 ps short.
    width = max(vctrl_x + 200, floor_x + 1100, devices_right + 600) + 300
    for name in ("up", "upb", "dn", "dnb"):
        c.label(MET2, name, min(zone.reach[name]), zone.y[name])
    for name in ("rst_n", "vbn"):
        zone.extend(name, 200)
        c.label(MET2, name, 200, zone.y[name])
    c.label(MET2, "vctrl", vctrl_x, vctrl_y)
    zone.finish()

    # supplies, wells and implants
    well = row.p_low - 600
    rails(c, row, 0, width)
    c.label(MET1, "vss", 300, sum(row.vss_rail) // 2)
    c.label(MET1, "vdd", 300, sum(row.vdd_rail) // 2)
    c.box(NWELL, 0, well, width, row.height)
    c.box(PSDM, 0, well, width, row.ntap[0] - IMPLANT)
    c.box(NSDM, 0, row.ptap[1] + IMPLANT, width, well)
    return c, (0, -3.3, 24, row.height / 1000)


def main():
    parser = argparse.ArgumentParser(description="Draw the Sentap core blocks")
    parser.add_argument("--out", default="build/layout", help="folder for the GDS files")
    parser.add_argument("--pictures", default="", help="folder for PNG pictures of the blocks; doc holds the committed ones")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, draw in (("vcdl", draw_vcdl), ("charge_pump", draw_charge_pump)):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        top, detail = draw(library)
        path = out / f"{name}.gds"
        library.write_gds(path)
        (x0, y0), (x1, y1) = top.cell.bounding_box()
        print(f"wrote {path}: {x1 - x0:.2f} um by {y1 - y0:.2f} um")
        if args.pictures:
            picture = Path(args.pictures) / f"layout_{name}.png"
            write_picture(path, picture, detail)
            print(f"wrote {picture}")


if __name__ == "__main__":
    main()
