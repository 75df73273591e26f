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
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "psd": (14, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "nwell": (31, 0),
    "metal2.pin": (10, 2), "metal3.pin": (30, 2), "metal2.text": (10, 25), "metal3.text": (30, 25),
}

# routing pitch and widths in um, a little over the kit's minimum
TRACK = 0.24
PITCH = 0.56
STUB = 0.16
VIA = 0.19
ROUTE_PITCH = 1.6
PORT_PITCH = 2.0

# tap 0 has no cell around its riser, so its run is longer by the wiring that a cell adds to the others
TAP0_EXTRA = 105.0
DEVICE_GAP = 0.6
GROUP_GAP = 1.2


def parse_subckt(path, name):
    devices = []
    inside = False
    for line in open(path):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            inside = True
            ports = words[2:]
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
    return ports, devices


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

    def region(self, cell, layer):
        return pya.Region(cell.begin_shapes_rec(self.index[layer]))


def place_device(drawing, cell, device, x):
    """places one PCell with its active bottom on y = 0; returns its width and terminal strips"""
    params = {"w": device["w"], "l": device["l"], "ng": device["ng"]}
    pcell = drawing.layout.create_cell(device["kind"], "SG13_dev", params)
    ref = pcell.dbbox()
    active = pya.Region(pcell.begin_shapes_rec(drawing.index["activ"])).bbox().to_dtype(drawing.layout.dbu)
    dx = x - active.left
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(dx, 0)))
    strips = sorted(
        (box.bbox().to_dtype(drawing.layout.dbu) for box in
         pya.Region(pcell.begin_shapes_rec(drawing.index["metal1"])).merged().each()),
        key=lambda b: b.left)
    strips = [s.moved(dx, 0) for s in strips]
    gates = sorted(
        (box.bbox().to_dtype(drawing.layout.dbu) for box in
         pya.Region(pcell.begin_shapes_rec(drawing.index["gatpoly"])).merged().each()),
        key=lambda b: b.left)
    gates = [g.moved(dx, 0) for g in gates]
    return active.width(), active.height(), strips, gates, ref.moved(dx, 0)


