# Column cascode with its P pair, from the kit's PCells: klayout -zz -r layout/col_cascode.py
import os
import pya

# sinks of the bias branches, upright along the column
SINK_W, SINK_L = "0.15u", "40u"

OUT = "build/gds/col_cascode.gds"
WIDTH = 20.0

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("col_cascode")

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
    sinks on Metal2 and Metal3 only."""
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


def sink(xc, drain_net, channel_name):
    """An upright sink, its source on the bottom rail and its gate pad beside its upper end."""
    poly, source_y, drain_y = upright("nmos", SINK_W, SINK_L, xc, SINK_BOTTOM, "lower")
    box("m1", xc - 0.13, rail_top - 0.1, xc + 0.13, source_y + 0.08)
    box("m1", xc - 0.145, drain_y - 0.165, xc + 0.145, drain_y + 0.165)
    via("v1", xc, drain_y)
    stub(xc, drain_y, channel_name, drain_net)
    gate = poly[0]
    pad_x, pad_y = gate.right + 0.42, gate.top - 0.5
    box("poly", gate.right, pad_y - 0.2, gate.right + 0.7, pad_y + 0.2)
    square("cont", pad_x, pad_y, 0.08)
    box("m1", pad_x - 0.15, pad_y - 0.16, pad_x + 0.15, pad_y + 0.16)
    via("v1", pad_x, pad_y)
    stub(pad_x, pad_y, channel_name, "VDD")


# floorplan: sinks upright along the left edge, the cascodes beside them, the P pair on top
# P's pair sits right above the drain of xc2, so that P is a few um of wire, and
# INT and VTL leave upwards between VSS shields toward the toggle.
RISER_X = {
    "VSS": 0.9, "VDD": 1.4, "vb1": 1.9, "vb2": 2.4, "y1": 2.9, "y2": 3.4, "y2a": 3.9,
    "COL": 4.4, "testb": 4.9, "TEST": 5.4, "PSTEER": 5.9, "psteer_b": 6.4, "gate_pint": 6.9,
    "gate_pvtl": 7.4, "y1a": 7.9, "INT": 13.8, "P": 15.4, "VTL": 17.0,
}
SHIELD_X = [13.2, 14.4, 16.4, 17.6]
SINK_X = {"vb1": 1.2, "vb2": 4.2}
WELL_LEFT = 5.2
ROW_LEFT = 5.9

y = 0.0
rail("VSS", y, "ptap1")
rail_top = y + 1.0
SINK_BOTTOM = y + 1.5
y += 1.7

# thick-oxide drops, the test switch, the test and PSTEER inverters
nwell_bottom = y - 0.3
y = channel("sd_pC", y, ["VDD", "y1a", "y2a", "TESTI", "COL", "testb", "psteer_b"])
row_pc = Row(y + 0.75, "above")
y = row_pc.y + 0.5 + 0.75
y = channel("g_pC", y, ["VSS", "testb", "TEST", "PSTEER"])
y += 0.3

# thin drop devices and the P gates
y = channel("g_pB", y, ["VSS", "psteer_b", "gate_pvtl"])
row_pb = Row(y + 0.75, "below")
y = row_pb.y + 1.0 + 0.75
y = channel("sd_pB", y, ["VDD", "y2a", "y2", "pi_mid", "gate_pint"])
y += 0.3
y = channel("sd_pD", y, ["VDD", "y1a", "y1", "pv_mid", "gate_pvtl"])
row_pd = Row(y + 0.75, "above")
y = row_pd.y + 1.0 + 0.75
y = channel("g_pD", y, ["VSS", "PSTEER", "gate_pint"])
y += 0.3

# The well's one tap sits at mid-height, so that every PMOS stays within 20 um of it (LU.a).
vdd_y = y
rail("VDD", y, "ntap1", tap_from=WELL_LEFT + 0.4)
y += 1.6

# cascodes and their replicas
y = channel("g_pA", y, ["vb1", "vb2"])
row_pa = Row(y + 0.75, "below")
y = row_pa.y + 6.0 + 0.75
y = channel("sd_pA", y, ["COL", "mid", "y1", "vb1", "y2", "vb2", "P"])
nwell_top = y + 0.1
y += 0.3

# P pair, its gates and the test inverter's NMOS; the sinks end beside them
y = channel("sd_nA", y, ["P", "INT", "VTL", "VSS", "testb", "psteer_b", "gate_pint", "gate_pvtl"])
row_na = Row(y + 0.75, "above")
y = max(row_na.y + 1.0 + 0.75, SINK_BOTTOM + 40.74 + 0.6)
y = channel("g_nA", y, ["TEST", "PSTEER", "psteer_b", "gate_pint", "gate_pvtl", "vb1", "vb2", "VDD"])
y += 0.3
top_rail_y = y
rail("VSS", y, "ptap1")
top_edge = y + 1.0

for net, x in SINK_X.items():
    sink(x, net, "g_nA")
place("ptap1", {"w": "0.78u", "l": "40u"}, 2.3, SINK_BOTTOM)
box("m1", 2.44, rail_top - 0.1, 2.94, SINK_BOTTOM + 39.8)

device(row_pc, "pmosHV", "0.3u", "1.1u", ROW_LEFT, ["VDD", "y1a", "VSS"], "g_pC", "sd_pC")
device(row_pc, "pmosHV", "0.3u", "1.5u", 8.5, ["y2a", "VDD", "VSS"], "g_pC", "sd_pC")
device(row_pc, "pmosHV", "0.5u", "1u", 11.5, ["TESTI", "COL", "testb"], "g_pC", "sd_pC")
device(row_pc, "pmos", "0.6u", "0.13u", 14.8, ["VDD", "testb", "TEST"], "g_pC", "sd_pC")
device(row_pc, "pmos", "0.6u", "0.13u", 16.6, ["VDD", "psteer_b", "PSTEER"], "g_pC", "sd_pC")
# one thick-oxide region over the three, whose own regions would stand too close
box("tgo", ROW_LEFT - 0.62, row_pc.y - 0.7, 11.5 + 1.68 + 0.62, row_pc.y + 0.5 + 0.8)

device(row_pb, "pmos", "0.15u", "7u", ROW_LEFT, ["y2a", "y2", "VSS"], "g_pB", "sd_pB")
device(row_pb, "pmos", "1u", "0.13u", 14.7, ["VDD", "pi_mid", "psteer_b"], "g_pB", "sd_pB")
device(row_pb, "pmos", "1u", "0.13u", 16.3, ["pi_mid", "gate_pint", "gate_pvtl"], "g_pB", "sd_pB")

device(row_pd, "pmos", "0.15u", "3.6u", ROW_LEFT, ["y1a", "y1", "VSS"], "g_pD", "sd_pD")
device(row_pd, "pmos", "1u", "0.13u", 11.4, ["VDD", "pv_mid", "PSTEER"], "g_pD", "sd_pD")
device(row_pd, "pmos", "1u", "0.13u", 13.0, ["pv_mid", "gate_pvtl", "gate_pint"], "g_pD", "sd_pD")

device(row_pa, "pmos", "6u", "2u", ROW_LEFT, ["y1", "vb1", "vb1"], "g_pA", "sd_pA")
device(row_pa, "pmos", "2u", "2u", 9.3, ["COL", "mid", "vb1"], "g_pA", "sd_pA")
device(row_pa, "pmos", "2u", "2u", 12.7, ["mid", "P", "vb2"], "g_pA", "sd_pA")
device(row_pa, "pmos", "6u", "2u", 16.1, ["y2", "vb2", "vb2"], "g_pA", "sd_pA")

device(row_na, "nmos", "0.3u", "0.13u", ROW_LEFT, ["VSS", "testb", "TEST"], "g_nA", "sd_nA")
device(row_na, "nmos", "0.3u", "0.13u", 7.5, ["VSS", "psteer_b", "PSTEER"], "g_nA", "sd_nA")
device(row_na, "nmos", "0.3u", "0.13u", 9.1, ["VSS", "gate_pint", "psteer_b"], "g_nA", "sd_nA")
device(row_na, "nmos", "0.3u", "0.13u", 10.7, ["VSS", "gate_pint", "gate_pvtl"], "g_nA", "sd_nA")
device(row_na, "nmos", "0.3u", "0.13u", 12.3, ["VSS", "gate_pvtl", "PSTEER"], "g_nA", "sd_nA")
device(row_na, "nmos", "1u", "0.13u", 14.2, ["INT", "P", "gate_pint"], "g_nA", "sd_nA")
device(row_na, "nmos", "1u", "0.13u", 15.8, ["P", "VTL", "gate_pvtl"], "g_nA", "sd_nA")
device(row_na, "nmos", "0.3u", "0.13u", 17.6, ["VSS", "gate_pvtl", "gate_pint"], "g_nA", "sd_nA")

box("nwell", WELL_LEFT, nwell_bottom, WIDTH - 0.45, nwell_top)

extra_riser_ends["INT"] = [top_edge - 0.145]
extra_riser_ends["VTL"] = [top_edge - 0.145]
risers(RISER_X)
lone_tracks(RISER_X)

# VSS shields beside INT and VTL, from their tracks to the top edge
for x in SHIELD_X:
    box("m4", x - 0.1, tracks["sd_nA"]["P"] - 0.1, x + 0.1, top_edge)
    via("v3", x, top_rail_y + 0.5)

# ports
rail_label("VSS", top_rail_y)
rail_label("VDD", vdd_y)
for net, ch in [("P", "sd_nA"), ("INT", "sd_nA"), ("VTL", "sd_nA"), ("COL", "sd_pC"), ("TESTI", "sd_pC"),
                ("PSTEER", "g_nA"), ("TEST", "g_nA")]:
    label(net, ch)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
