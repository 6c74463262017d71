# Toggle, VTL replica and C_INT from the kit's PCells: klayout -zz -r layout/toggle.py
import os
import pya

# VTL replica, drawn exactly like the comparator's first inverter
REPLICA_N_W = "0.8u"
REPLICA_P_W = "1.05u"
REPLICA_L = "1u"

OUT = "build/gds/toggle.gds"
WIDTH = 20.0

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("toggle")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0),
    "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0),
    "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "nwell": (31, 0), "m3pin": (30, 2), "m3text": (30, 25),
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


def rail(net, y, tap, height=1.0):
    """Supply rail on Metal1 to Metal3 over a substrate or well tap."""
    x1, x2 = 0.7, WIDTH - 0.7
    if tap == "ptap1":
        place("ptap1", {"w": f"{x2 - x1:.2f}u", "l": "0.78u"}, x1, y + 0.11)
    else:
        place("ntap1", {"w": f"{x2 - x1:.2f}u", "l": "1u"}, x1, y)
    box("m1", x1, y, x2, y + height)
    box("m2", x1, y, x2, y + height)
    box("m3", x1, y, x2, y + height)
    count = int((x2 - x1 - 0.6) / 1.0)
    for index in range(count + 1):
        vx = x1 + 0.3 + index * (x2 - x1 - 0.6) / count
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




# floorplan: the N pair at the bottom edge, which abuts the SI cell and meets
# its N there, the N gates and the local gate above the pair, then C_INT, and
# the replica at the top edge, which abuts the comparator
RISER_X = {
    "VSS": 0.9, "VDD": 1.4, "VTLG": 1.9, "CMP": 2.4, "BUSY": 2.9, "N": 4.0,
    "NSTEER": 14.4, "nsel": 14.9, "nsel_b": 15.4, "gate_nint": 15.9, "gate_nvtl": 16.4,
    "VTL": 16.9,
}

# N leaves the bottom edge on Metal4 at the SI cell's N riser, so that the two
# cells join N by abutment, with its whole route inside their extractions.
extra_riser_ends["N"] = [0.145]

# INT comes down from C_INT's top plate on TopMetal1, over a Metal5 VSS plate
# that shields it from the logic below, to a Metal5 island in the corner. A
# Metal4 riser through the logic rows put 0.26 fF from NSTEER and 0.19 fF from
# BUSY on INT as extracted.
island_x = 1.0
island_y = 0.3 + 0.82
box("m5", island_x, island_y - 0.82, island_x + 1.64, island_y + 0.82)
square("tv1", island_x + 0.82, island_y, 0.21)
via("v4", island_x + 0.82, island_y)
RISER_X["INT"] = island_x + 0.82
extra_riser_ends["INT"] = [island_y]
shield_bottom = island_y + 0.82 + 0.3

y = 0.3
y = channel("sd_nC", y, ["INT", "VTL", "N"])
row_nc = Row(y + 0.75, "above")
y = row_nc.y + 1.0 + 0.75
y = channel("g_nC", y, ["gate_nint", "gate_nvtl"])
y += 0.3
rail("VSS", y, "ptap1")
y += 1.4

y = channel("g_nB", y, ["NSTEER", "CMP", "nsel_b", "gate_nvtl", "nsel", "BUSY", "gate_nint"])
row_nb = Row(y + 0.75, "below")
y = row_nb.y + 0.6 + 0.75
y = channel("sd_nB", y, ["VSS", "nsel_b", "na_mid", "nsel", "gate_nint", "gate_nvtl"])
y += 0.9
nwell_bottom = y - 0.3
y = channel("sd_pB", y, ["VDD", "nsel_b", "nsel", "ni_mid", "gate_nint", "nv_mid1", "nv_mid2", "gate_nvtl"])
row_pb = Row(y + 0.75, "above")
y = row_pb.y + 1.2 + 0.75
y = channel("g_pB", y, ["NSTEER", "CMP", "nsel_b", "gate_nvtl", "nsel", "BUSY", "gate_nint"])
y += 0.3
vdd_y = y
rail("VDD", y, "ntap1")
box("nwell", 0.45, nwell_bottom, WIDTH - 0.45, y + 1.31)
y += 1.0 + 0.5

cint_bottom = y

# C_INT, four quarters stacked with one Metal5 plate on VSS
quarter_l = 57.2
quarter_y = [cint_bottom + 0.6 + index * (quarter_l + 0.6) for index in range(4)]
for qy in quarter_y:
    place("cmim", {"w": "18.6u", "l": f"{quarter_l}u"}, 0.7, qy)
for lower, upper in zip(quarter_y, quarter_y[1:]):
    box("tm1", 0.7 + 0.48, lower + quarter_l - 1.0, 0.7 + 18.12, upper + 1.0)
