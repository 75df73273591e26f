import argparse
import os
import re
import sys

KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.insert(0, os.path.join(KLAYOUT_TECH, "python"))
sys.path.insert(0, os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python"))

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "nwell": (31, 0),
    "metal2.pin": (10, 2), "metal3.pin": (30, 2), "metal2.text": (10, 25), "metal3.text": (30, 25),
}

# routing pitch and widths in um, a little over the kit's minimum
TRACK = 0.24
PITCH = 0.8
STUB = 0.16
VIA = 0.19
ROUTE_PITCH = 1.0
PORT_PITCH = 2.0

# tap 0 rises from the input stage under the row, past no cell wiring, so its run is padded to the
# capacitance of the others
TAP0_EXTRA = 6.7

# extra run for each mux input, so that the extracted wiring of every tap and group is within 0.2 fF
INPUT_EXTRA = (14.0, 3.3, 0.0, 7.5)

# coarse cell rows, left to right: each net's devices together, x drains left of its column and x gates right
COARSE_ROWS = {
    "nmos": ["Mstarved", "Mstarve2", "Mstarve1", "Minn", "Min", "Minx", "Msnapd", "Msnap", "Mfoot", "Mload",
             "Mgaten", "Mchainn", "Mchainnd", "Msnapg", "Ms1dn", "Ms11m", "Ms11n", "Mobd1", "Ms12n", "Mqd1",
             "Ms21m", "Ms21n", "Mobd2", "Ms22n", "Mqd2", "Ms31m", "Ms31n", "Mobd3", "Ms32n", "Mqd3", "Ms41m",
             "Ms41n", "Mtapn", "Ms42n"],
    "pmos": ["Mkeepg", "Mkeepd", "Mkeep", "Mhold", "Mpre", "Mgatep", "Mchainp", "Mchainpd", "Ms1dp", "Ms11q",
             "Ms11p", "Ms12p", "Ms21q", "Ms21p", "Ms22p", "Ms31q", "Ms31p", "Ms32p", "Ms41q", "Ms41p", "Mtapp",
             "Ms42p"],
}

# devices with x on the gate alone, raised to the gate tracks to keep x's first metal short
COARSE_RAISED = ("Mload", "Mgaten", "Mgatep")

DEVICE_GAP = 0.6

# the coarse cell's devices stand closer, so that its own nets run shorter
COARSE_GAP = 0.35
GROUP_GAP = 1.2
TAP_EVERY = 12.0


