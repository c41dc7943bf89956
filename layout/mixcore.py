import os
import re

import klayout.db as db

# devices and nets from the cell netlists, so a resize is a rerun
MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
SCALE = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1, "m": 1e3}


def microns(value):
    value = value.lower()
    return float(value[:-1]) * SCALE[value[-1]] if value[-1] in SCALE else float(value) * 1e6


def read_netlist(path, cells):
    folder, name = os.path.dirname(path), None
    lines = []
    for raw in open(path):
        text = raw.split(";")[0].strip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text and not text.startswith("*"):
            lines.append(text)
    for text in lines:
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".include":
            read_netlist(os.path.join(folder, words[1].strip("\"'")), cells)
        elif keyword == ".subckt":
            name = words[1]
            cells[name] = {"ports": words[2:], "lines": []}
        elif keyword == ".ends":
            name = None
        elif name:
            nets = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=") for word in words[1:] if "=" in word)
            cells[name]["lines"].append((words[0], nets[:-1], nets[-1], params))
    return cells


def flatten(cells, cell, nets, path, devices):
    for name, pins, model, params in cells[cell]["lines"]:
        mapped = [nets.get(pin, path + pin) for pin in pins]
        if model in cells:
            flatten(cells, model, dict(zip(cells[model]["ports"], mapped)), path + name + ".", devices)
        elif model in MODELS:
            if abs(microns(params["l"]) - 0.13) > 1e-6:
                raise ValueError(f"{path}{name}: the drawing knows only l = 0.13 um")
            width, fingers = microns(params["w"]), int(params.get("ng", 1))
            if width / fingers < 0.3 and round(width * 1000) % (10 * fingers):
                raise ValueError(f"{path}{name}: a finger off the 10 nm grid draws without contacts")
            drain, gate, source = mapped[:3]
            devices.append({"group": path, "device": (MODELS[model], drain, gate, source, width, fingers)})
        elif model == "cap_cmim":
            devices.append({"group": path, "cap": (mapped[0], mapped[1]),
                            "size": (microns(params["w"]), microns(params["l"]))})
        else:
            raise ValueError(f"{path}{name}: no drawing for {model}")
    return devices


def natural(net):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", net)]


cells = read_netlist("cells/mixcore.spice", {})
ports = cells["mixcore"]["ports"]
devices = flatten(cells, "mixcore", {port: port for port in ports}, "", [])
caps = [d for d in devices if "cap" in d]
rails = {"vdd", "vss"}

# hold pairs are joined by capacitors, the first in port order is the i side
hold_nets = {net for d in caps for net in d["cap"]}
hold_pairs = []
for net in sorted(hold_nets, key=ports.index):
    if not any(net in pair for pair in hold_pairs):
        hold_pairs.append({net} | {n for d in caps if net in d["cap"] for n in d["cap"]})
if len(hold_pairs) != 2 or len({d["size"] for d in caps}) != 1:
    raise ValueError("expected two hold capacitors of equal units")
UNIT_W, UNIT_L = caps[0]["size"]

# switches with the rf net on the drain
switches, groups = [], {}
for d in devices:
    if "device" not in d:
        continue
    kind, drain, gate, source, width, fingers = d["device"]
    if drain in hold_nets:
        drain, source = source, drain
    if source in hold_nets:
        switches.append((kind, drain, gate, source, width, fingers))
    else:
        groups.setdefault(d["group"], []).append(d["device"])
RF = sorted({s[1] for s in switches}, key=ports.index)
sides = [sorted({s[2] for s in switches if s[3] in pair}, key=natural) for pair in hold_pairs]
phase_side = {phase: index for index, phases in enumerate(sides) for phase in phases}

# every other group by the phases it reaches and how many groups away
outputs = {g: {n for d in ds for n in (d[1], d[3])} - rails for g, ds in groups.items()}
inputs = {g: {d[2] for d in ds} for g, ds in groups.items()}
reach = {}
for g in groups:
    distance, seen, frontier, found = 0, {g}, [g], {}
    while frontier:
        following = []
        for h in frontier:
            for phase in outputs[h] & set(phase_side):
                found.setdefault(phase, distance)
            following += [k for k in groups if k not in seen and outputs[h] & inputs[k]]
        seen |= set(following)
        frontier, distance = following, distance + 1
    if not found:
        raise ValueError(f"{g} reaches no switch gate")
    reach[g] = found


def group_columns(group):
    p = [d for d in groups[group] if d[0] == "p"]
    n = [d for d in groups[group] if d[0] == "n"]
    return [{**({"p": p[k]} if k < len(p) else {}), **({"n": n[k]} if k < len(n) else {})}
            for k in range(max(len(p), len(n)))]


# columns from the axis outward: switches, each phase's groups upstream first,
# then groups that feed both sides, dealt out in turn
upstream = sorted(groups, key=lambda g: (-max(reach[g].values()), g))
shared = [g for g in upstream if len({phase_side[phase] for phase in reach[g]}) > 1]
columns = [[], []]
for index, phases in enumerate(sides):
    for phase in phases:
        columns[index] += [{"n": s} for s in sorted((s for s in switches if s[2] == phase), key=lambda s: RF.index(s[1]))]
    for phase in phases:
        for g in upstream:
            if g not in shared and min(reach[g], key=reach[g].get) == phase:
                columns[index] += group_columns(g)
    for g in shared[index::2]:
        columns[index] += group_columns(g)