def draw_leaf(drawing, name, netlist, buses, left=None, right=None, up=(), down=()):
    """one row of devices, gate nets in a channel above it and source and drain nets below"""
    ports, devices = parse_subckt(netlist, name)
    cell = drawing.layout.create_cell(name)

    # order: the left port's devices first and the right port's last, nmos before pmos
    def order(device):
        nets = (device["g"], device["d"], device["s"])
        return (device["kind"] == "pmos", 0 if left in nets else 2 if right in nets else 1)
    devices.sort(key=order)

    gate_pins = {}
    sd_pins = {}
    x = 0.8
    ptap_every = 12.0
    since_tap = ptap_every
    tops = []
    pmos_start = None
    pmos_boxes = []

    def add_ptap(x):
        tap = drawing.layout.create_cell("ptap1", "SG13_dev", {})
        cell.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(x, 0)))
        sd_pins.setdefault("vss", []).append(x + 0.39)
        return x + 0.78 + GROUP_GAP

    for device in devices:
        if device["kind"] == "nmos" and since_tap >= ptap_every:
            x = add_ptap(x)
            since_tap = 0.0
        if device["kind"] == "pmos" and pmos_start is None:
            x = add_ptap(x + GROUP_GAP - DEVICE_GAP)
            x += 0.6
            pmos_start = x
        width, height, strips, gates, ref = place_device(drawing, cell, device, x)
        if device["kind"] == "pmos":
            pmos_boxes.append(pya.DBox(x, 0, x + width, height))

        # source and drain strips alternate, the first is the source
        for index, strip in enumerate(strips):
            net = device["s"] if index % 2 == 0 else device["d"]
            xc = strip.center().x
            drawing.box(cell, "metal1", xc - STUB / 2, strip.bottom, xc + STUB / 2, strip.top)
            sd_pins.setdefault(net, []).append(xc)

        # one poly strap over the top ends joins the fingers and carries the contact
        top = max(g.top for g in gates)
        cx = gates[0].center().x
        drawing.box(cell, "gatpoly", min(gates[0].left, cx - 0.15), top - 0.05,
                    max(gates[-1].right, cx + 0.15), top + 0.30)
        drawing.box(cell, "cont", cx - 0.08, top + 0.07, cx + 0.08, top + 0.23)
        drawing.box(cell, "metal1", cx - 0.08, top + 0.02, cx + 0.08, top + 0.28)
        gate_pins.setdefault(device["g"], []).append((cx, top + 0.02))
        tops.append(top + 0.28)
        x += width + DEVICE_GAP
        since_tap += width + DEVICE_GAP

    # nwell tap after the pmos group, outside the pmos implant
    x += GROUP_GAP - DEVICE_GAP
    drawing.box(cell, "activ", x, 0, x + 0.5, 1.0)
    for y in (0.15, 0.67):
        drawing.box(cell, "cont", x + 0.17, y, x + 0.33, y + 0.16)
    drawing.box(cell, "metal1", x + 0.17, 0.10, x + 0.33, 0.88)
    sd_pins.setdefault("vdd", []).append(x + 0.25)
    pmos_end = x + 0.5
    x = pmos_end + 0.8
    height = max(b.top for b in pmos_boxes)
    drawing.box(cell, "nwell", pmos_start - 0.6, -0.6, pmos_end + 0.4, height + 0.4)
    drawing.box(cell, "psd", pmos_start - 0.3, -0.3, max(b.right for b in pmos_boxes) + 0.3, height + 0.3)

    # channels: every net its own track, the left and right ports share one at the chain height
    gate_nets = sorted(gate_pins, key=lambda n: (n not in buses, n not in (left, right), n))
    sd_nets = sorted(sd_pins, key=lambda n: (n not in buses, n))
    for bus in buses:
        if bus in ("vdd", "vss"):
            gate_pins.setdefault(bus, [])
            sd_pins.setdefault(bus, [])
            if bus not in gate_nets:
                gate_nets.insert(0, bus)
            if bus not in sd_nets:
                sd_nets.insert(0, bus)
    gate_y0 = max(tops) + 0.6
    gate_y = {}
    row = 0
    for net in gate_nets:
        if net == right and left in gate_y:
            gate_y[net] = gate_y[left]
            continue
        gate_y[net] = gate_y0 + row * PITCH
        row += 1
    sd_y = {net: -0.8 - row * PITCH for row, net in enumerate(sd_nets)}
    top = gate_y0 + (row - 1) * PITCH + 0.8
    bottom = -0.8 - (len(sd_nets) - 1) * PITCH - 0.8

    # columns right of the devices join a net's two channels or carry a port to an edge
    columns = {}
    for net in sorted(set(gate_nets) & set(sd_nets), key=lambda n: (n not in buses, n)):
        columns[net] = x
        x += PITCH
    # port columns run far in parallel, so they sit wider apart than the joins
    x += PORT_PITCH - PITCH
    for net in list(up) + list(down):
        if net not in columns:
            columns[net] = x
            x += PORT_PITCH
    width = x + 0.4

    spans = {}

    def track(channel, net, y, xs):
        lo, hi = min(xs) - 0.35, max(xs) + 0.35
        if net in buses:
            lo, hi = 0.0, width
        if net == left:
            lo = 0.0
        if net == right:
            hi = width
        drawing.box(cell, "metal2", lo, y - TRACK / 2, hi, y + TRACK / 2)
        spans[(channel, net)] = (lo, hi, y)

    for net, pins in gate_pins.items():
        y = gate_y[net]
        for xc, ybottom in pins:
            drawing.box(cell, "metal1", xc - STUB / 2, ybottom, xc + STUB / 2, y)
            drawing.via(cell, 1, xc, y)
        xs = [p[0] for p in pins] + ([columns[net]] if net in columns else [])
        track("gate", net, y, xs or [0.5])
    for net, pins in sd_pins.items():
        y = sd_y[net]
        for xc in pins:
            drawing.box(cell, "metal1", xc - STUB / 2, y, xc + STUB / 2, 0.3)
            drawing.via(cell, 1, xc, y)
        xs = pins + ([columns[net]] if net in columns else [])
        track("sd", net, y, xs or [0.5])
    for net, xc in columns.items():
        ys = [gate_y[net]] if net in gate_y else []
        ys += [sd_y[net]] if net in sd_y else []
        for y in ys:
            drawing.via(cell, 2, xc, y)
        lo, hi = min(ys) - 0.15, max(ys) + 0.15
        if net in up:
            hi = top
        if net in down:
            lo = bottom
        drawing.box(cell, "metal3", xc - TRACK / 2, lo, xc + TRACK / 2, hi)

    info = {
        "cell": cell, "width": width, "top": top, "bottom": bottom, "ports": ports,
        "gate_y": gate_y, "sd_y": sd_y, "columns": columns, "spans": spans,
    }
    return info


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlists", default="build/xschem")
    parser.add_argument("--out", default="build/gds/mbasp_seg3.gds")
    parser.add_argument("--png", default="")
    args = parser.parse_args()

    drawing = Drawing()
    coarse = draw_leaf(drawing, "mbasp_cell_x4", os.path.join(args.netlists, "mbasp_cell_x4.spice"),
                       buses=("vdd", "vss", "phib", "vb"), left="in", right="out", up=("tap",))
    mux = draw_leaf(drawing, "mbasp_mux4", os.path.join(args.netlists, "mbasp_mux4.spice"),
                    buses=("vdd", "vss", "s0", "s1", "s2", "s3", "sb0", "sb1", "sb2", "sb3", "phi"),
                    down=("in0", "in1", "in2", "in3"), up=("out",))
    top = drawing.layout.create_cell("mbasp_seg3")
    draw_segment(drawing, top, coarse, mux)

    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    drawing.layout.write(args.out)
    if args.png:
        write_png(args.out, args.png)


