import os
import klayout.db as db

# device sizes of spice/lna.sp, spice/mixer_iq.sp and spice/tia_cg.sp (um)
SIZE = {
    "lna": dict(w=250, ng=25),
    "rg": dict(w=0.5, segment=44.53, segments=16),
    "switch": dict(w=120, ng=24),       # half of each switch
    "rbias": dict(w=0.5, segment=44.6, segments=8),
    "cg": dict(w=320, ng=32),           # half of each cg device
    "rload": dict(w=2, l=114.3),
    "cload": dict(side=57.63),          # half of each load capacitor
    "plow": dict(w=120, ng=24),
    "rlow": dict(w=2, l=109.3),
}

# quads: column, row, and the nets of each half
SWITCH_QUAD = [
    # column, row, gate, drain
    (0, 0, "lo_ip", "s_ip"),
    (1, 0, "lo_in", "s_in"),
    (2, 0, "lo_qn", "s_qn"),
    (3, 0, "lo_qp", "s_qp"),
    (0, 1, "lo_qp", "s_qp"),
    (1, 1, "lo_qn", "s_qn"),
    (2, 1, "lo_in", "s_in"),
    (3, 1, "lo_ip", "s_ip"),
]
CG_QUAD = [
    # column, row, source, drain
    (0, 0, "s_ip", "if_ip"),
    (1, 0, "s_in", "if_in"),
    (2, 0, "s_qn", "if_qn"),
    (3, 0, "s_qp", "if_qp"),
    (0, 1, "s_qp", "if_qp"),
    (1, 1, "s_qn", "if_qn"),
    (2, 1, "s_in", "if_in"),
    (3, 1, "s_ip", "if_ip"),
]
CLOAD_QUAD = [
    # column, row, bottom plate
    (0, 0, "if_ip"),
    (1, 0, "if_in"),
    (2, 0, "if_qn"),
    (3, 0, "if_qp"),
    (0, 1, "if_qp"),
    (1, 1, "if_qn"),
    (2, 1, "if_in"),
    (3, 1, "if_ip"),
]
# one row each, in the order i, q, q, i so that both pairs share a centre
BIAS_ORDER = ["ip", "qp", "qn", "in"]
LOAD_ROW = [("rlow", "ip"), ("rload", "ip"), ("rload", "qp"), ("rlow", "qp"),
            ("rlow", "qn"), ("rload", "qn"), ("rload", "in"), ("rlow", "in")]

LAYER = {
    "activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "poly": (5, 0),
    "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
    "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
    "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25),
        "m5": (67, 25), "tm1": (126, 25)}
METALS = ["m1", "m2", "m3", "m4", "m5"]
# cut size, space and metal enclosure
CUT = {"via1": (0.19, 0.29, 0.06), "via2": (0.19, 0.29, 0.06),
       "via3": (0.19, 0.29, 0.06), "via4": (0.19, 0.29, 0.06),
       "topvia1": (0.42, 0.42, 0.42), "cont": (0.16, 0.20, 0.07)}
GRID = 0.005
PITCH = 0.51     # finger pitch of a 0.13 um device

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("rx_core")


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                  snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*LAYER[layer])).insert(box)


def cuts(layer, x1, y1, x2, y2):
    size, space, margin = CUT[layer]
    x1, x2 = min(x1, x2), max(x1, x2)
    y1, y2 = min(y1, y2), max(y1, y2)
    nx = int((x2 - x1 - 2 * margin + space) / (size + space) + 1e-6)
    ny = int((y2 - y1 - 2 * margin + space) / (size + space) + 1e-6)
    if nx < 1 or ny < 1:
        raise ValueError(f"no room for {layer} in {x1},{y1} {x2},{y2}")
    x0 = snap((x1 + x2 - nx * size - (nx - 1) * space) / 2)
    y0 = snap((y1 + y2 - ny * size - (ny - 1) * space) / 2)
    for i in range(nx):
        for j in range(ny):
            x = x0 + i * (size + space)
            y = y0 + j * (size + space)
            rect(layer, x, y, x + size, y + size)


def stack(x1, y1, x2, y2, low, high):
    first, last = METALS.index(low), METALS.index(high)
    for index in range(first, last + 1):
        rect(METALS[index], x1, y1, x2, y2)
        if index < last:
            cuts(f"via{index + 1}", x1, y1, x2, y2)