def parse_subckt(path, name):
    devices = []
    inside = False
    for line in open(path):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            break
        if inside and words[0].upper().startswith("XM"):
            values = dict(re.findall(r"(\w+)=(\S+)", line))
            devices.append({
                "name": words[0][1:], "d": words[1], "g": words[2], "s": words[3], "b": words[4],
                "kind": "pmos" if "pmos" in words[5] else "nmos",
                "w": values["w"], "l": values["l"], "ng": int(values.get("ng", "1")),
            })
    if not inside:
        raise SystemExit(f"subcircuit {name} not found in {path}")
    return devices


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, cell, level, x, y):
        # cut with 0.05 um end enclosure on both metals, centred on (x, y)
        h = VIA / 2
        self.box(cell, f"via{level}", x - h, y - h, x + h, y + h)
        self.box(cell, f"metal{level}", x - h - 0.01, y - h - 0.05, x + h + 0.01, y + h + 0.05)
        self.box(cell, f"metal{level + 1}", x - h - 0.05, y - h - 0.025, x + h + 0.05, y + h + 0.025)

    def label(self, cell, level, name, x, y, port=True):
        layer = f"metal{level}.pin" if port else f"metal{level}.text"
        if port:
            self.box(cell, layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        cell.shapes(self.index[layer]).insert(pya.DText(name, x, y))


def measure_device(drawing, device):
    """the PCell of one device and its active, metal1 strips and gate fingers, active at the origin"""
    params = {"w": device["w"], "l": device["l"], "ng": device["ng"]}
    pcell = drawing.layout.create_cell(device["kind"], "SG13_dev", params)
    dbu = drawing.layout.dbu

    def boxes(layer):
        region = pya.Region(pcell.begin_shapes_rec(drawing.index[layer])).merged()
        return sorted((p.bbox().to_dtype(dbu) for p in region.each()), key=lambda b: b.left)

    active = pya.Region(pcell.begin_shapes_rec(drawing.index["activ"])).bbox().to_dtype(dbu)
    shift = pya.DVector(-active.left, -active.bottom)
    strips = [b.moved(shift) for b in boxes("metal1")]
    gates = [b.moved(shift) for b in boxes("gatpoly")]
    active = active.moved(shift)

    # the gate contact clears the strips and the active, and a strap over the fingers carries it
    strap_bottom = max(max(g.top for g in gates), active.top + 0.1)
    contact = max(strap_bottom + 0.07, max(s.top for s in strips) + 0.23)
    return {"cell": pcell, "shift": shift, "width": active.width(), "height": active.height(),
            "strips": strips, "gates": gates, "strap_bottom": strap_bottom, "contact": contact,
            "top": contact + 0.21}


def draw_device(drawing, cell, shape, x, y):
    cell.insert(pya.DCellInstArray(shape["cell"].cell_index(), pya.DTrans(shape["shift"] + pya.DVector(x, y))))
    gates = [g.moved(x, y) for g in shape["gates"]]
    cx = gates[0].center().x
    for g in gates:
        drawing.box(cell, "gatpoly", g.left, g.top - 0.01, g.right, y + shape["strap_bottom"] + 0.01)
    contact = y + shape["contact"]
    drawing.box(cell, "gatpoly", min(gates[0].left, cx - 0.15), y + shape["strap_bottom"],
                max(gates[-1].right, cx + 0.15), contact + 0.23)
    drawing.box(cell, "cont", cx - 0.08, contact, cx + 0.08, contact + 0.16)
    drawing.box(cell, "metal1", cx - 0.08, contact - 0.05, cx + 0.08, contact + 0.21)
    strips = [s.moved(x, y) for s in shape["strips"]]
    return cx, contact - 0.05, strips


def draw_leaf(drawing, name, netlist, buses, left=None, right=None, up=(), down=(), ports_at_end=False,
              track_order=("*",), gate_order=None, placement=None, gap=DEVICE_GAP, raised=()):
    """nmos row below the pmos row, each with its gate nets in a channel above it and its
    source and drain nets in a channel below it"""
    devices = parse_subckt(netlist, name)
    cell = drawing.layout.create_cell(name)

    # order: devices off the first net of track_order, then the left port's, the rest, and the right
    # port's last, so that the first net's tracks stay short
    def order(device):
        nets = (device["g"], device["d"], device["s"])
        if left in nets:
            return 1
        if right in nets:
            return 3
        return 2 if track_order[0] in nets else 0
    if placement:
        named = {d["name"]: d for d in devices}
        rows = [[named.pop(n) for n in placement[kind]] for kind in ("nmos", "pmos")]
        assert not named, f"{name}: no place for {sorted(named)}"
    else:
        rows = [sorted((d for d in devices if d["kind"] == kind), key=order) for kind in ("nmos", "pmos")]

    # x positions along each row, with a well tie every few devices
    plans = []
    row_width = 0.0
    for kind, row in zip(("nmos", "pmos"), rows):
        plan = []
        x = 0.8
        since_tap = TAP_EVERY
        for device in row:
            if since_tap >= TAP_EVERY:
                plan.append(("tap", x))
                x += 0.8 + GROUP_GAP
                since_tap = 0.0
            shape = measure_device(drawing, device)
            plan.append((device, x, shape))
            x += shape["width"] + gap
            since_tap += shape["width"] + gap
        plan.append(("tap", x + GROUP_GAP - gap))
        x += GROUP_GAP - gap + 0.8 + 0.8
        plans.append(plan)
        row_width = max(row_width, x)

    # channels: every net its own track; the left and right ports share the chain track
    channels = []
    y = 0.0
    for index, plan in enumerate(plans):
        gate_nets, sd_nets = [], []
        for item in plan:
            if item[0] == "tap":
                nets = ["vss" if index == 0 else "vdd"]
                gates = []
            else:
                nets = [item[0]["s"], item[0]["d"]]
                gates = [item[0]["g"]]
            sd_nets += [n for n in nets if n not in sd_nets]
            gate_nets += [n for n in gates if n not in gate_nets]
        # an output driven from drains alone still leaves on the chain track
        if index == 0 and right and left in gate_nets and right not in gate_nets:
            gate_nets.append(right)
        for bus in ("vdd", "vss"):
            for nets in (gate_nets, sd_nets):
                if bus not in nets:
                    nets.append(bus)
        # the tracks nearest the devices come first; nets listed late sit far from those listed early
        def ranking(names):
            return lambda n: (names.index(n) if n in names else names.index("*"), n)
        sd_nets.sort(key=ranking(track_order))
        gate_nets.sort(key=ranking(gate_order or track_order))
        y_sd = y + 0.8
        sd = {net: y_sd + (len(sd_nets) - 1 - i) * PITCH for i, net in enumerate(sd_nets)}
        base = y_sd + (len(sd_nets) - 1) * PITCH + 0.8
        tops = [item[2]["top"] for item in plan if item[0] != "tap"]
        gate = {}
        row_index = 0
        gate_y0 = base + max(tops) + 0.6
        for net in gate_nets:
            if net == right and left in gate:
                gate[net] = gate[left]
                continue
            gate[net] = gate_y0 + row_index * PITCH
            row_index += 1
        channels.append({"base": base, "sd": sd, "gate": gate})
        y = gate_y0 + (row_index - 1) * PITCH
    top = y + 0.8
    bottom = 0.0

    # pins first, so that each column can stand over the middle of its net's pins
    pins = {}
    for index, (plan, channel) in enumerate(zip(plans, channels)):
        for item in plan:
            if item[0] == "tap":
                net = "vss" if index == 0 else "vdd"
                pins.setdefault(("sd", index, net), []).append(item[1] + (0.39 if index == 0 else 0.25))
                continue
            device, xd, shape = item
            pins.setdefault(("gate", index, device["g"]), []).append(xd + shape["gates"][0].center().x)
            for number, strip in enumerate(shape["strips"]):
                net = device["s"] if number % 2 == 0 else device["d"]
                pins.setdefault(("sd", index, net), []).append(xd + strip.center().x)

    # columns join a net's channels or carry a port to an edge; port columns run far in
    # parallel outside the cell, so they keep a wider spacing from each other
    present = {}
    for index, channel in enumerate(channels):
        for kind in ("sd", "gate"):
            for net, yt in channel[kind].items():
                present.setdefault(net, []).append(yt)
    columns = {}
    ports_out = list(up) + list(down)
    wanted = [n for n, ys in present.items() if len(ys) > 1 or n in ports_out]
    if ports_at_end:
        # every port column sees the same wiring around it, after the devices
        for number, net in enumerate(ports_out):
            columns[net] = row_width + 0.4 + number * PORT_PITCH
        wanted = [n for n in wanted if n not in columns]
    for net in sorted(wanted, key=lambda n: (n not in ports_out, n not in buses, n)):
        xs = sorted(x for (kind, index, n), points in pins.items() if n == net for x in points)
        target = xs[len(xs) // 2] if xs and net not in buses else row_width / 2
        # the right port's column stays clear of the left port's end of the shared chain track
        floor = 0.6
        if net == right and ("gate", 0, left) in pins:
            floor = max(pins[("gate", 0, left)]) + 0.95
        for step in range(400):
            x = round(target + (step + 1) // 2 * PITCH * (1 if step % 2 else -1), 3)
            clear = all(abs(x - other) >= (PORT_PITCH if net in ports_out and name in ports_out else PITCH)
                        for name, other in columns.items())
            # a short row lets the right port's column stand past its devices
            reach = row_width - 0.6 + (4.0 if net == right else 0.0)
            if clear and floor < x < reach:
                columns[net] = x
                break
        else:
            raise SystemExit(f"{name}: no room for the column of {net}")
    width = max([row_width] + [x + 0.8 for x in columns.values()])

    # devices, ties, stubs and tracks
    ends = {}
    for index, (plan, channel) in enumerate(zip(plans, channels)):
        base = channel["base"]
        tallest = max(item[2]["top"] for item in plan if item[0] != "tap")
        pmos = []
        for item in plan:
            if item[0] == "tap":
                xt = item[1]
                net = "vss" if index == 0 else "vdd"
                if index == 0:
                    tap = drawing.layout.create_cell("ptap1", "SG13_dev", {})
                    cell.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(xt, base)))
                    xc = xt + 0.39
                else:
                    drawing.box(cell, "activ", xt, base, xt + 0.5, base + 1.0)
                    for yc in (0.15, 0.67):
                        drawing.box(cell, "cont", xt + 0.17, base + yc, xt + 0.33, base + yc + 0.16)
                    drawing.box(cell, "metal1", xt + 0.17, base + 0.10, xt + 0.33, base + 0.88)
                    xc = xt + 0.25
                ends.setdefault(("sd", index, net), []).append((xc, base + 0.3))
                continue
            device, xd, shape = item
            # a raised device has its gate contact just under the gate tracks
            lift = tallest - shape["top"] if device["name"] in raised else 0.0
            cx, pad_bottom, strips = draw_device(drawing, cell, shape, xd, base + lift)
            ends.setdefault(("gate", index, device["g"]), []).append((cx, pad_bottom))
            for number, strip in enumerate(strips):
                net = device["s"] if number % 2 == 0 else device["d"]
                ends.setdefault(("sd", index, net), []).append((strip.center().x, strip.top))
            if device["kind"] == "pmos":
                pmos.append(pya.DBox(xd, base + lift, xd + shape["width"], base + lift + shape["height"]))
        if pmos:
            ties = [item[1] for item in plan if item[0] == "tap"]
            height = max(b.top for b in pmos)
            drawing.box(cell, "nwell", min(ties) - 0.4, base - 0.6, max(ties) + 0.9, max(height, base + 1.0) + 0.6)
            # the implant stays clear of the nwell ties in the gaps
            for box in pmos:
                drawing.box(cell, "psd", box.left - 0.3, base - 0.3, box.right + 0.3, height + 0.3)

    spans = {}
    for (kind, index, net), points in ends.items():
        yt = channels[index][kind][net]
        for xc, yend in points:
            if kind == "gate":
                drawing.box(cell, "metal1", xc - STUB / 2, yend, xc + STUB / 2, yt)
            else:
                drawing.box(cell, "metal1", xc - STUB / 2, yt, xc + STUB / 2, yend)
            drawing.via(cell, 1, xc, yt)
    for index, channel in enumerate(channels):
        for kind in ("sd", "gate"):
            for net, yt in channel[kind].items():
                xs = [p[0] for p in ends.get((kind, index, net), [])]
                if net in columns:
                    xs.append(columns[net])
                if not xs:
                    xs = [0.5]
                lo, hi = min(xs) - 0.35, max(xs) + 0.35
                if net in buses:
                    lo, hi = 0.0, width
                if net == left and kind == "gate":
                    lo = 0.0
                if net == right and kind == "gate" and left in channel["gate"]:
                    hi = width
                drawing.box(cell, "metal2", lo, yt - TRACK / 2, hi, yt + TRACK / 2)
                spans[(kind, index, net)] = (lo, hi)
    for net, xc in columns.items():
        ys = present[net]
        for yt in ys:
            drawing.via(cell, 2, xc, yt)
        lo, hi = min(ys) - 0.15, max(ys) + 0.15
        if net in up:
            hi = top
        if net in down:
            lo = bottom
        drawing.box(cell, "metal3", xc - TRACK / 2, lo, xc + TRACK / 2, hi)

    # the chain track is shared by the left and right ports
    if left and right:
        a, b = spans[("gate", 0, left)], spans[("gate", 0, right)]
        assert a[1] + 0.21 < b[0], f"{name}: {left} and {right} overlap on the chain track"

    gate_y = {net: yt for net, yt in channels[0]["gate"].items()}
    gate_y.update({net: yt for net, yt in channels[-1]["gate"].items() if net not in gate_y})
    return {
        "cell": cell, "width": width, "top": top, "bottom": bottom,
        "gate_y": gate_y, "sd_y": channels[0]["sd"], "channels": channels, "columns": columns,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlists", default="build/xschem")
    parser.add_argument("--out", default="build/gds/mbasp_seg3.gds")
    parser.add_argument("--png", default="")
    args = parser.parse_args()

    drawing = Drawing()
    coarse = draw_leaf(drawing, "mbasp_cell_x4", os.path.join(args.netlists, "mbasp_cell_x4.spice"),
                       buses=("vdd", "vss", "phib", "vb"), left="in", right="out", up=("tap",),
                       track_order=("x", "o", "n1", "tap", "*", "out", "phib", "vdd", "vss", "vb"),
                       gate_order=("x", "vss", "in", "o", "*", "phib", "vdd", "vb"), placement=COARSE_ROWS,
                       gap=COARSE_GAP, raised=COARSE_RAISED)
    mux = draw_leaf(drawing, "mbasp_mux4", os.path.join(args.netlists, "mbasp_mux4.spice"),
                    buses=("vdd", "vss", "s0", "s1", "s2", "s3", "sb0", "sb1", "sb2", "sb3", "phi"),
                    down=("in0", "in1", "in2", "in3"), up=("out",), ports_at_end=True)
    stage = draw_leaf(drawing, "mbasp_stage", os.path.join(args.netlists, "mbasp_stage.spice"),
                      buses=("vdd", "vss", "phib"), left="in", right="out", up=("tap",),
                      track_order=("ob", "tap", "*", "out", "phib", "vdd", "vss"), gate_order=("in", "ob", "*", "phib"))
    top = drawing.layout.create_cell("mbasp_seg3")
    draw_segment(drawing, top, coarse, stage, mux)

    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    drawing.layout.write(args.out)
    if args.png:
        write_png(args.out, args.png)


def draw_segment(drawing, top, coarse, stage, mux):
    pitch = coarse["width"]
    gap = 2.4
    chain_y = coarse["gate_y"]["in"]
    vss_gate_y = coarse["gate_y"]["vss"]

    # dummy, sixteen cells abutted, dummy
    origins = [0.0]
    x = pitch + gap
    for _ in range(16):
        origins.append(x)
        x += pitch
    origins.append(x + gap)
    for origin in origins:
        top.insert(pya.DCellInstArray(coarse["cell"].cell_index(), pya.DTrans(origin, 0)))
    left_edge = -2.0 - 2 * PITCH
    right_edge = origins[-1] + coarse["width"]

    # buses across the two gaps
    bridged = [y for n, y in tracks(coarse) if n in ("vdd", "vss", "phib", "vb")]
    for lo, hi in ((pitch, origins[1]), (origins[16] + pitch, origins[17])):
        for y in bridged:
            drawing.box(top, "metal2", lo - 0.2, y - TRACK / 2, hi + 0.2, y + TRACK / 2)

    # dummy inputs held low
    for xc, reach in ((-0.5, 0.0), (origins[17] - 0.7, origins[17])):
        drawing.box(top, "metal2", xc - 0.3, chain_y - TRACK / 2, reach + 0.1, chain_y + TRACK / 2)
        drawing.via(top, 2, xc, chain_y)
        drawing.via(top, 2, xc, vss_gate_y)
        drawing.box(top, "metal2", xc - 0.3, vss_gate_y - TRACK / 2, reach + 0.1, vss_gate_y + TRACK / 2)
        drawing.box(top, "metal3", xc - TRACK / 2, min(chain_y, vss_gate_y) - 0.15,
                    xc + TRACK / 2, max(chain_y, vss_gate_y) + 0.15)

    # end out of cell 15
    end_x = origins[16] + pitch
    drawing.box(top, "metal2", end_x - 0.1, chain_y - TRACK / 2, end_x + 0.8, chain_y + TRACK / 2)
    drawing.label(top, 2, "end", end_x + 0.5, chain_y)
    for index in range(1, 16):
        drawing.label(top, 2, f"c{index}", origins[index + 1] + 0.2, chain_y, port=False)

    # the input stage under the gap before cell 0, its tap column under the tap 0 riser
    tap_col = coarse["columns"]["tap"]
    row_top = coarse["top"]
    tap_x = [origins[1] - 1.2] + [origins[k] + tap_col for k in range(1, 16)]
    stage_x = tap_x[0] - stage["columns"]["tap"]
    stage_y = -1.0 - stage["top"]
    top.insert(pya.DCellInstArray(stage["cell"].cell_index(), pya.DTrans(stage_x, stage_y)))
    stage_chain = stage_y + stage["gate_y"]["in"]
    drawing.label(top, 2, "start", stage_x + 0.3, stage_chain)
    drawing.box(top, "metal3", tap_x[0] - TRACK / 2, stage_y + stage["top"] - 0.15, tap_x[0] + TRACK / 2, row_top)
    drawing.label(top, 3, "tap0", tap_x[0], coarse["sd_y"]["tap"], port=False)

    # stage output up into cell 0's input track, and its supplies up to the row's, under cell 0's
    # left end where the cell has no third metal
    stage_right = stage_x + stage["width"]
    for offset, (net, y_from, y_to) in enumerate((
            ("c0", stage_chain, chain_y),
            ("vdd", stage_y + stage["sd_y"]["vdd"], coarse["sd_y"]["vdd"]),
            ("vss", stage_y + stage["sd_y"]["vss"], coarse["sd_y"]["vss"]),
            ("phib", stage_y + stage["gate_y"]["phib"], coarse["gate_y"]["phib"]))):
        xc = stage_right + 0.8 + offset * PITCH
        assert xc + 0.5 < origins[1] + min(coarse["columns"].values()), "no room left of cell 0's columns"
        drawing.box(top, "metal2", stage_right - 0.2, y_from - TRACK / 2, xc + 0.35, y_from + TRACK / 2)
        drawing.via(top, 2, xc, y_from)
        drawing.via(top, 2, xc, y_to)
        drawing.box(top, "metal3", xc - TRACK / 2, y_from - 0.15, xc + TRACK / 2, y_to + 0.15)
    drawing.label(top, 2, "c0", origins[1] + 0.2, chain_y, port=False)

    # first-level muxes above their four cells, the second level above the middle two
    mux_width = mux["width"]
    route_y0 = row_top + 2.0
    mux_y = route_y0 + 32 * ROUTE_PITCH + 1.0 - mux["bottom"]
    mux_x = []
    for group in range(4):
        centre = (origins[4 * group + 1] + origins[4 * group + 4] + pitch) / 2
        mux_x.append(centre - mux_width / 2)
    group_y0 = mux_y + mux["top"] + 2.0
    top_y = group_y0 + 8 * ROUTE_PITCH + 1.0 - mux["bottom"]
    top_x = (mux_x[1] + mux_x[2] + mux_width) / 2 - mux_width / 2
    for origin in mux_x:
        top.insert(pya.DCellInstArray(mux["cell"].cell_index(), pya.DTrans(origin, mux_y)))
    top.insert(pya.DCellInstArray(mux["cell"].cell_index(), pya.DTrans(top_x, top_y)))

    # mux buses along the first level
    for net, y in tracks(mux):
        if net in ("vdd", "vss", "phi") or net.startswith("s"):
            drawing.box(top, "metal2", mux_x[0] + mux_width - 0.2, mux_y + y - TRACK / 2,
                        mux_x[3] + 0.2, mux_y + y + TRACK / 2)
    for net in ("s0", "s1", "s2", "s3", "sb0", "sb1", "sb2", "sb3", "phi"):
        y = mux_y + mux["gate_y"][net]
        drawing.box(top, "metal2", mux_x[0] - 1.0, y - TRACK / 2, mux_x[0] + 0.2, y + TRACK / 2)
        drawing.label(top, 2, net, mux_x[0] - 0.7, y)
    for index in range(4):
        for kind in ("s", "sb"):
            y = top_y + mux["gate_y"][f"{kind}{index}"]
            right = top_x + mux_width
            drawing.box(top, "metal2", right - 0.2, y - TRACK / 2, right + 1.0, y + TRACK / 2)
            drawing.label(top, 2, f"{'u' if kind == 's' else 'ub'}{index}", right + 0.7, y)

    # supplies and phi up to the second level, left of it over the gap between muxes 1 and 2
    for offset, (net, channel) in enumerate((("vdd", "sd_y"), ("vss", "sd_y"), ("phi", "gate_y"))):
        xc = top_x - 3.0 + offset * PITCH
        ys = [mux_y + mux[channel][net], top_y + mux[channel][net]]
        drawing.box(top, "metal2", xc - 0.3, ys[1] - TRACK / 2, top_x + 0.2, ys[1] + TRACK / 2)
        for y in ys:
            drawing.via(top, 2, xc, y)
        drawing.box(top, "metal3", xc - TRACK / 2, ys[0] - 0.15, xc + TRACK / 2, ys[1] + 0.15)

    # supplies: the cell row and the first level joined at the left edge
    for offset, net in enumerate(("vdd", "vss")):
        xc = left_edge + 0.3 + offset * PITCH
        ys = [coarse["sd_y"][net], mux_y + mux["sd_y"][net]]
        for y, start in ((ys[0], 0.0), (ys[1], mux_x[0])):
            drawing.box(top, "metal2", xc - 0.3, y - TRACK / 2, start + 0.2, y + TRACK / 2)
            drawing.via(top, 2, xc, y)
        drawing.box(top, "metal3", xc - TRACK / 2, ys[0] - 0.15, xc + TRACK / 2, ys[1] + 0.15)
        drawing.label(top, 2, net, xc - 0.1, ys[0])
    vss_x = left_edge + 0.3 + PITCH

    # vctrl and phib along the cell row
    for net, name in (("vb", "vctrl"), ("phib", "phib")):
        y = coarse["gate_y"][net]
        drawing.box(top, "metal2", left_edge, y - TRACK / 2, 0.2, y + TRACK / 2)
        drawing.label(top, 2, name, left_edge + 0.3, y)

    # tap wires, each between two grounded shields: riser, a track of equal length, riser
    mux_bottom = mux_y + mux["bottom"]
    in_x = [mux_x[g] + mux["columns"][f"in{i}"] for g in range(4) for i in range(4)]
    run = max(abs(a - b) for a, b in zip(tap_x, in_x))
    for k in range(16):
        y = route_y0 + (2 * k + 1) * ROUTE_PITCH
        length = run + INPUT_EXTRA[k % 4] + (0.0 if k else TAP0_EXTRA)
        draw_wire(drawing, top, tap_x[k], row_top, in_x[k], mux_bottom, y, length, right_edge)
        if k:
            drawing.label(top, 3, f"tap{k}", tap_x[k], row_top - 0.3, port=False)
    for y in (route_y0 + 2 * k * ROUTE_PITCH for k in range(17)):
        draw_shield(drawing, top, vss_x, y, right_edge)

    # group wires into the second level, equal length too
    out_x = [mux_x[g] + mux["columns"]["out"] for g in range(4)]
    top_in = [top_x + mux["columns"][f"in{g}"] for g in range(4)]
    group_run = max(abs(a - b) for a, b in zip(out_x, top_in))
    for group in range(4):
        y = group_y0 + (2 * group + 1) * ROUTE_PITCH
        draw_wire(drawing, top, out_x[group], mux_y + mux["top"], top_in[group], top_y + mux["bottom"], y,
                  group_run + INPUT_EXTRA[group], right_edge)
        drawing.label(top, 3, f"group{group}", out_x[group], mux_y + mux["top"] + 0.3, port=False)
    for y in (group_y0 + 2 * k * ROUTE_PITCH for k in range(5)):
        draw_shield(drawing, top, vss_x, y, right_edge)
    drawing.box(top, "metal3", vss_x - TRACK / 2, mux_y + mux["sd_y"]["vss"], vss_x + TRACK / 2,
                group_y0 + 8 * ROUTE_PITCH + 0.2)
    m3_x = top_x + mux["columns"]["out"]
    drawing.label(top, 3, "m3", m3_x, top_y + mux["top"] - 0.3)
    print(f"tap run {run:.1f} um, group run {group_run:.1f} um, "
          f"{right_edge - left_edge:.1f} x {top_y + mux['top'] - coarse['bottom']:.1f} um")


def tracks(info):
    return [(net, y) for channel in info["channels"] for kind in ("sd", "gate") for net, y in channel[kind].items()]


def draw_wire(drawing, top, x1, y1, x2, y2, y, length, right_edge):
    """metal3 risers at both ends and a metal4 run padded to the given length"""
    for xc, ye in ((x1, y1), (x2, y2)):
        drawing.box(top, "metal3", xc - TRACK / 2, min(ye, y) - 0.15, xc + TRACK / 2, max(ye, y) + 0.15)
        drawing.via(top, 3, xc, y)
    lo, hi = min(x1, x2), max(x1, x2)
    extra = length - (hi - lo)
    if hi + extra <= right_edge:
        hi += extra
    else:
        lo -= extra
    drawing.box(top, "metal4", lo - 0.15, y - TRACK / 2, hi + 0.15, y + TRACK / 2)


def draw_shield(drawing, top, x, y, right_edge):
    drawing.via(top, 3, x, y)
    drawing.box(top, "metal4", x - 0.15, y - TRACK / 2, right_edge, y + TRACK / 2)


def write_png(gds, png):
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.join(KLAYOUT_TECH, "tech", "sg13g2.lyp"))
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    view.save_image(png, 1800, round(1800 * box.height() / box.width()))


if __name__ == "__main__":
    main()