def draw_segment(drawing, top, coarse, mux):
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
    bridged = [y for n, y in coarse["gate_y"].items() if n in ("vdd", "vss", "phib", "vb")]
    bridged += [y for n, y in coarse["sd_y"].items() if n in ("vdd", "vss")]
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

    # start into cell 0 and end out of cell 15
    drawing.box(top, "metal2", origins[1] - 0.8, chain_y - TRACK / 2, origins[1] + 0.1, chain_y + TRACK / 2)
    drawing.label(top, 2, "start", origins[1] - 0.5, chain_y)
    end_x = origins[16] + pitch
    drawing.box(top, "metal2", end_x - 0.1, chain_y - TRACK / 2, end_x + 0.8, chain_y + TRACK / 2)
    drawing.label(top, 2, "end", end_x + 0.5, chain_y)
    for index in range(1, 16):
        drawing.label(top, 2, f"c{index}", origins[index + 1] + 0.2, chain_y, port=False)

    # tap 0 enters in the gap before cell 0 and climbs the row as a cell's tap does
    tap_col = coarse["columns"]["tap"]
    row_top = coarse["top"]
    tap_x = [origins[1] - 1.2] + [origins[k] + tap_col for k in range(1, 16)]
    tap_bottom = coarse["sd_y"]["tap"]
    drawing.box(top, "metal3", tap_x[0] - TRACK / 2, tap_bottom - 0.15, tap_x[0] + TRACK / 2, row_top)
    drawing.label(top, 3, "tap0", tap_x[0], tap_bottom)

    # first-level muxes above their four cells, the second level above the middle two
    mux_width = mux["width"]
    route_y0 = row_top + 2.0
    mux_y = route_y0 + 17 * ROUTE_PITCH + 1.0 - mux["bottom"]
    mux_x = []
    for group in range(4):
        centre = (origins[4 * group + 1] + origins[4 * group + 4] + pitch) / 2
        mux_x.append(centre - mux_width / 2)
    group_y0 = mux_y + mux["top"] + 2.0
    top_y = group_y0 + 5 * ROUTE_PITCH + 1.0 - mux["bottom"]
    top_x = (mux_x[1] + mux_x[2] + mux_width) / 2 - mux_width / 2
    for origin in mux_x:
        top.insert(pya.DCellInstArray(mux["cell"].cell_index(), pya.DTrans(origin, mux_y)))
    top.insert(pya.DCellInstArray(mux["cell"].cell_index(), pya.DTrans(top_x, top_y)))

    # mux buses along the first level
    for net, y in list(mux["gate_y"].items()) + list(mux["sd_y"].items()):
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

    # tap wires between grounded shields: riser, a track of equal length, riser
    mux_bottom = mux_y + mux["bottom"]
    in_x = [mux_x[g] + mux["columns"][f"in{i}"] for g in range(4) for i in range(4)]
    run = max(abs(a - b) for a, b in zip(tap_x, in_x))
    for k in range(16):
        y = route_y0 + (k + 1) * ROUTE_PITCH
        length = run if k else run + TAP0_EXTRA
        draw_wire(drawing, top, tap_x[k], row_top, in_x[k], mux_bottom, y, length, right_edge)
        if k:
            drawing.label(top, 3, f"tap{k}", tap_x[k], row_top - 0.3, port=False)
    for y in (route_y0, route_y0 + 17 * ROUTE_PITCH):
        draw_shield(drawing, top, vss_x, y, right_edge)

    # group wires into the second level, equal length too
    out_x = [mux_x[g] + mux["columns"]["out"] for g in range(4)]
    top_in = [top_x + mux["columns"][f"in{g}"] for g in range(4)]
    group_run = max(abs(a - b) for a, b in zip(out_x, top_in))
    for group in range(4):
        y = group_y0 + (group + 1) * ROUTE_PITCH
        draw_wire(drawing, top, out_x[group], mux_y + mux["top"], top_in[group], top_y + mux["bottom"], y,
                  group_run, right_edge)
        drawing.label(top, 3, f"group{group}", out_x[group], mux_y + mux["top"] + 0.3, port=False)
    for y in (group_y0, group_y0 + 5 * ROUTE_PITCH):
        draw_shield(drawing, top, vss_x, y, right_edge)
    drawing.box(top, "metal3", vss_x - TRACK / 2, mux_y + mux["sd_y"]["vss"], vss_x + TRACK / 2,
                group_y0 + 5 * ROUTE_PITCH + 0.2)
    m3_x = top_x + mux["columns"]["out"]
    drawing.label(top, 3, "m3", m3_x, top_y + mux["top"] - 0.3)
    print(f"tap run {run:.1f} um, group run {group_run:.1f} um, "
          f"{right_edge - left_edge:.1f} x {top_y + mux['top'] - coarse['bottom']:.1f} um")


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
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1600, 400)


if __name__ == "__main__":
    main()