I_SIDE, Q_SIDE = columns

# the q image of each hold net, from the switch in the same place
twin_hold = {}
for a, b in zip(I_SIDE, Q_SIDE):
    if "n" in a and a["n"] in switches:
        if twin_hold.setdefault(a["n"][3], b["n"][3]) != b["n"][3]:
            raise ValueError("the q switches are no mirror image of the i switches")

# hold capacitor units (top plate, bottom plate), the first nearest the core, plates alternating
first = sorted(hold_pairs[0], key=ports.index)
orientations = [[d["cap"] for d in caps if d["cap"] == (a, b)] for a, b in (first, first[::-1])]
I_CAPS = [cap for both in zip(*orientations) for cap in both]
Q_CAPS = [(twin_hold[a], twin_hold[b]) for a, b in I_CAPS]
if sorted(I_CAPS + Q_CAPS) != sorted(d["cap"] for d in caps):
    raise ValueError("the hold capacitor units must pair up by plate orientation")
HOLD_TRACKS = [(net, twin_hold[net]) for net in first]
PORTS = [port for port in ports if port not in hold_nets | rails]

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
        # two stubs on the switches' signal side, which halves their via resistance
        for second in (False, True)[:2 if net in RF or net in hold_nets else 1]:
            pins.append({"net": net, "low": xs[0], "high": xs[1], "y": y, "row": row, "extent": extent,
                         "step": sign, "second": second})

# a metal2 stub from each pin, packed from the gate side, and the same for its mirror image;
# stubs keep apart wherever their heights overlap, unless they are one
half = len(pins) // 2
pairs = list(zip(pins[:half], pins[half:]))
if any((a["row"], a["y"], a["low"], a["high"]) != (b["row"], b["y"], -b["high"], -b["low"]) for a, b in pairs):
    raise ValueError("the q side must be the mirror image of the i side")
placed = []


def free(net, x, extent, apart=False):
    for other, ox, oextent in placed:
        if ((other, ox) != (net, x) or apart) and abs(ox - x) < STUB and extent[0] < oextent[1] + 210 \
                and oextent[0] < extent[1] + 210:
            return False
    return True


for pin, image in sorted(pairs, key=lambda pair: (pair[0]["second"], pair[0]["high"] - pair[0]["low"],
                                                  -pair[0]["high"])):
    apart = pin["second"]
    same = [] if apart else [ox for other, ox, _ in placed if other == pin["net"] and pin["low"] <= ox <= pin["high"]]
    for x in same + list(range(-(-pin["low"] // 10) * 10, pin["high"] + 1, 10)):
        if free(pin["net"], x, pin["extent"], apart):
            placed.append((pin["net"], x, pin["extent"]))
            if free(image["net"], -x, image["extent"], apart):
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
track_y = {}


def pack(nets, base):
    tracks = []
    for net in sorted(nets, key=lambda n: (rank[n], spans[n][0])):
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
            track_y[n] = base + STUB * index
        # an empty track after each rf net, which cuts its coupling to the other leg by two thirds
        if net in RF:
            tracks.append([(-10 ** 9, 10 ** 9)])
    return len(tracks)


# nets with pins only in the p row run next to it, above the shields
rows = {}
for pin in pins:
    rows.setdefault(pin["net"], set()).add(pin["row"])
upper = {net for net in spans if rows[net] == {"p"} and net not in crossing}
lower = pack(set(spans) - set(crossing) - upper, channel_bottom + 100)

# The nets that cross the axis share one length and sit between grounded shields, so that
# each carries the same wire load and no phase gets a head start.
common = (min(spans[net][0] for net in crossing), max(spans[net][1] for net in crossing))
shields = []
for k, net in enumerate(crossing):
    shields.append(channel_bottom + 100 + STUB * (lower + SHIELD * 2 * k))
    track_y[net] = shields[-1] + SHIELD * STUB
    spans[net] = common
shields.append(channel_bottom + 100 + STUB * (lower + SHIELD * 2 * len(crossing)))
p_top = shields[-1] + STUB * (pack(upper, shields[-1] + STUB) + 1) + 300 + BAR + 600 + p_height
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
width, length = um(UNIT_W), um(UNIT_L)
cap_bottom = max(hold_y.values()) + 2400


def draw_caps(caps, edge, direction):
    for index, (top_net, bottom_net) in enumerate(caps):
        near = edge + direction * (1000 + index * (width + 2000))
        x0 = near if direction > 0 else near - width
        pcell("cmim", {"w": f"{UNIT_W}u", "l": f"{UNIT_L}u"}, db.Trans(x0, cap_bottom))
        bottom_x, top_x = x0 + width // 4, x0 + 3 * width // 4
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

# port labels on metal in the top cell, rf on the axis so i and q see one feed,
# and plain labels on the lo lines for probes
for net in PORTS:
    label("m3pin", 0 if net in RF else spans[net][0], track_y[net], net)
for net in sorted(gates):
    top.shapes(layer["m3text"]).insert(db.Text(net, db.Trans(spans[net][0], track_y[net])))
for net, xs in hold_span.items():
    label("m3pin", (min(xs) + max(xs)) // 20 * 10, hold_y[net], net)
label("m1pin", left + 500, sum(RAIL) // 2, "vss")
label("m1pin", left + 500, p_top - sum(RAIL) // 2, "vdd")

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/mixcore.gds")
