import os

import klayout.db as db

# sizes and nets, as in the netlist
# device: (type, drain, gate, source, width in um, fingers)


def inverter(inp, out, wn, ngn, wp, ngp):
    return [{"p": ("p", out, inp, "vdd", wp, ngp), "n": ("n", out, inp, "vss", wn, ngn)}]


def driver(inp, out, stages):
    nets = [inp] + [f"{inp}.{k + 1}" for k in range(len(stages) - 1)] + [out]
    columns = []
    for k, (wn, ngn, wp, ngp) in enumerate(stages):
        columns += inverter(nets[k], nets[k + 1], wn, ngn, wp, ngp)
    return columns


def nor2(name, start, stop, out, pmos, nmos_start, nmos_stop):
    mid = name + ".mid"
    return [{"p": ("p", out, start, mid) + pmos, "n": ("n", out, start, "vss") + nmos_start},
            {"p": ("p", mid, stop, "vdd") + pmos, "n": ("n", out, stop, "vss") + nmos_stop}]


def switch_pair(lo, legs, size):
    return [{"n": ("n", rf, lo, hold) + size} for rf, hold in legs]


SWITCH = (8, 4)
NOR_PMOS, NOR_START, NOR_STOP = (3.5, 1), (0.37, 1), (1.53, 1)
DRIVER = [(1, 1, 2.1, 1), (2.7, 2, 4.2, 2), (6, 4, 9.3, 4), (8.4, 8, 19, 8)]
UNIT = 38.5

# columns from the axis outward, the q side drawn as the mirror image of the i side
I_SIDE = (switch_pair("lo0", [("rfp", "hip"), ("rfn", "hin")], SWITCH)
          + switch_pair("lo180", [("rfp", "hin"), ("rfn", "hip")], SWITCH)
          + nor2("g0", "ib", "q", "n0", NOR_PMOS, NOR_START, NOR_STOP)
          + driver("n0", "lo0", DRIVER)
          + nor2("g180", "i", "qb", "n180", NOR_PMOS, NOR_START, NOR_STOP)
          + driver("n180", "lo180", DRIVER))
Q_SIDE = (switch_pair("lo90", [("rfp", "hqn"), ("rfn", "hqp")], SWITCH)
          + switch_pair("lo270", [("rfp", "hqp"), ("rfn", "hqn")], SWITCH)
          + nor2("g90", "qb", "ib", "n90", NOR_PMOS, NOR_START, NOR_STOP)
          + driver("n90", "lo90", DRIVER)
          + nor2("g270", "q", "i", "n270", NOR_PMOS, NOR_START, NOR_STOP)
          + driver("n270", "lo270", DRIVER))

# hold capacitor units (top plate, bottom plate), the first nearest the core
I_CAPS = [("hip", "hin"), ("hin", "hip")] * 4
Q_CAPS = [("hqn", "hqp"), ("hqp", "hqn")] * 4
HOLD_TRACKS = [("hip", "hqn"), ("hin", "hqp")]
RF = ["rfp", "rfn"]
PORTS = ["i", "ib", "q", "qb"] + RF

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("mixcore")
LAYERS = {"poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0),
          "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "m5": (67, 0), "tm1": (126, 0),
          "nwell": (31, 0), "psd": (14, 0), "m1pin": (8, 2), "m3pin": (30, 2), "m3text": (30, 25)}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def um(value):
    return int(round(value * 1000))


def rect(name, x0, y0, x1, y1, trans=db.Trans()):
    top.shapes(layer[name]).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)).transformed(trans))


def pcell(name, params, trans):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise ValueError(f"no PCell {name}: set KLAYOUT_PATH to the kit's klayout folder")
    top.insert(db.CellInstArray(cell.cell_index(), trans))


def label(pin_layer, x, y, text):
    rect(pin_layer, x - 100, y - 100, x + 100, y + 100)
    top.shapes(layer[pin_layer]).insert(db.Text(text, db.Trans(x, y)))


