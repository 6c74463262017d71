# Comparator layout from the kit's PCells: klayout -zz -r layout/comparator.py
import os
import pya

OUT = "build/gds/comparator.gds"
WIDTH = 20.0

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("comparator")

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
    """nets: one per slot from the bottom, or a pair that shares a slot left and right."""
    tracks[name] = {}
    for index, slot in enumerate(nets):
        for net in slot if isinstance(slot, tuple) else (slot,):
            tracks[name][net] = y0 + 0.2 + index * pitch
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


def device(row, pcell, w, l, x, nets, gate_channel, sd_channel, ng=1, contact_left=False):
    """nets: strip nets left to right, then the gate net; None leaves a strip or gate
    without its stub. Returns the gate pads."""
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
        if net is None:
            continue
        via("v1", cx, cy)
        stub(cx, cy, sd_channel, net)

    pads = []
    for gx1, gy1, gx2, gy2 in gates:
        cx = x + (gx1 + gx2) / 2
        half = max(0.15, (gx2 - gx1) / 2)
        if contact_left:
            cx, half = x + gx1 + 0.15, 0.15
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
        pads.append((cx, pad_y))
        if gate_net is not None:
            stub(cx, pad_y, gate_channel, gate_net)
    return pads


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
    """One Metal4 riser per net joins its tracks in every channel but a split one, and its rails."""
    for net, x in xs.items():
        channels = [ch for (ch, n) in riser_points if n == net and (ch, n) not in SPLIT_CHANNELS]
        rail_ys = [ry for rnet, ry in rails if rnet == net]
        riser(net, x, channels, rail_ys, extra_riser_ends.get(net, []))


def riser(net, x, channels, rail_ys=(), ends=()):
    ys = [tracks[ch][net] for ch in channels] + list(rail_ys)
    for ch in channels:
        xs_track = riser_points[(ch, net)] + [x]
        track(min(xs_track) - 0.145, max(xs_track) + 0.145, tracks[ch][net], (ch, net))
    if len(ys) + len(ends) < 2:
        return
    box("m4", x - 0.1, min(ys + list(ends)) - 0.145, x + 0.1, max(ys + list(ends)) + 0.145)
    for y in ys:
        via("v3", x, y)


def shield(channel_name, net, x_end):
    """Supply track in its own slot of a channel, from the net's riser to x_end."""
    riser_points.setdefault((channel_name, net), []).append(x_end)


def track(x1, x2, yt, key):
    if x2 - x1 < 0.75:
        x1, x2 = (x1 + x2) / 2 - 0.375, (x1 + x2) / 2 + 0.375
    box("m3", x1, yt - 0.1, x2, yt + 0.1)
    old = spans.get(key, (x1, x2))
    spans[key] = (min(old[0], x1), max(old[1], x2))


spans = {}


def lone_tracks(riser_x):
    for (ch, net), points in riser_points.items():
        if net in riser_x:
            continue
        track(min(points) - 0.145, max(points) + 0.145, tracks[ch][net], (ch, net))


extra_riser_ends = {}


def label(net, channel_name):
    yt = tracks[channel_name][net]
    x1, x2 = spans[(channel_name, net)]
    box("m3pin", x1, yt - 0.1, x2, yt + 0.1)
    top.shapes(L["m3text"]).insert(pya.DText(net, pya.DTrans((x1 + x2) / 2, yt)))


def rail_label(net, y):
    box("m3pin", 0.7, y, WIDTH - 0.7, y + 1.0)
    top.shapes(L["m3text"]).insert(pya.DText(net, pya.DTrans(WIDTH / 2, y + 0.5)))


# first inverter, drawn like the toggle's VTL replica
FIRST_N_W = "0.8u"
FIRST_P_W = "1.05u"
FIRST_L = "1u"