box("tm1", island_x, island_y - 0.82, island_x + 1.64, quarter_y[0] + 1.0)
cint_top = quarter_y[-1] + quarter_l + 0.6
box("m5", 0.0, shield_bottom, WIDTH, cint_top)
via("v4", RISER_X["VSS"], cint_top - 0.3)
extra_riser_ends["VSS"] = [cint_top - 0.3]

# replica, mirrored against the comparator's first inverter across the shared
# edge, with a VDD rail of its own for its well
y = cint_top + 0.6
rail("VDD", y, "ntap1")
replica_nwell_bottom = y - 0.31
y += 1.6
y = channel("g_pA", y, ["VTLG"])
row_pa = Row(y + 0.75, "below")
y = row_pa.y + 1.05 + 0.75
y = channel("sd_pA", y, ["VTL", "VDD"])
nwell_top = tracks["sd_pA"]["VDD"] + 0.5
y += 0.3
y = channel("sd_nA", y, ["VTL", "VSS"])
row_na = Row(y + 0.75, "above")
y = row_na.y + 0.8 + 0.75
y = channel("g_nA", y, ["VTLG"])
y += 0.3
top_rail_y = y
rail("VSS", y, "ptap1")

# N steering switches at the bottom edge
device(row_nc, "nmos", "0.5u", "0.13u", 11.0, ["INT", "N", "gate_nint"], "g_nC", "sd_nC")
device(row_nc, "nmos", "0.5u", "0.13u", 13.0, ["N", "VTL", "gate_nvtl"], "g_nC", "sd_nC")

# N gates and the local gate
device(row_nb, "nmos", "0.6u", "0.13u", 2.0, ["nsel_b", "na_mid", "NSTEER"], "g_nB", "sd_nB")
device(row_nb, "nmos", "0.6u", "0.13u", 4.0, ["na_mid", "VSS", "CMP"], "g_nB", "sd_nB")
device(row_nb, "nmos", "0.3u", "0.13u", 6.0, ["VSS", "nsel", "nsel_b"], "g_nB", "sd_nB")
device(row_nb, "nmos", "0.3u", "0.13u", 8.0, ["VSS", "gate_nint", "nsel_b"], "g_nB", "sd_nB")
device(row_nb, "nmos", "0.3u", "0.13u", 10.0, ["VSS", "gate_nint", "gate_nvtl"], "g_nB", "sd_nB")
device(row_nb, "nmos", "0.3u", "0.13u", 12.0, ["VSS", "gate_nvtl", "nsel"], "g_nB", "sd_nB")
device(row_nb, "nmos", "0.3u", "0.13u", 14.0, ["VSS", "gate_nvtl", "BUSY"], "g_nB", "sd_nB")
device(row_nb, "nmos", "0.3u", "0.13u", 16.0, ["VSS", "gate_nvtl", "gate_nint"], "g_nB", "sd_nB")

device(row_pb, "pmos", "0.6u", "0.13u", 2.0, ["VDD", "nsel_b", "NSTEER"], "g_pB", "sd_pB")
device(row_pb, "pmos", "0.6u", "0.13u", 4.0, ["VDD", "nsel_b", "CMP"], "g_pB", "sd_pB")
device(row_pb, "pmos", "0.6u", "0.13u", 6.0, ["VDD", "nsel", "nsel_b"], "g_pB", "sd_pB")
device(row_pb, "pmos", "1u", "0.13u", 8.0, ["VDD", "ni_mid", "nsel_b"], "g_pB", "sd_pB")
device(row_pb, "pmos", "1u", "0.13u", 10.0, ["ni_mid", "gate_nint", "gate_nvtl"], "g_pB", "sd_pB")
device(row_pb, "pmos", "1.2u", "0.13u", 12.0, ["VDD", "nv_mid1", "nsel"], "g_pB", "sd_pB")
device(row_pb, "pmos", "1.2u", "0.13u", 14.0, ["nv_mid1", "nv_mid2", "BUSY"], "g_pB", "sd_pB")
device(row_pb, "pmos", "1.2u", "0.13u", 16.0, ["nv_mid2", "gate_nvtl", "gate_nint"], "g_pB", "sd_pB")

# replica
device(row_pa, "pmos", REPLICA_P_W, REPLICA_L, 3.4, ["VDD", "VTL", "VTLG"], "g_pA", "sd_pA")

device(row_na, "nmos", REPLICA_N_W, REPLICA_L, 3.4, ["VSS", "VTL", "VTLG"], "g_nA", "sd_nA")

box("nwell", 0.45, replica_nwell_bottom, WIDTH - 0.45, nwell_top)

risers(RISER_X)
lone_tracks(RISER_X)

# ports
rail_label("VSS", top_rail_y)
rail_label("VDD", vdd_y)
for net, ch in [("INT", "sd_nC"), ("VTL", "sd_nC"), ("N", "sd_nC"), ("VTLG", "g_nA"),
                ("NSTEER", "g_nB"), ("BUSY", "g_nB"), ("CMP", "g_nB")]:
    label(net, ch)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