# device geometry in nm, drawn with its channel side up and its gate contact on the left;
# the drain and source bars reach past the last strip to leave room for two stubs
PITCH = 510
GATE_PAD = (-410, -110)
BAR = 300
RAIL = (-1720, -880)
TAP = (-1800, -800)
STUB = 410
REACH = 500
SHIELD = 2


def active_width(fingers):
    return fingers * PITCH + 300


def widened(strips):
    low, high = strips[0][0], strips[-1][1]
    if high - low < BAR:
        middle = (low + high) // 2
        low, high = middle - BAR // 2, middle + BAR // 2
    return low, high


def device_pins(device, rail):
    _, drain, gate, source, width, fingers = device
    if drain == rail:
        drain, source = source, drain
    finger = um(width) // fingers
    strips = [(k * PITCH + 70, k * PITCH + 230) for k in range(fingers + 1)]
    pins = [(gate, -260, -260, finger + 330)]
    low, high = widened(strips[1::2])
    pins.append((drain, low + 150, high + REACH - 150, finger + 600 + BAR // 2))
    if source != rail:
        low, high = widened(strips[0::2])
        pins.append((source, low + 150, high + REACH - 150, -500 + BAR // 2))
    return pins


def draw_device(device, trans, rail):
    kind, drain, gate, source, width, fingers = device
    if drain == rail:
        drain, source = source, drain
    finger = um(width) // fingers
    pcell("nmos" if kind == "n" else "pmos", {"w": f"{width}u", "l": "0.13u", "ng": str(fingers)}, trans)

    # gate bar and contact
    for k in range(fingers):
        rect("poly", k * PITCH + 340, finger, k * PITCH + 470, finger + 380, trans)
    rect("poly", GATE_PAD[0], finger + 180, (fingers - 1) * PITCH + 470, finger + 380, trans)
    rect("poly", GATE_PAD[0], finger + 180, GATE_PAD[1], finger + 480, trans)
    rect("cont", -340, finger + 250, -180, finger + 410, trans)
    rect("m1", GATE_PAD[0], finger + 180, GATE_PAD[1], finger + 480, trans)

    # drains joined on the channel side, sources on the far side or at the rail
    strips = [(k * PITCH + 70, k * PITCH + 230) for k in range(fingers + 1)]
    for x0, x1 in strips[1::2]:
        rect("m1", x0, finger - 100, x1, finger + 600 + BAR, trans)
    low, high = widened(strips[1::2])
    rect("m1", low, finger + 600, high + REACH, finger + 600 + BAR, trans)
    for x0, x1 in strips[0::2]:
        rect("m1", x0, RAIL[1] - 20 if source == rail else -500, x1, 100, trans)
    if source != rail:
        low, high = widened(strips[0::2])
        rect("m1", low, -500, high + REACH, -500 + BAR, trans)


# placement: columns from the axis outward, n row at y = 0, p row flipped above the channel
GAP = 2 * REACH + 600


def origins(columns):
    edge, result = -GAP // 2, []
    for column in columns:
        width = max(active_width(device[5]) for device in column.values())
        result.append(edge - width)
        edge -= width + REACH + 300 - GATE_PAD[0]
    return result


placements = []
for columns, xs, mirror in ((I_SIDE, origins(I_SIDE), False), (Q_SIDE, [-x for x in origins(Q_SIDE)], True)):
    for column, x in zip(columns, xs):
        for row, device in column.items():
            placements.append((row, device, x, mirror))
n_height = max(um(d[4]) // d[5] for row, d, x, m in placements if row == "n")
p_height = max(um(d[4]) // d[5] for row, d, x, m in placements if row == "p")
left = min(x for row, d, x, m in placements if not m) + GATE_PAD[0] - 1000
right = max(x for row, d, x, m in placements if m) - GATE_PAD[0] + 1000
channel_bottom = n_height + 600 + BAR + 400
hold_nets = {net for pair in HOLD_TRACKS for net in pair}

# pins, with the p row's heights measured down from its top
pins = []
for row, device, x, mirror in placements:
    sign = -1 if mirror else 1
    for net, low, high, y in device_pins(device, "vss" if row == "n" else "vdd"):
        xs = sorted((x + sign * low, x + sign * high))
        if net in hold_nets:
            extent = (-10 ** 9, y + 150)
        elif row == "p":
            extent = (channel_bottom, 10 ** 9)
        else:
            extent = (y - 150, 10 ** 9)
        pins.append({"net": net, "low": xs[0], "high": xs[1], "y": y, "row": row, "extent": extent,
                     "step": sign})

# a metal2 stub from each pin, packed from the gate side, and the same for its mirror image;
# stubs keep apart wherever their heights overlap, unless they are one
half = len(pins) // 2
pairs = list(zip(pins[:half], pins[half:]))
if any((a["row"], a["y"], a["low"], a["high"]) != (b["row"], b["y"], -b["high"], -b["low"]) for a, b in pairs):
    raise ValueError("the q side must be the mirror image of the i side")
placed = []


def free(net, x, extent):
    for other, ox, oextent in placed:
        if (other, ox) != (net, x) and abs(ox - x) < STUB and extent[0] < oextent[1] + 210 \
                and oextent[0] < extent[1] + 210:
            return False
    return True


for pin, image in sorted(pairs, key=lambda pair: (pair[0]["high"] - pair[0]["low"], -pair[0]["high"])):
    same = [ox for other, ox, _ in placed if other == pin["net"] and pin["low"] <= ox <= pin["high"]]
    for x in same + list(range(-(-pin["low"] // 10) * 10, pin["high"] + 1, 10)):
        if free(pin["net"], x, pin["extent"]):
            placed.append((pin["net"], x, pin["extent"]))
            if free(image["net"], -x, image["extent"]):
                break
            placed.pop()
    else:
        raise ValueError(f"no room for a stub of {pin['net']} near x = {pin['low'] / 1000} um")
    placed.append((image["net"], -x, image["extent"]))
    pin["x"], image["x"] = x, -x

# channel tracks in metal3, the switches' nets nearest the n row, each net level with its image
spans = {}
for pin in pins:
    if pin["net"] not in hold_nets:
        low, high = spans.get(pin["net"], (pin["x"], pin["x"]))
        spans[pin["net"]] = (min(low, pin["x"]), max(high, pin["x"]))
twin = {a["net"]: b["net"] for a, b in pairs}
gates = {d[2] for row, d, x, m in placements if d[3] in hold_nets}
rank = {net: 0 if net in RF else 1 if net in gates else 2 for net in spans}
crossing = sorted(net for net, (low, high) in spans.items() if net not in RF and low < 0 < high)
tracks, track_y = [], {}
for net in sorted(set(spans) - set(crossing), key=lambda n: (rank[n], spans[n][0])):
    if net in track_y:
        continue
    group = {net, twin.get(net, net)}
    index = 0
    while index < len(tracks) and not all(
            spans[n][1] + 710 <= a or b + 710 <= spans[n][0] for n in group for a, b in tracks[index]):
        index += 1
    if index == len(tracks):
        tracks.append([])
    for n in group:
        tracks[index].append(spans[n])
        track_y[n] = channel_bottom + 100 + STUB * index

# The nets that cross the axis share one length and sit between grounded shields, so that
# each carries the same wire load and no phase gets a head start.
common = (min(spans[net][0] for net in crossing), max(spans[net][1] for net in crossing))
shields = []
for k, net in enumerate(crossing):
    shields.append(channel_bottom + 100 + STUB * (len(tracks) + SHIELD * 2 * k))
    track_y[net] = shields[-1] + SHIELD * STUB
    spans[net] = common
shields.append(channel_bottom + 100 + STUB * (len(tracks) + SHIELD * 2 * len(crossing)))
p_top = shields[-1] + STUB + 300 + BAR + 600 + p_height
for pin in pins:
    if pin["row"] == "p":
        pin["y"] = p_top - pin["y"]

# hold tracks below the n row, wide for low resistance
hold_y = {net: TAP[0] - 1200 - 2600 * index for index, pair in enumerate(HOLD_TRACKS) for net in pair}
hold_span = {net: [] for net in hold_nets}

# devices, stubs and tracks
for row, device, x, mirror in placements:
    if row == "n":
        trans = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, x, 0)
    else:
        trans = db.Trans(db.Trans.R180 if mirror else db.Trans.M0, x, p_top)
    draw_device(device, trans, "vss" if row == "n" else "vdd")
for pin in pins:
    x, y = pin["x"], pin["y"]
    target = hold_y[pin["net"]] if pin["net"] in hold_nets else track_y[pin["net"]]
    rect("via1", x - 95, y - 95, x + 95, y + 95)
    rect("m2", x - 100, min(y, target) - 150, x + 100, max(y, target) + 150)
    rect("via2", x - 95, target - 95, x + 95, target + 95)
    if pin["net"] in hold_nets:
        hold_span[pin["net"]].append(x)
for net, (low, high) in spans.items():
    extra = max(150, (800 - high + low) // 2)
    rect("m3", low - extra, track_y[net] - 100, high + extra, track_y[net] + 100)
for y in shields:
    rect("m3", left + 300, y - 100, right - 300, y + 100)
for x in (left + 500, right - 500):
    rect("via1", x - 95, sum(RAIL) // 2 - 95, x + 95, sum(RAIL) // 2 + 95)
    rect("m2", x - 100, sum(RAIL) // 2 - 150, x + 100, shields[-1] + 150)
    for y in shields:
        rect("via2", x - 95, y - 95, x + 95, y + 95)

# rails with substrate and well ties
rect("m1", left, RAIL[0], right, RAIL[1])
pcell("ptap1", {"w": f"{(right - left) / 1000}u", "l": f"{(TAP[1] - TAP[0]) / 1000}u"}, db.Trans(left, TAP[0]))
rect("m1", left, p_top - RAIL[1], right, p_top - RAIL[0])
pcell("ntap1", {"w": f"{(right - left) / 1000}u", "l": f"{(TAP[1] - TAP[0]) / 1000}u"}, db.Trans(left, p_top - TAP[1]))
rect("nwell", left - 400, p_top - p_height - 600 - BAR - 400, right + 400, p_top - TAP[0] + 400)
rect("psd", left, p_top - p_height - 300, right, p_top + 300)

# hold capacitors beside the core, a metal5 tab to the bottom plate and a topmetal1 tab to the top plate
size = um(UNIT)
cap_bottom = max(hold_y.values()) + 2400


def draw_caps(caps, edge, direction):
    for index, (top_net, bottom_net) in enumerate(caps):
        near = edge + direction * (1000 + index * (size + 2000))
        x0 = near if direction > 0 else near - size
        pcell("cmim", {"w": f"{UNIT}u", "l": f"{UNIT}u"}, db.Trans(x0, cap_bottom))
        bottom_x, top_x = x0 + size // 4, x0 + 3 * size // 4
        rect("m5", bottom_x - 500, hold_y[bottom_net] - 400, bottom_x + 500, cap_bottom)
        pcell("via_stack", {"b_layer": "Metal3", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2},
              db.Trans(bottom_x, hold_y[bottom_net]))
        rect("tm1", top_x - 1050, hold_y[top_net] - 1050, top_x + 1050, cap_bottom + 2000)
        pcell("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2,
                            "vt1_columns": 2, "vt1_rows": 2}, db.Trans(top_x, hold_y[top_net]))
        hold_span[bottom_net].append(bottom_x)
        hold_span[top_net].append(top_x)


draw_caps(I_CAPS, left, -1)
draw_caps(Q_CAPS, right, 1)
for net, xs in hold_span.items():
    rect("m3", min(xs) - 500, hold_y[net] - 500, max(xs) + 500, hold_y[net] + 500)

# port labels on metal in the top cell, and plain labels on the lo lines for probes
for net in PORTS:
    label("m3pin", spans[net][0], track_y[net], net)
for net in sorted(gates):
    top.shapes(layer["m3text"]).insert(db.Text(net, db.Trans(spans[net][0], track_y[net])))
for net, xs in hold_span.items():
    label("m3pin", (min(xs) + max(xs)) // 20 * 10, hold_y[net], net)
label("m1pin", left + 500, sum(RAIL) // 2, "vss")
label("m1pin", left + 500, p_top - sum(RAIL) // 2, "vdd")

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/mixcore.gds")