# floorplan, bottom edge abuts the toggle
# The second stage's input vx and output Y2 are wired on opposite sides of it, and
# AZ stays left of both, because a fraction of a femtofarad from vx to either moves the
# ramp delay by several nanoseconds. The hold latch and the output NOR's two hold
# devices sit at the right edge, with AZ and STROBE brought up to them on risers of
# their own right of every INT and Y1 track.
RISER_X = {
    "VSS": 0.9, "INT": 1.5, "VDD": 2.1, "AZ": 2.7, "az_b": 18.3,
    "vx": 6.6, "Y2": 9.9, "vw": 11.9, "CMP": 14.0, "VTL": 17.6,
    "hold": 16.0, "hold_b": 17.0,
}
LATCH_AZ_X = 14.5
LATCH_STROBE_X = 15.0

# INT between the supply risers, AZ kept off them
# AZ's whole swing reaches INT through any coupling, since the auto-zero loop is far
# slower than AZ's edge. The first stage's AZ gates therefore take a riser of their own
# right of the inverter, which meets the left riser only in g_pA, beyond a VDD track.
FIRST_STAGE_AZ_X = 12.7
SPLIT_CHANNELS = {("g_nA", "AZ"), ("g_pB", "AZ")}

y = 0.0
rail("VSS", y, "ptap1")
y += 1.4

# first inverter and INT switches
y = channel("g_nA", y, ["INT", "VSS", "STROBE", "AZ", "az_b"])
row_na = Row(y + 0.75, "below")
y = row_na.y + 0.8 + 0.75
# Y1's tracks keep a free slot from their neighbours, because every femtofarad on Y1
# costs about 0.7 ns of delay at slow_cold.
y = channel("sd_nA", y, ["VSS", "INT", "az_mid", "VTL", "az_b", "", "Y1F", "", "Y1"])
y += 0.3
y = channel("sd_pA", y, ["Y1", "", "az_b", "VDD"])
row_pa = Row(y + 0.75, "above")
y = row_pa.y + 1.05 + 0.75
y = channel("g_pA", y, ["INT", "VDD", "AZ"])
y += 0.3

vdd_y = y
rail("VDD", y, "ntap1")
y += 1.6

# second stage and output
# The latch's tracks share slots with nets whose tracks end 1 um or more to their left.
# Slots of their own made the block 3.8 um taller and the Y1, vx and Y2 risers longer,
# which cost about 1 ns of delay at slow_cold.
y = channel("sd_pB", y, ["VDD", "vw_mid", ("vw", "hold"), ("CMP", "hold_b"), "Y2"])
row_pb = Row(y + 0.75, "above")
y = row_pb.y + 1.0 + 0.75
y = channel("g_pB", y, [("vx", "hold_b"), ("Y2", "STROBE"), "AZ", ("vw", "hold")], pitch=0.6)
nwell_top = y + 0.3
y += 0.9
y = channel("g_nB", y, ["az_b", "vw", "AZ", "Y2", "vx"], pitch=0.6)
row_nb = Row(y + 0.75, "below")
y = row_nb.y + 0.5 + 0.75
y = channel("sd_nB", y, ["vx", "VSS", "az2_mid", "Y2F", ("Y2", "hold"), ("CMP", "hold_b"), "vw", "VTL"])
y += 0.3
rail("VSS", y, "ptap1")
y += 1.0

# coupling capacitor above the top rail, Y1 on the top plate through an island at its left
# Y1 rises over the first inverter, clear of CMP and az_b, which swing against it.
island_x, island_y = 4.08, y + 2.17
mim_x, mim_y = island_x + 1.64 + 0.3 + 0.6, y + 1.0
place("cmim", {"w": "7u", "l": "7u"}, mim_x, mim_y)
box("m5", island_x, island_y - 0.82, island_x + 1.64, island_y + 0.82)
square("tv1", island_x + 0.82, island_y, 0.21)
box("tm1", island_x, island_y - 0.82, mim_x + 1.0, island_y + 0.82)
via("v4", island_x + 0.82, island_y)
RISER_X["Y1"] = island_x + 0.82
extra_riser_ends["Y1"] = [island_y]
extra_riser_ends["vx"] = [mim_y - 0.3]
via("v4", RISER_X["vx"], mim_y - 0.3)