def label(net, layer, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(
        db.DText(net, db.DTrans(db.DVector(snap(x), snap(y)))))


def place(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev",
                              {key: str(value) for key, value in params.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))


def mos(kind, x, y, w, ng, source_top=False, gate_below=False):
    """One device with its gate bar and a metal2 rail on each half."""
    place(kind, x, y, w=f"{w}u", l="0.13u", ng=ng)
    h = w / ng
    width = 0.30 + ng * PITCH
    low = (y + 0.25, y + h / 2 - 0.3)
    high = (y + h / 2 + 0.3, y + h - 0.25)
    source, drain = (high, low) if source_top else (low, high)

    # source on the even strips, drain on the odd ones
    for k in range(ng + 1):
        cx = x + 0.15 + k * PITCH
        y1, y2 = source if k % 2 == 0 else drain
        rect("m1", cx - 0.155, y1, cx + 0.155, y2)
        cuts("via1", cx - 0.155, y1, cx + 0.155, y2)
    rect("m2", x, source[0], x + width, source[1])
    rect("m2", x, drain[0], x + width, drain[1])

    # gate bar
    edge, sign = (y, -1) if gate_below else (y + h, 1)
    rect("poly", x + 0.25, edge + sign * 0.10, x + width - 0.25, edge + sign * 0.46)
    for k in range(ng):
        gx = x + 0.405 + k * PITCH
        rect("cont", gx - 0.08, edge + sign * 0.20, gx + 0.08, edge + sign * 0.36)
    rect("m1", x + 0.25, edge + sign * 0.18, x + width - 0.25, edge + sign * 0.72)
    cuts("via1", x + 0.25, edge + sign * 0.34, x + width - 0.25, edge + sign * 0.72)
    gate = sorted((edge + sign * 0.34, edge + sign * 0.72))
    rect("m2", x + 0.25, gate[0], x + width - 0.25, gate[1])

    # metal3 stubs, turned over with the device so that two facing rows never meet
    def span(left, right):
        return (x + width - right, x + width - left) if gate_below else (x + left, x + right)
    return dict(source=source, drain=drain, gate=tuple(gate),
                gate_stub=span(0.35, 0.85), drain_stub=span(1.10, 1.10 + min(1.0, width / 5)),
                source_stub=(x + width / 2 - 0.5, x + width / 2 + 0.5))


def dummy(x, y, w, ng, gate_below, bar):
    """A device with every terminal on vss, which LVS drops."""
    place("nmos", x, y, w=f"{w}u", l="0.13u", ng=ng)
    h = w / ng
    width = 0.30 + ng * PITCH
    edge, sign = (y, -1) if gate_below else (y + h, 1)
    rect("poly", x + 0.25, edge + sign * 0.10, x + width - 0.25, edge + sign * 0.46)
    for k in range(ng):
        gx = x + 0.405 + k * PITCH
        rect("cont", gx - 0.08, edge + sign * 0.20, gx + 0.08, edge + sign * 0.36)
    for k in range(ng + 1):
        cx = x + 0.15 + k * PITCH
        rect("m1", cx - 0.08, edge, cx + 0.08, edge + sign * 0.30)
    rect("m1", bar[0], edge + sign * 0.18, bar[1], edge + sign * 0.72)


def stub(x_span, rail, track):
    """Metal3 from a metal2 rail to a metal4 track."""
    x1, x2 = x_span
    rect("m3", x1, min(rail[0], track[0]), x2, max(rail[1], track[1]))
    cuts("via2", x1, rail[0], x2, rail[1])
    cuts("via3", x1, track[0], x2, track[1])


def tracks(y, names, width, space=0.3):
    placed = {}
    for name in names:
        placed[name] = (y, y + width)
        y += width + space
    return placed, y - space


def with_shield(names):
    """The i pair, a grounded shield, then the q pair, so that no i track lies beside a q track."""
    return names[:2] + ["shield"] + names[2:]


def draw_tracks(placed, x1, x2, tie="vss", ends=(0.0, None)):
    ends = (ends[0], ends[1] or RIGHT)
    for name, (y1, y2) in placed.items():
        if name != "shield":
            rect("m4", x1, y1, x2, y2)
            continue
        rect("m4", ends[0], y1, max(x2, ends[1]), y2)
        for lane in (ends[0] + 0.3, ends[1] - 2.7):
            if tie == "vss":
                stack(lane, y1, lane + 2.4, y2, "m1", "m4")
            else:
                cuts("via4", lane, y1, lane + 2.4, y2)


def ptap_strip(x1, x2, y, vss_x1, vss_x2):
    place("ptap1", x1, y, w=f"{x2 - x1:.3f}u", l="0.6u")
    rect("m1", vss_x1, y + 0.17, vss_x2, y + 0.43)
    return y + 0.6


def riser(x1, x2, pad, track):
    """Metal3 from a metal3 pad to a metal4 track."""
    rect("m3", x1, min(pad[0], track[0]), x2, max(pad[1], track[1]))
    cuts("via3", x1, track[0], x2, track[1])


# floor plan: metal5 lanes beside the quads, i nets left and q nets right
QUAD_X = 15.0
COLUMN = 20.0
PLOW_PITCH = 16.0
CENTRE = QUAD_X + 2 * COLUMN
RIGHT = 2 * CENTRE
TRACK_X = (3.5, RIGHT - 3.5)
S_LANE = {"s_in": (4.0, 5.5), "s_ip": (6.5, 8.0),
          "s_qp": (RIGHT - 8.0, RIGHT - 6.5), "s_qn": (RIGHT - 5.5, RIGHT - 4.0)}
IF_LANE = {"if_in": (9.0, 10.5), "if_ip": (11.5, 13.0),
           "if_qp": (RIGHT - 13.0, RIGHT - 11.5), "if_qn": (RIGHT - 10.5, RIGHT - 9.0)}
S_NETS = ["s_in", "s_ip", "s_qp", "s_qn"]
LO_NETS = ["lo_in", "lo_ip", "lo_qp", "lo_qn"]
IF_NETS = ["if_in", "if_ip", "if_qp", "if_qn"]
H_NETS = ["h_in", "h_ip", "h_qp", "h_qn"]
BIAS_X = RIGHT + 3.0
RG_X = BIAS_X + 69.0
CAP_X = 0.6
CAP_PITCH = 60.0
# resistor row and low-gain switches, right of the load capacitors
CAP_RIGHT = CAP_X + 3 * CAP_PITCH + SIZE["cload"]["side"]
UPPER = (CAP_RIGHT + 2.9, CAP_RIGHT + 66.4)
UPPER_CENTRE = sum(UPPER) / 2

# vss rail
stack(0.0, 0.0, RIGHT, 3.0, "m1", "m2")
place("ptap1", 0.5, 1.0, w=f"{RIGHT - 1.0:.3f}u", l="1u")
label("vss", "m2", 10.0, 1.5)

# lna, gate bar below, drain on top towards the switches
lna = SIZE["lna"]
lna_width = 0.30 + lna["ng"] * PITCH
lna_x = snap(CENTRE - lna_width / 2)
device = mos("nmos", lna_x, 6.0, lna["w"], lna["ng"], gate_below=True)
x_base = (CENTRE - 3.5, CENTRE + 3.5)
stack(x_base[0], device["drain"][0], x_base[1], device["drain"][1], "m2", "m5")

# source to the src track, which carries the whole stack current, so it is
# wider than the signal tracks
src_track = (1.0, 4.6)
for x1 in (lna_x + 0.125, lna_x + lna_width - 2.125):
    rect("m3", x1, src_track[0], x1 + 2.0, device["source"][1])
    cuts("via2", x1, device["source"][0], x1 + 2.0, device["source"][1])
    cuts("via3", x1, src_track[0], x1 + 2.0, src_track[1])
rect("m4", lna_x + 0.125, src_track[0], lna_x + lna_width - 0.125, src_track[1])
label("src", "m4", CENTRE, sum(src_track) / 2)
gate_wire = (4.96, device["gate"][1])

# r_g beside the gate bias resistors, both ends at its foot
rg = SIZE["rg"]
place("rsil", RG_X, 6.0, w=f"{rg['w']}u", l=f"{rg['segment']}u",
      NumberOfSegments=rg["segments"], SegmentConnection="Serial", SegmentSpacing="2u")
rect("m1", RG_X + 0.02, gate_wire[0], RG_X + 0.48, 5.93)
cuts("via1", RG_X + 0.02, gate_wire[0], RG_X + 0.48, gate_wire[1])
rect("m2", lna_x + lna_width - 1.0, gate_wire[0], RG_X + 0.48, gate_wire[1])
label("gate", "m2", CENTRE + 10.8, sum(gate_wire) / 2)
vgn_end = RG_X + 2.0 * (rg["segments"] - 1)
stack(vgn_end + 0.02, 4.4, vgn_end + 0.48, 5.93, "m1", "m2")
label("vgn", "m2", vgn_end + 0.25, 4.8)

# switch quad: x below row 0 and above row 1, lo and s tracks between the rows
sw = SIZE["switch"]
sw_h = sw["w"] / sw["ng"]
sw_width = 0.30 + sw["ng"] * PITCH
ptap_y = [17.0]
x_track = {0: (18.3, 20.3)}
sw_y = {0: 21.3}
lo_track, y = tracks(sw_y[0] + sw_h + 0.72 + 0.6, with_shield(LO_NETS), 0.4, 1.2)
ptap_y.append(y + 0.5)
s_low, y = tracks(y + 1.6, with_shield(S_NETS), 0.8, 1.2)
sw_y[1] = y + 0.5 + 0.72
x_track[1] = (sw_y[1] + sw_h + 0.7, sw_y[1] + sw_h + 2.7)
ptap_y.append(x_track[1][1] + 0.6)
s_mid, y = tracks(ptap_y[-1] + 1.2, with_shield(S_NETS), 0.8, 1.2)

for column, row, gate_net, drain_net in SWITCH_QUAD:
    x = QUAD_X + column * COLUMN + (COLUMN - sw_width) / 2
    unit = mos("nmos", x, sw_y[row], sw["w"], sw["ng"], source_top=row == 1, gate_below=row == 1)
    stub(unit["gate_stub"], unit["gate"], lo_track[gate_net])
    stub(unit["drain_stub"], unit["drain"], s_low[drain_net])
    stub(unit["source_stub"], unit["source"], x_track[row])

for row in (0, 1):
    rect("m4", TRACK_X[0], x_track[row][0], TRACK_X[1], x_track[row][1])
    cuts("via4", CENTRE - 1.5, x_track[row][0], CENTRE + 1.5, x_track[row][1])
rect("m5", CENTRE - 1.5, device["drain"][0], CENTRE + 1.5, x_track[1][1])
label("x", "m5", CENTRE, device["drain"][1] + 1.5)
draw_tracks(s_low, *TRACK_X)
draw_tracks(s_mid, *TRACK_X)

# cg quad: s below row 0 and above row 1, vcg and if between the rows
cg = SIZE["cg"]
cg_h = cg["w"] / cg["ng"]
cg_width = 0.30 + cg["ng"] * PITCH
cg_y = {0: y + 0.6}
vcg_track = (cg_y[0] + cg_h + 0.72 + 0.6, cg_y[0] + cg_h + 0.72 + 1.4)
ptap_y.append(vcg_track[1] + 0.5)
if_mid, y = tracks(ptap_y[-1] + 1.1, with_shield(IF_NETS), 0.8, 1.2)
cg_y[1] = y + 0.5 + 0.72
s_high, y = tracks(cg_y[1] + cg_h + 0.7, with_shield(S_NETS), 0.8, 1.2)
ptap_y.append(y + 0.5)

for column, row, source_net, drain_net in CG_QUAD:
    x = QUAD_X + column * COLUMN + (COLUMN - cg_width) / 2
    unit = mos("nmos", x, cg_y[row], cg["w"], cg["ng"], source_top=row == 1, gate_below=row == 1)
    stub(unit["gate_stub"], unit["gate"], vcg_track)
    stub(unit["drain_stub"], unit["drain"], if_mid[drain_net])
    stub(unit["source_stub"], unit["source"], (s_mid if row == 0 else s_high)[source_net])

# end dummies of the cg rows, tied to the vss lanes
gap = COLUMN - cg_width
for row in (0, 1):
    left = QUAD_X + gap / 2 - gap - 1.32
    right = QUAD_X + 4 * COLUMN - gap / 2 + gap
    dummy(left, cg_y[row], 2 * cg_h, 2, row == 1, (0.0, left + 1.25))
    dummy(right, cg_y[row], 2 * cg_h, 2, row == 1, (right + 0.07, RIGHT))

rect("m4", TRACK_X[0], vcg_track[0], TRACK_X[1], vcg_track[1])
label("vcg", "m4", TRACK_X[0] + 1.0, sum(vcg_track) / 2)
draw_tracks(if_mid, *TRACK_X)
draw_tracks(s_high, *TRACK_X)

# if bus, out to the load capacitors
if_bus, y = tracks(ptap_y[-1] + 1.2, with_shield(IF_NETS), 1.0, 2.0)
load_x = UPPER_CENTRE - (4.0 * (len(LOAD_ROW) - 1) + 2.0) / 2
bus_end = load_x + 4.0 * (len(LOAD_ROW) - 1) + 2.5
draw_tracks(if_bus, TRACK_X[0], bus_end)
for name in IF_NETS:
    label(name, "m4", RIGHT + 1.0, sum(if_bus[name]) / 2)

# substrate strips and vss lanes
for y in ptap_y:
    ptap_strip(TRACK_X[0], TRACK_X[1], y, 0.0, RIGHT)
for x1, x2 in [(0.0, 3.0), (RIGHT - 3.0, RIGHT)]:
    rect("m1", x1, 0.0, x2, if_bus["if_qn"][1])

# side lanes
for name, (x1, x2) in S_LANE.items():
    rect("m5", x1, s_low[name][0], x2, s_high[name][1])
    for track in (s_low, s_mid, s_high):
        cuts("via4", x1, track[name][0], x2, track[name][1])
for name, (x1, x2) in IF_LANE.items():
    rect("m5", x1, if_mid[name][0], x2, if_bus[name][1])
    for track in (if_mid, if_bus):
        cuts("via4", x1, track[name][0], x2, track[name][1])

# gate bias resistors, beside the switch quad on the lo tracks
rbias = SIZE["rbias"]
vlo_track = (lo_track["lo_qn"][1] + 3.0, lo_track["lo_qn"][1] + 3.4)
bias_y = vlo_track[1] + 1.0
bias_end = BIAS_X
for index, name in enumerate(BIAS_ORDER):
    x = BIAS_X + 17.0 * index
    place("rsil", x, bias_y, w=f"{rbias['w']}u", l=f"{rbias['segment']}u",
          NumberOfSegments=rbias["segments"], SegmentConnection="Serial", SegmentSpacing="2u")
    stack(x + 0.02, vlo_track[0], x + 0.48, bias_y - 0.07, "m1", "m4")
    far = x + 2.0 * (rbias["segments"] - 1)
    stack(far + 0.02, vlo_track[1] + 0.3, far + 0.48, bias_y - 0.07, "m1", "m3")
    riser(far + 0.02, far + 0.48, (vlo_track[1] + 0.3, bias_y - 0.07), lo_track["lo_" + name])
    bias_end = far + 0.5
rect("m4", BIAS_X, vlo_track[0], bias_end, vlo_track[1])
label("vlo", "m4", BIAS_X + 1.0, sum(vlo_track) / 2)
draw_tracks(lo_track, TRACK_X[0], bias_end)
for name in LO_NETS:
    label(name, "m4", RIGHT + 1.0, sum(lo_track[name]) / 2)

# loads and low-gain resistors, one row, feet on the if bus
load_y = if_bus["if_qn"][1] + 1.3
load_top = {}
for index, (kind, name) in enumerate(LOAD_ROW):
    x = load_x + 4.0 * index
    part = SIZE[kind]
    place("rsil", x, load_y, w=f"{part['w']}u", l=f"{part['l']}u")
    stack(x + 0.02, load_y - 1.0, x + 1.98, load_y - 0.07, "m1", "m3")
    riser(x + 0.5, x + 1.5, (load_y - 1.0, load_y - 0.07), if_bus["if_" + name])
    top_y = load_y + part["l"]
    stack(x + 0.02, top_y + 0.07, x + 1.98, top_y + 1.0, "m1", "m3")
    load_top[(kind, name)] = (x, top_y)

# vdd, h and gain tracks above the resistors
y = max(top for _, top in load_top.values()) + 1.6
vdd_track = (y, y + 3.0)
h_track, y = tracks(y + 3.3, with_shield(H_NETS), 0.8, 1.0)
gain_track = (y + 0.5, y + 1.1)
for (kind, name), (x, top_y) in load_top.items():
    track = vdd_track if kind == "rload" else h_track["h_" + name]
    riser(x + 0.5, x + 1.5, (top_y + 0.07, top_y + 1.0), track)
vdd_straps = [(UPPER[0], UPPER[0] + 3.0), (UPPER[1] - 3.0, UPPER[1])]
for x1, x2 in vdd_straps:
    cuts("via4", x1, vdd_track[0], x2, vdd_track[1])
rect("m4", UPPER[0], vdd_track[0], UPPER[1], vdd_track[1])
draw_tracks(h_track, UPPER[0] + 0.5, UPPER[1] - 0.5, tie="vdd", ends=UPPER)
rect("m4", UPPER[0] + 0.5, gain_track[0], UPPER[1] - 0.5, gain_track[1])
label("gain", "m4", UPPER[0] + 1.5, sum(gain_track) / 2)

# low-gain switches in their well, source up to the vdd rail
plow = SIZE["plow"]
plow_h = plow["w"] / plow["ng"]
plow_width = 0.30 + plow["ng"] * PITCH
plow_x = UPPER_CENTRE - (3 * PLOW_PITCH + plow_width) / 2
plow_y = gain_track[1] + 0.6 + 0.72
rail_y = plow_y + plow_h + 2.7
rect("nwell", plow_x - 1.0, plow_y - 1.2, plow_x + 3 * PLOW_PITCH + plow_width + 1.0, rail_y)
place("ntap1", plow_x, plow_y + plow_h + 1.0, w=f"{3 * PLOW_PITCH + plow_width:.3f}u", l="1u")
for index, name in enumerate(BIAS_ORDER):
    x = plow_x + PLOW_PITCH * index
    unit = mos("pmos", x, plow_y, plow["w"], plow["ng"], source_top=True, gate_below=True)
    stub(unit["gate_stub"], unit["gate"], gain_track)
    stub(unit["drain_stub"], unit["drain"], h_track["h_" + name])
    x1, x2 = unit["source_stub"]
    rect("m3", x1, unit["source"][0], x2, rail_y + 1.0)
    cuts("via2", x1, unit["source"][0], x2, unit["source"][1])

# vdd rail, with straps down to the vdd track
stack(UPPER[0], rail_y, UPPER[1], rail_y + 4.0, "m1", "m5")
rect("m1", plow_x, plow_y + plow_h + 1.0, plow_x + 3 * PLOW_PITCH + plow_width, rail_y)
for x1, x2 in vdd_straps:
    rect("m5", x1, vdd_track[0], x2, rail_y)
label("vdd", "m5", UPPER[0] + 10.0, rail_y + 2.0)

# load capacitors, bottom plates from the if bus, top plates on vdd
side = SIZE["cload"]["side"]
cap_y = if_bus["if_qn"][1] + 1.9
for column, row, name in CLOAD_QUAD:
    x = CAP_X + CAP_PITCH * column
    y = cap_y + CAP_PITCH * row
    place("cmim", x, y, w=f"{side}u", l=f"{side}u")
    riser_x = x + 4.0 + 4.0 * row
    riser(riser_x, riser_x + 1.0, (y + 0.5, y + 2.5), if_bus[name])
    rect("m4", riser_x - 0.5, y + 0.5, riser_x + 1.5, y + 2.5)
    cuts("via3", riser_x, y + 0.5, riser_x + 1.0, y + 2.5)
    cuts("via4", riser_x - 0.5, y + 0.5, riser_x + 1.5, y + 2.5)
for row in (0, 1):
    y = cap_y + CAP_PITCH * row
    rect("tm1", CAP_X + 0.465, y + 20.0, CAP_X + 3 * CAP_PITCH + side - 0.465, y + 38.0)
rect("m5", 0.0, rail_y, UPPER[0], rail_y + 4.0)
rect("tm1", CAP_X + 20.0, rail_y, CAP_X + 3 * CAP_PITCH + 38.0, rail_y + 4.0)
for column in range(4):
    x = CAP_X + CAP_PITCH * column
    rect("tm1", x + 20.0, cap_y + 20.0, x + 38.0, rail_y + 4.0)
    cuts("topvia1", x + 20.0, rail_y, x + 38.0, rail_y + 4.0)

os.makedirs("build", exist_ok=True)
layout.write(os.path.join("build", "rx_core.gds"))
