# SI cell from the kit's PCells: klayout -zz -r layout/si_cell.py
import os
import pya

# sizes, as in the schematic
M1_W, M1_L = 2.0, 20.0
CG_W, CG_L = 18.6, 16.5
SWITCH_W = "0.5u"
DUMMY_W = "0.15u"
SAMPLE_SWITCH_W = "0.6u"
SWITCH_L = "0.45u"
CASCODE_W = "4u"
BIAS_W, BIAS_L = 3.0, 32.0
WELL_W, WELL_L = 9.0, 20.0
SOURCE_L = "12u"
HOLD_CAP = 8
SLOW_N_W, SLOW_N_L = 0.15, 9.0
SLOW_P_W, SLOW_P_L = 0.15, 4.5

OUT = "build/gds/si_cell.gds"
WIDTH = 20.0

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("si_cell")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0),
    "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0),
    "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "nwell": (31, 0), "tgo": (44, 0), "m3pin": (30, 2), "m3text": (30, 25),
}
L = {name: ly.layer(*spec) for name, spec in LAYERS.items()}


def box(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = (round(v / 0.005) * 0.005 for v in (x1, y1, x2, y2))
    top.shapes(L[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, half):
    box(layer, x - half, y - half, x + half, y + half)


def via(name, x, y):
    square(name, x, y, 0.095)


def place(pcell, params, x, y):
    cell = ly.create_cell(pcell, "SG13_dev", {k: str(v) for k, v in params.items()})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


def shapes_of(cell, layer):
    found = set()
    for shape in cell.shapes(L[layer]).each():
        b = shape.dbox
        found.add((b.left, b.bottom, b.right, b.top))
    return sorted(found)


# device rows, tracks and risers
# A row's gates are contacted on its gate side and its source/drain strips
# leave on the other side, so every stub of one channel comes from one row.
class Row:
    def __init__(self, y, gate_side):
        self.y = y
        self.gate_side = gate_side


tracks = {}
riser_points = {}


def channel(name, y0, nets, pitch=0.5):
    tracks[name] = {net: y0 + 0.2 + index * pitch for index, net in enumerate(nets)}
    return y0 + 0.4 + (len(nets) - 1) * pitch


def stub(x, y, channel_name, net):
    yt = tracks[channel_name][net]
    low, high = min(y, yt), max(y, yt)
    if high - low < 0.45:
        if yt > y:
            high = low + 0.45
        else:
            low = high - 0.45
    box("m2", x - 0.1, low - 0.145, x + 0.1, high + 0.145)
    via("v2", x, yt)
    riser_points.setdefault((channel_name, net), []).append(x)


def device(row, pcell, w, l, x, nets, gate_channel, sd_channel, ng=1):
    """nets: strip nets left to right, then the gate net."""
    cell = place(pcell, {"w": w, "l": l, "ng": ng}, x, row.y)
    active = shapes_of(cell, "activ")
    bottom = min(a[1] for a in active) + row.y
    height = max(a[3] for a in active) + row.y
    contacts = shapes_of(cell, "cont")
    strips = [s for s in shapes_of(cell, "m1") if any(c[0] >= s[0] and c[2] <= s[2] for c in contacts)]
    gates = shapes_of(cell, "poly")
    *strip_nets, gate_net = nets
    assert len(strip_nets) == len(strips), (pcell, strips)

    for (sx1, sy1, sx2, sy2), net in zip(strips, strip_nets):
        cx = x + (sx1 + sx2) / 2
        if row.gate_side == "below":
            cy = row.y + sy2 - 0.145
        else:
            cy = row.y + sy1 + 0.145
        box("m1", cx - 0.145, cy - 0.165, cx + 0.145, cy + 0.165)
        via("v1", cx, cy)
        stub(cx, cy, sd_channel, net)

    for gx1, gy1, gx2, gy2 in gates:
        cx = x + (gx1 + gx2) / 2
        half = max(0.15, (gx2 - gx1) / 2)
        if row.gate_side == "below":
            pad_y = bottom - 0.45
            box("poly", x + gx1, pad_y, x + gx2, row.y + gy1)
        else:
            pad_y = height + 0.45
            box("poly", x + gx1, row.y + gy2, x + gx2, pad_y)
        box("poly", cx - half, pad_y - 0.15, cx + half, pad_y + 0.15)
        square("cont", cx, pad_y, 0.08)
        box("m1", cx - 0.15, pad_y - 0.16, cx + 0.15, pad_y + 0.16)
        via("v1", cx, pad_y)
        stub(cx, pad_y, gate_channel, gate_net)
    return cell


def rail(net, y, tap, height=1.0, tap_from=0.7):
    """Supply rail on Metal1 to Metal3 over a substrate or well tap.

    tap_from cuts the tap and Metal1 back, so that a rail can pass over the
    delay chain on Metal2 and Metal3 only."""
    x1, x2 = 0.7, WIDTH - 0.7
    if tap == "ptap1":
        place("ptap1", {"w": f"{x2 - tap_from:.2f}u", "l": "0.78u"}, tap_from, y + 0.11)
    else:
        place("ntap1", {"w": f"{x2 - tap_from:.2f}u", "l": "1u"}, tap_from, y)
    box("m1", tap_from, y, x2, y + height)
    box("m2", x1, y, x2, y + height)
    box("m3", x1, y, x2, y + height)
    count = int((x2 - x1 - 0.6) / 1.0)
    for index in range(count + 1):
        vx = x1 + 0.3 + index * (x2 - x1 - 0.6) / count
        if vx - 0.2 > tap_from:
            via("v1", vx, y + height / 2)
        via("v2", vx, y + height / 2)
    rails.append((net, y + height / 2))


rails = []


def risers(xs):
    """One Metal4 riser per net joins its tracks in every channel and its rails."""
    for net, x in xs.items():
        ys = [tracks[ch][n] for (ch, n) in riser_points if n == net]
        ys += [ry for rnet, ry in rails if rnet == net]
        for (ch, n), points in riser_points.items():
            if n != net:
                continue
            yt = tracks[ch][n]
            xs_track = points + [x]
            track(min(xs_track) - 0.145, max(xs_track) + 0.145, yt)
        ends = extra_riser_ends.get(net, [])
        if len(ys) + len(ends) < 2:
            continue
        box("m4", x - 0.1, min(ys + ends) - 0.145, x + 0.1, max(ys + ends) + 0.145)
        for y in ys:
            via("v3", x, y)


def track(x1, x2, yt):
    if x2 - x1 < 0.75:
        x1, x2 = (x1 + x2) / 2 - 0.375, (x1 + x2) / 2 + 0.375
    box("m3", x1, yt - 0.1, x2, yt + 0.1)


def lone_tracks(riser_x):
    for (ch, net), points in riser_points.items():
        if net in riser_x:
            continue
        yt = tracks[ch][net]
        track(min(points) - 0.145, max(points) + 0.145, yt)


extra_riser_ends = {}


def label(net, channel_name):
    yt = tracks[channel_name][net]
    xs = riser_points[(channel_name, net)] + ([RISER_X[net]] if net in RISER_X else [])
    x1, x2 = min(xs) - 0.145, max(xs) + 0.145
    box("m3pin", x1, yt - 0.1, x2, yt + 0.1)
    top.shapes(L["m3text"]).insert(pya.DText(net, pya.DTrans((x1 + x2) / 2, yt)))


def rail_label(net, y):
    box("m3pin", 0.7, y, WIDTH - 0.7, y + 1.0)
    top.shapes(L["m3text"]).insert(pya.DText(net, pya.DTrans(WIDTH / 2, y + 0.5)))




def mim(x, y, w, l, top_net, island_side, island_x=None):
    """MIM at (x, y) with its top plate brought to a Metal5 island for the top net's riser."""
    place("cmim", {"w": f"{w}u", "l": f"{l}u"}, x, y)
    if island_side == "right":
        ix = x + w + 0.6 + 0.3
        iy = y + 1.17
        box("tm1", x + w - 1.0, iy - 0.82, ix + 1.64, iy + 0.82)
    elif island_side == "left":
        ix = x - 0.6 - 0.3 - 1.64
        iy = y + 1.17
        box("tm1", ix, iy - 0.82, x + 1.0, iy + 0.82)
    else:
        ix = island_x
        iy = y - 0.6 - 0.3 - 0.82
        box("tm1", ix, iy - 0.82, ix + 1.64, y + 1.0)
    box("m5", ix, iy - 0.82, ix + 1.64, iy + 0.82)
    square("tv1", ix + 0.82, iy, 0.21)
    via("v4", ix + 0.82, iy)
    RISER_X[top_net] = ix + 0.82
    extra_riser_ends.setdefault(top_net, []).append(iy)
    # bottom plate to the VSS riser along the plate's lower border
    box("m5", RISER_X["VSS"] - 0.3, y - 0.6, x, y - 0.1)
    via("v4", RISER_X["VSS"], y - 0.3)
    extra_riser_ends.setdefault("VSS", []).append(y - 0.3)


def turned(pcell, w, l, x0, y0):
    """A long device turned so that its length runs up the column; returns its boxes."""
    cell = ly.create_cell(pcell, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": "1"})
    turn = pya.DTrans(pya.DTrans.R90, pya.DVector(x0, y0))
    top.insert(pya.DCellInstArray(cell.cell_index(), turn))
    active = shapes_of(cell, "activ")
    body = turn * pya.DBox(min(a[0] for a in active), min(a[1] for a in active),
                           max(a[2] for a in active), max(a[3] for a in active))
    strips = sorted({(turn * pya.DBox(*m)).center().y for m in shapes_of(cell, "m1")})
    gate = turn * pya.DBox(*shapes_of(cell, "poly")[0])
    pad_x, pad_y = gate.right + 0.42, (body.bottom + body.top) / 2
    box("poly", gate.right, pad_y - 0.2, gate.right + 0.7, pad_y + 0.2)
    square("cont", pad_x, pad_y, 0.08)
    box("m1", pad_x - 0.15, pad_y - 0.16, pad_x + 0.15, pad_y + 0.16)
    return body, strips[0], strips[-1], pad_x, pad_y


def source_to_rail(body, source_y, rail_top):
    box("m1", body.left + 0.3, rail_top - 0.1, body.right - 0.3, source_y)


def diode(body, drain_y, pad_x, pad_y):
    """Gate pad to the drain strip in Metal1, along the device's side."""
    box("m1", pad_x - 0.15, pad_y, pad_x + 0.15, drain_y + 0.08)
    box("m1", body.right - 0.5, drain_y - 0.08, pad_x + 0.15, drain_y + 0.08)


def side_tap(x, y, length, rail_top):
    place("ptap1", {"w": "0.78u", "l": f"{length}u"}, x, y)
    box("m1", x + 0.14, rail_top - 0.1, x + 0.64, y + length - 0.2)


def drain_stubs(body, drain_y, xs, channel_name, net):
    for x in xs:
        box("m1", x - 0.145, drain_y - 0.165, x + 0.145, drain_y + 0.165)
        via("v1", x, drain_y)
        stub(x, drain_y, channel_name, net)


def upright(pcell, w, l, xc, y_end, end):
    """A device turned upright, its active centred on xc, with its lower or
    upper end at y_end; returns its poly and the y of its lower and upper contacts."""
    cell = ly.create_cell(pcell, "SG13_dev", {"w": w, "l": l, "ng": "1"})
    active = shapes_of(cell, "activ")
    x_low, x_high = min(a[0] for a in active), max(a[2] for a in active)
    y_mid = (min(a[1] for a in active) + max(a[3] for a in active)) / 2
    y0 = y_end if end == "lower" else y_end - (x_high - x_low)
    turn = pya.DTrans(pya.DTrans.R90, pya.DVector(xc + y_mid, y0 - x_low))
    top.insert(pya.DCellInstArray(cell.cell_index(), turn))
    poly = [turn * pya.DBox(*b) for b in shapes_of(cell, "poly")]
    contacts = sorted({(turn * pya.DBox(*b)).center().y for b in shapes_of(cell, "cont")})
    return poly, contacts[0], contacts[-1]


def inverter(xc, nmos, pmos, gate_side, reach=None):
    """NMOS below PMOS with their drains meeting across the well edge and their
    gates joined by a poly strip on one side; returns the strip's pad x.
    The strip runs from reach, if given, or else just across the drains."""
    n_poly, n_source, n_drain = upright("nmos", *nmos, xc, CHAIN_N_TOP, "upper")
    p_poly, p_drain, p_source = upright("pmos", *pmos, xc, CHAIN_P_BOTTOM, "lower")

    box("m1", xc - 0.13, n_drain - 0.08, xc + 0.13, p_drain + 0.08)
    box("m1", xc - 0.13, CHAIN_VSS_Y, xc + 0.13, n_source + 0.08)
    box("m1", xc - 0.13, p_source - 0.08, xc + 0.13, CHAIN_VDD_Y + 0.1)

    # The strip keeps 0.08 um from the drain pads, inside the poly's own overhang.
    near, far = xc + gate_side * 0.23, xc + gate_side * 0.8
    y_low = max(b.top for b in n_poly) - 0.3 if reach is None else reach
    y_high = min(b.bottom for b in p_poly) + 0.3
    box("poly", min(near, far), y_low, max(near, far), y_high)
    return xc + gate_side * 0.53


def poly_pad(x, y):
    square("cont", x, y, 0.08)
    box("m1", x - 0.15, y - 0.16, x + 0.15, y + 0.16)


def output_to(xc, pad_x):
    """Drain strip at xc across to the next gate's pad, at the chain's band."""
    box("m1", min(xc, pad_x), CHAIN_BAND - 0.1, max(xc, pad_x), CHAIN_BAND + 0.1)
    poly_pad(pad_x, CHAIN_BAND)


def stack_to_m4(x, y):
    box("m1", x - 0.15, y - 0.16, x + 0.15, y + 0.16)
    via("v1", x, y)
    square("m2", x, y, 0.2)
    via("v2", x, y)
    square("m3", x, y, 0.2)
    via("v3", x, y)


# floorplan: delay and logic at the bottom, M1 and C_G at the top, away from
# them, and the toggle abutting the top edge
RISER_X = {
    "VSS": 0.9, "VDD": 1.4, "sample_b": 9.8, "gate_b": 10.3, "gate": 10.8, "SAMPLE": 12.0,
    "ca": 12.5, "d5": 14.0, "N": 4.0, "delayed": 15.2, "tap": 16.0, "BUSY": 16.6,
}

# The slow delay stages stand upright at the left, each NMOS under its PMOS,
# so that a stage's output is a short Metal1 strip across the well edge and
# its neighbour's gate strip. In rows, their wiring added 9 to 13 fF a node
# and 0.025 % to the settling at slow_cold.
CHAIN_VSS_Y = 0.9
CHAIN_N_TOP = 1.5 + SLOW_N_L + 0.74
CHAIN_BAND = CHAIN_N_TOP + 0.31
CHAIN_P_BOTTOM = CHAIN_N_TOP + 0.62
CHAIN_VDD_Y = CHAIN_P_BOTTOM + SLOW_P_L + 0.74 + 0.6
CHAIN_X = {"tap": 1.9, "d1": 3.7, "d2": 5.3, "d3": 6.9, "d4": 8.5, "d5": 10.1}
CHAIN_RIGHT = 11.2

y = 0.0
rail("VSS", y, "ptap1")
y += 1.4
y = channel("sd_n2", y, ["VSS", "gate_b", "ga_mid"])
row_n2 = Row(y + 0.75, "above")
y = row_n2.y + 0.3 + 0.75
y = channel("g_n2", y, ["SAMPLE", "tap"])
y += 0.3
rail("VSS", y, "ptap1", tap_from=CHAIN_RIGHT)
y += 1.4
y = channel("g_n3", y, ["gate_b", "d5", "tap", "SAMPLE"])
row_n3 = Row(y + 0.75, "below")
y = row_n3.y + 0.3 + 0.75
y = channel("sd_n3", y, ["VSS", "gate", "sample_b"])
y += 0.3
y = channel("sd_n4", y, ["VSS", "sample_b", "BUSY", "delayed"])
row_n4 = Row(y + 0.75, "above")
y = row_n4.y + 0.3 + 0.75
y = channel("g_n4", y, ["delayed", "sample_b", "d5"])

# The rows' well stays 0.69 um clear of the chain's, because joined wells
# leave a notch in the generated buried layer beside the chain's tap (NBL.b).
y = max(y + 0.9, CHAIN_VDD_Y + 2.3)

# logic PMOS rows, the bias sources above them
nwell_bottom = y - 0.3
y = channel("sd_p2", y, ["VDD", "delayed"])
row_p2 = Row(y + 0.75, "above")
y = row_p2.y + 0.3 + 0.75
y = channel("g_p2", y, ["d5"])
y += 0.3
vdd_y = y
rail("VDD", y, "ntap1")
y += 1.6
y = channel("g_p3", y, ["gate_b", "SAMPLE", "delayed", "sample_b"])
row_p3 = Row(y + 0.75, "below")
y = row_p3.y + 0.6 + 0.75
y = channel("sd_p3", y, ["VDD", "gate", "so_mid", "sample_b", "BUSY"])
y += 0.3
y = channel("sd_p1", y, ["VDD", "vw", "gate_b"])
row_p1 = Row(y + 0.75, "above")
y = row_p1.y + 0.3 + 0.75
y = channel("g_p1", y, ["VSS", "SAMPLE", "tap"])
y += 0.3
y = channel("sd_p0", y, ["VDD", "vn"])
row_p0 = Row(y + 0.75, "above")
y = row_p0.y + 0.3 + 0.75
y = channel("g_p0", y, ["VSS"])
nwell_top = y + 0.3
y += 1.2

# delay chain, upright, with the tap and edge inverters at its ends
slow = ((f"{SLOW_N_W}u", f"{SLOW_N_L}u"), (f"{SLOW_P_W}u", f"{SLOW_P_L}u"))
fast = (("0.15u", "0.13u"), ("0.3u", "0.13u"))
pads = {"tap": inverter(CHAIN_X["tap"], *fast, +1), "d5": inverter(CHAIN_X["d5"], *fast, -1)}
sample_y = tracks["g_n2"]["SAMPLE"] - 0.5
for net in ("d1", "d2", "d3", "d4"):
    pads[net] = inverter(CHAIN_X[net], *slow, -1, reach=sample_y - 0.3 if net == "d1" else None)
output_to(CHAIN_X["d1"], pads["tap"])
for net, load in (("d1", "d2"), ("d2", "d3"), ("d3", "d4"), ("d4", "d5")):
    output_to(CHAIN_X[net], pads[load])

poly_pad(pads["d1"], sample_y)
via("v1", pads["d1"], sample_y)
stub(pads["d1"], sample_y, "g_n2", "SAMPLE")
for net in ("tap", "d5"):
    via("v1", CHAIN_X[net], CHAIN_BAND + 0.2)
    stub(CHAIN_X[net], CHAIN_BAND + 0.2, "g_n3", net)

chain_left, chain_right = CHAIN_X["tap"] - 0.3, CHAIN_X["d5"] + 0.3
place("ntap1", {"w": f"{chain_right - chain_left:.2f}u", "l": "1u"}, chain_left, CHAIN_VDD_Y)
box("m1", RISER_X["VDD"] - 0.15, CHAIN_VDD_Y, chain_right, CHAIN_VDD_Y + 1.0)
stack_to_m4(RISER_X["VDD"], CHAIN_VDD_Y + 0.35)
extra_riser_ends["VDD"] = [CHAIN_VDD_Y + 0.35]
box("nwell", chain_left - 0.6, CHAIN_P_BOTTOM - 0.31, chain_right + 0.5, CHAIN_VDD_Y + 1.31)

# gate logic
device(row_n2, "nmos", "0.3u", "0.13u", 11.4, ["gate_b", "ga_mid", "SAMPLE"], "g_n2", "sd_n2")
device(row_n2, "nmos", "0.3u", "0.13u", 13.0, ["ga_mid", "VSS", "tap"], "g_n2", "sd_n2")
device(row_n3, "nmos", "0.15u", "0.13u", 11.4, ["VSS", "gate", "gate_b"], "g_n3", "sd_n3")
device(row_n3, "nmos", "0.15u", "0.13u", 13.0, ["VSS", "sample_b", "SAMPLE"], "g_n3", "sd_n3")
device(row_n4, "nmos", "0.15u", "0.13u", 11.4, ["sample_b", "VSS", "delayed"], "g_n4", "sd_n4")
device(row_n4, "nmos", "0.3u", "0.13u", 13.0, ["VSS", "BUSY", "sample_b"], "g_n4", "sd_n4")
device(row_n4, "nmos", "0.15u", "0.13u", 16.2, ["VSS", "delayed", "d5"], "g_n4", "sd_n4")

device(row_p2, "pmos", "0.3u", "0.13u", 14.5, ["VDD", "delayed", "d5"], "g_p2", "sd_p2")
device(row_p3, "pmos", "0.3u", "0.13u", 12.9, ["VDD", "gate", "gate_b"], "g_p3", "sd_p3")
device(row_p3, "pmos", "0.6u", "0.13u", 14.5, ["VDD", "so_mid", "SAMPLE"], "g_p3", "sd_p3")
device(row_p3, "pmos", "0.6u", "0.13u", 16.1, ["so_mid", "sample_b", "delayed"], "g_p3", "sd_p3")
device(row_p3, "pmos", "0.6u", "0.13u", 17.7, ["VDD", "BUSY", "sample_b"], "g_p3", "sd_p3")
device(row_p1, "pmos", "0.15u", SOURCE_L, 0.9, ["VDD", "vw", "VSS"], "g_p1", "sd_p1")
device(row_p1, "pmos", "0.3u", "0.13u", 14.4, ["VDD", "gate_b", "SAMPLE"], "g_p1", "sd_p1")
device(row_p1, "pmos", "0.3u", "0.13u", 16.0, ["gate_b", "VDD", "tap"], "g_p1", "sd_p1")
device(row_p0, "pmos", "0.15u", SOURCE_L, 0.9, ["VDD", "vn", "VSS"], "g_p0", "sd_p0")
box("nwell", 0.45, nwell_bottom, WIDTH - 0.45, nwell_top)

# cascode bias diode, and the hold capacitors of vw and vn
rail("VSS", y, "ptap1")
rail_top = y + 1.0
y += 1.5
body, source_y, drain_y, pad_x, pad_y = turned("nmosHV", BIAS_W, BIAS_L, 4.0, y)
source_to_rail(body, source_y, rail_top)
diode(body, drain_y, pad_x, pad_y)
side_tap(body.right + 1.6, body.bottom, BIAS_L, rail_top)
mim(8.0, y + 1.0, HOLD_CAP, HOLD_CAP, "vw", "right")
mim(8.0, y + 3.2 + HOLD_CAP, HOLD_CAP, HOLD_CAP, "vn", "left")
bias_drain_y = drain_y
y = body.top + 0.9
y = channel("sd_bn", y, ["vw"])
drain_stubs(body, bias_drain_y, [body.left + 1.0, body.right - 1.0], "sd_bn", "vw")
y += 0.6

# switches in their own well at vn
# The gate switch and its dummy sit at the right, under the g riser, and the
# sample switch at the left under the N riser, so that no track of g runs
# beside N or under the switch drives. Wiring from g to the dummy's gate moved
# the extracted copy by about -0.2 % for each 0.1 fF, and to N by about -0.04 %.
# With the dummy on the inner side of the switch, its gate track stops short of
# the switch and the g riser, and the copy at typical came to -0.08 % in place
# of -0.32 %.
y += 0.4
y = channel("sd_hp", y, ["IREF", "N", "NF", "vn", "g"])
row_hp = Row(y + 0.75, "above")
y = row_hp.y + 0.6 + 0.75
y = channel("g_hp", y, ["sample_b", "gate_b", "gate"])
device(row_hp, "pmosHV", SAMPLE_SWITCH_W, SWITCH_L, 3.0, ["IREF", "N", "sample_b"], "g_hp", "sd_hp")
device(row_hp, "pmosHV", DUMMY_W, SWITCH_L, 12.6, ["g", "g", "gate"], "g_hp", "sd_hp")
device(row_hp, "pmosHV", SWITCH_W, SWITCH_L, 14.9, ["g", "NF", "gate_b"], "g_hp", "sd_hp")
tap_x, tap_y = 6.0, row_hp.y
place("ntap1", {"w": "1u", "l": "1u"}, tap_x, tap_y)
box("m1", tap_x + 0.355, tap_y + 0.335, tap_x + 0.645, tap_y + 0.665)
via("v1", tap_x + 0.5, tap_y + 0.5)
stub(tap_x + 0.5, tap_y + 0.5, "sd_hp", "vn")
box("nwell", 2.0, row_hp.y - 0.9, 17.0, row_hp.y + 1.5)
box("tgo", 2.3, row_hp.y - 0.7, 4.9, row_hp.y + 1.3)
box("tgo", 11.9, row_hp.y - 0.7, 16.8, row_hp.y + 1.3)
y += 1.5

# cascode
y = channel("g_h2", y, ["vw"])
row_h2 = Row(y + 0.75, "below")
y = row_h2.y + 2.0 + 0.75
y = channel("sd_h2", y, ["N", "ca"])
device(row_h2, "nmosHV", CASCODE_W, SWITCH_L, 6.0, ["ca", "N", "ca", "vw"], "g_h2", "sd_h2", ng=2)
y += 0.3
rail("VSS", y, "ptap1")
rail_top = y + 1.0
m1_rail_y = y + 0.5
y += 1.5

# M1 and its well-level replica side by side, both turned to run up the column
body, source_y, drain_y, pad_x, pad_y = turned("nmosHV", WELL_W, WELL_L, 12.0, y)
source_to_rail(body, source_y, rail_top)
diode(body, drain_y, pad_x, pad_y)
side_tap(body.left - 1.6, body.bottom, WELL_L, rail_top)
well_body, well_drain_y = body, drain_y
body, source_y, drain_y, pad_x, pad_y = turned("nmosHV", M1_W, M1_L, 16.0, y)
source_to_rail(body, source_y, rail_top)
via("v1", pad_x, pad_y)
square("m2", pad_x, pad_y, 0.2)
via("v2", pad_x, pad_y)
square("m3", pad_x, pad_y, 0.2)
via("v3", pad_x, pad_y)
RISER_X["g"] = pad_x
extra_riser_ends["g"] = [pad_y]
side_tap(pad_x + 1.2, body.bottom, M1_L, rail_top)
m1_body, m1_drain_y = body, drain_y
y = max(m1_body.top, well_body.top) + 0.9
y = channel("sd_m1", y, ["ca", "vn"])
drain_stubs(m1_body, m1_drain_y, [m1_body.left + 0.5, m1_body.right - 0.5], "sd_m1", "ca")
drain_stubs(well_body, well_drain_y, [well_body.left + 2.0, well_body.right - 2.0], "sd_m1", "vn")
y += 0.6

# C_G over the full plate width, its top plate on g
mim(0.7, y + 0.6 + 2.2, CG_W, CG_L, "g", "below", island_x=RISER_X["g"] - 0.82)
cg_bottom = y + 2.2
box("m5", 0.0, cg_bottom, WIDTH, cg_bottom + CG_L + 1.2)

# N's riser runs on up to the top edge, past M1 and under C_G's VSS plate, to
# meet the toggle's N riser where the toggle abuts this edge, so that N's
# whole route between the two cells lies inside their extractions.
extra_riser_ends["N"] = [cg_bottom + CG_L + 1.2 - 0.145]

risers(RISER_X)
lone_tracks(RISER_X)

# VSS shield left of the g riser, over the reach of the switch drives' risers
# Without it the extraction coupled the g riser to the gate riser 5.8 um away
# across open field, by about 0.04 fF.
shield_x = RISER_X["g"] - 0.9
box("m4", shield_x - 0.1, tracks["sd_hp"]["g"] - 0.6, shield_x + 0.1, m1_rail_y + 0.145)
via("v3", shield_x, m1_rail_y)

# ports
rail_label("VSS", 0.0)
rail_label("VDD", vdd_y)
for net, ch in [("IREF", "sd_hp"), ("N", "sd_hp"), ("NF", "sd_hp"), ("SAMPLE", "g_n2"), ("BUSY", "sd_n4")]:
    label(net, ch)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