# row nA: first inverter at the bottom edge, next to the toggle's replica
# Its gates are contacted at their left ends, which keeps INT's tracks short and away
# from Y1's riser.
device(row_na, "nmos", FIRST_N_W, FIRST_L, 3.4, ["VSS", "Y1", "INT"], "g_nA", "sd_nA", contact_left=True)
device(row_na, "nmos", "0.5u", "0.13u", 6.3, ["VSS", "Y1", "STROBE"], "g_nA", "sd_nA")
device(row_na, "nmos", "0.3u", "0.13u", 8.0, ["INT", "az_mid", "AZ"], "g_nA", "sd_nA")
device(row_na, "nmos", "0.3u", "0.13u", 9.7, ["az_mid", "Y1F", "AZ"], "g_nA", "sd_nA")
device(row_na, "nmos", "0.3u", "0.13u", 11.4, ["az_mid", "VTL", "az_b"], "g_nA", "sd_nA")
device(row_na, "nmos", "0.3u", "0.13u", 13.1, ["VSS", "az_b", "AZ"], "g_nA", "sd_nA")

# row pA: first inverter and the auto-zero inverter
device(row_pa, "pmos", FIRST_P_W, FIRST_L, 3.4, ["VDD", "Y1", "INT"], "g_pA", "sd_pA", contact_left=True)
device(row_pa, "pmos", "0.6u", "0.13u", 13.1, ["VDD", "az_b", "AZ"], "g_pA", "sd_pA")

# row pB: vx on the left of the second stage, Y2 and the output NOR on its right
# The NOR's hold devices stand beside the latch. Drawn at the left edge, they left
# hold's track across the vx and Y1 risers, 85 and 55 aF, and hold's fall at STROBE's
# rise then added 1.6 ns of delay at slow_cold.
device(row_pb, "pmos", "0.15u", "0.3u", 8.4, ["VDD", "Y2", "vx"], "g_pB", "sd_pB")
device(row_pb, "pmos", "0.5u", "0.13u", 10.3, ["vw_mid", "vw", "Y2"], "g_pB", "sd_pB")
device(row_pb, "pmos", "1u", "0.13u", 12.4, ["VDD", "CMP", "vw"], "g_pB", "sd_pB")
hold_pads = device(row_pb, "pmos", "1u", "0.13u", 13.9, ["VDD", "vw_mid", "hold"], "g_pB", "sd_pB")

# row nB: the thick-oxide switch and its dummy next to the second stage they auto-zero
# The two share one thick-oxide region, with the dummy under the vx riser. The T's AZ
# side sits at the left edge with AZ, and the VTL tie at the right end with az_b and
# VTL, to keep AZ's track short and away from vx.
device(row_nb, "nmos", "0.3u", "0.13u", 1.1, ["Y2F", "az2_mid", "AZ"], "g_nB", "sd_nB")
device(row_nb, "nmosHV", "0.3u", "0.45u", 4.8, ["az2_mid", "vx", "AZ"], "g_nB", "sd_nB")
device(row_nb, "nmosHV", "0.3u", "0.45u", 6.35, ["vx", "vx", "az_b"], "g_nB", "sd_nB")
device(row_nb, "nmos", "0.15u", "0.3u", 8.4, ["VSS", "Y2", "vx"], "g_nB", "sd_nB")
device(row_nb, "nmos", "0.15u", "0.13u", 10.3, ["VSS", "vw", "Y2"], "g_nB", "sd_nB")
device(row_nb, "nmos", "0.5u", "0.13u", 12.4, ["VSS", "CMP", "vw"], "g_nB", "sd_nB")
hold_pads += device(row_nb, "nmos", "0.3u", "0.13u", 13.9, ["vw", "VSS", None], "g_nB", "sd_nB")
device(row_nb, "nmos", "0.3u", "0.13u", 18.35, ["az2_mid", "VTL", "az_b"], "g_nB", "sd_nB")

# hold latch, two NOR2 gates in one stack per row
# The four PMOS share their diffusions in series pairs around a common VDD strip, and
# the four NMOS their drains. Both stacks take the gate order STROBE, hold_b, hold, AZ,
# so that each gate runs straight from the PMOS pad to the NMOS pad on Metal2, and the
# latch's gates need tracks in g_pB only.
LATCH_X = 15.42
LATCH_PITCH = 0.57
latch_p = [["hold", None, "STROBE"], [None, "VDD", "hold_b"], [None, None, "hold"], [None, "hold_b", "AZ"]]
latch_n = [["VSS", "hold", None], [None, "VSS", None], [None, "hold_b", None], [None, "VSS", None]]
latch_pads = []
for index, nets in enumerate(latch_p):
    latch_pads += device(row_pb, "pmos", "0.15u", "0.13u", LATCH_X + index * LATCH_PITCH, nets, "g_pB", "sd_pB")
for index, nets in enumerate(latch_n):
    latch_pads += device(row_nb, "nmos", "0.15u", "0.13u", LATCH_X + index * LATCH_PITCH, nets, "g_nB", "sd_nB")

# gate columns from each PMOS pad to the NMOS pad above it
for pads in (hold_pads, latch_pads):
    half = len(pads) // 2
    for (px, py), (nx, ny) in zip(pads[:half], pads[half:]):
        assert abs(px - nx) < 1e-6, (px, nx)
        box("m2", px - 0.1, py - 0.145, px + 0.1, ny + 0.145)

# n-well over both PMOS rows and the VDD tap
box("nwell", 0.45, tracks["sd_pA"]["VDD"] - 0.5, WIDTH - 0.45, nwell_top)

# INT's shields
# The VDD riser runs down to g_nA so that INT's riser has a supply on either side.
int_reach = max(max(riser_points[(ch, "INT")]) for ch in ("g_nA", "g_pA"))
shield("g_nA", "VSS", int_reach)
shield("g_pA", "VDD", int_reach)
extra_riser_ends["VDD"] = [tracks["g_nA"]["INT"]]

risers(RISER_X)
riser("AZ", FIRST_STAGE_AZ_X, ["g_nA", "g_pA"])
riser("AZ", LATCH_AZ_X, ["g_pA", "g_pB"])
riser("STROBE", LATCH_STROBE_X, ["g_nA", "g_pB"])
lone_tracks(RISER_X)

# VSS shield on Metal4 between the vx riser and the Y2 and vw risers
# Riser to riser coupling was most of the 0.27 fF from Y2 to vx, and Y2 swings
# against vx at the trip.
shield_x = 7.95
shield_low = tracks["g_pB"]["vx"] - 0.3
shield_high = [ry for net, ry in rails if net == "VSS"][-1]
box("m4", shield_x - 0.1, shield_low, shield_x + 0.1, shield_high + 0.145)
via("v3", shield_x, shield_high)
via("v3", shield_x, tracks["sd_nB"]["VSS"])

# shared slots keep their nets apart
for ch, slots in tracks.items():
    for net, yt in slots.items():
        for other, other_y in slots.items():
            if other != net and other_y == yt and (ch, net) in spans and (ch, other) in spans:
                (a1, a2), (b1, b2) = spans[(ch, net)], spans[(ch, other)]
                assert a2 + 1.0 <= b1 or b2 + 1.0 <= a1, (ch, net, other)

# ports
rail_label("VSS", 0.0)
rail_label("VDD", vdd_y)
for net, ch in [("INT", "g_nA"), ("STROBE", "g_nA"), ("AZ", "g_nA"), ("Y1", "sd_nA"),
                ("Y1F", "sd_nA"), ("VTL", "sd_nA"), ("Y2", "sd_nB"), ("Y2F", "sd_nB"), ("CMP", "sd_nB")]:
    label(net, ch)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
