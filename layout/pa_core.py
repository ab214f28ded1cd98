import sys

import klayout.db as db

# cascode pair: fingers per device, two halves (a, b) of each of m1 and m2
CASCODE_W = 7.5
CASCODE_L = 0.5
CASCODE_FINGERS = 100
CASCODE_HALVES = 2
CASCODE_ROWS = 4

# varactor pairs: fingers per device, devices on each of the outer and inner gate
VARACTOR_L = 2.0
BRANCH1_W = 10.0
BRANCH1_FINGERS = 36
BRANCH1_DEVICES = 2
BRANCH1_ROWS = 4
BRANCH2_W = 10.125
BRANCH2_FINGERS = 32
BRANCH2_DEVICES = 1
BRANCH2_ROWS = 2

# series mims
MIM1_SIDE = 59.85
MIM1_COUNT = 3
MIM2_SIDE = 48.84
MIM2_COUNT = 2

# poly resistors: outer gate feed and control feed
RES_W = 0.69
RES_FEED_L = 3.13
RES_CONTROL_L = 1.0
RES_PITCH = 2.5

# pitches, straps and buses
SD = 0.29
INNER_STRAP = 1.0
OUTER_STRAP = 1.0
STRAP_SPACE = 0.4
BUS_W = 1.5
BUS_GAP = 0.5
COLLECTOR_W = 1.5
ROW_GAP = 1.4
ROW_TAP = 0.6
RING_W = 0.6
RING_GAP = 0.6
CASCODE_BARS = (("vss", 0.0, 0.34), ("mid", 0.42, 0.54), ("drain", 0.62, 1.0))
VARACTOR_BAR = 0.8
TRUNK_W = 3.0
BLOCK_GAP = 6.0
MIM_GAP = 3.0

# power path, sized for 100 ma average at 105 c against the tech lef limits derated from 90 c
POWER_STRIP_W = 0.7     # finger met1, 0.66 ma where it meets its bar
POWER_STRAP_W = 3.0     # met3 and met4, at most 14 ma in one of the 8 drain straps
POWER_STRAP_PITCH = 4.75
POWER_BUS_W = 12.0      # met3 and met4, half the stage current toward each end
POWER_BUS_GAP = 1.0
POWER_BUS_OVERHANG = 3.0

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "polyres": (66, 13),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20), "hvntm": (125, 20), "capm": (89, 44),
    "rpm": (86, 20),
}
CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17), "via2": (0.2, 0.2), "via3": (0.2, 0.2)}
METALS = ["li", "met1", "met2", "met3", "met4"]
VIAS = ["mcon", "via1", "via2", "via3"]
GRID = 0.005

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("pa_core")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / GRID) * GRID


def rect(name, x1, y1, x2, y2):
    top.shapes(index[name]).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def frame(name, x1, y1, x2, y2, width):
    outer = db.Region(db.Box(*(round(v / layout.dbu) for v in (x1 - width, y1 - width, x2 + width, y2 + width))))
    inner = db.Region(db.Box(*(round(v / layout.dbu) for v in (x1, y1, x2, y2))))
    top.shapes(index[name]).insert(outer - inner)


def cuts(name, x1, y1, x2, y2):
    size, space = CUTS[name]
    pitch = size + space
    nx = int((x2 - x1 - size) / pitch + 1e-6) + 1
    ny = int((y2 - y1 - size) / pitch + 1e-6) + 1
    x0 = snap((x1 + x2 - (nx - 1) * pitch - size) / 2)
    y0 = snap((y1 + y2 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(name, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def stack(x1, y1, x2, y2, low, high):
    for level in range(METALS.index(low), METALS.index(high)):
        rect(METALS[level], x1, y1, x2, y2)
        cuts(VIAS[level], x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
    rect(high, x1, y1, x2, y2)


def label(name, text, x, y):
    top.shapes(layout.layer(LAYERS[name][0], 5)).insert(db.DText(text, snap(x), snap(y)))


def ring(x1, y1, x2, y2):
    """p-tap ring around a box, with li and met1 on it"""
    for name in ("tap", "li", "met1"):
        frame(name, x1, y1, x2, y2, RING_W)
    frame("psdm", x1 + 0.125, y1 + 0.125, x2 - 0.125, y2 - 0.125, RING_W + 0.25)
    for name, inset in (("licon", 0.2), ("mcon", 0.2)):
        for y in (y1 - RING_W, y2):
            cuts(name, x1 - RING_W + inset, y + inset, x2 + RING_W - inset, y + RING_W - inset)
        for x in (x1 - RING_W, x2):
            cuts(name, x + inset, y1 + inset, x + RING_W - inset, y2 - inset)


# finger rows

FAR = INNER_STRAP + STRAP_SPACE + 0.19
STRAP_REACH = FAR - 0.03 + OUTER_STRAP


def mos_row(x, y, w, l, outer, nets, bars, local, strip, mirror):
    """one row of gates over a diffusion strip from (x, y), w high; returns its right end"""
    pitch = SD + l
    end = x + len(outer) * pitch + SD
    rect("diff", x, y, end, y + w)
    rect("nsdm", x - 0.125, y - 0.125, end + 0.125, y + w + 0.125)
    rect("hvntm", x - 0.185, y - 0.185, end + 0.185, y + w + 0.185)

    # contacted source and drain strips; a net that carries no current is contacted at its bar only
    for i, net in enumerate(nets):
        centre = x + i * pitch + SD / 2
        low, high = next((y + b, y + t) for n, b, t in bars if n == net) if net in local else (y, y + w)
        rect("li", centre - 0.085, low - 0.02, centre + 0.085, high + 0.02)
        cuts("licon", centre - 0.085, low + 0.09, centre + 0.085, high - 0.09)
        cuts("mcon", centre - 0.085, low + 0.06, centre + 0.085, high - 0.06)
        half = SD / 2 if net in local else strip / 2
        rect("met1", centre - half, low, centre + half, high)
        for bar, bottom, top in bars:
            if bar == net:
                cuts("via1", centre - half + 0.06, y + bottom + 0.085, centre + half - 0.06, y + top - 0.085)

    # gates contacted at both ends, the inner net next to the diffusion and the outer net beyond it
    inner_gates = [x + SD + i * pitch for i, flag in enumerate(outer) if not flag]
    outer_gates = [x + SD + i * pitch for i, flag in enumerate(outer) if flag]
    for gates, reach in ((inner_gates, 0.44), (outer_gates, FAR + 0.25)):
        for left in gates:
            rect("poly", left, y - reach, left + l, y + w + reach)
    for side, edge in ((1, y + w), (-1, y)):
        def band(low, high):
            return (edge + low, edge + high) if side > 0 else (edge - high, edge - low)
        west, east = (x - BUS_GAP - BUS_W, end), (x, end + BUS_GAP + BUS_W)
        for gates, near, strap, (x1, x2) in ((inner_gates, 0.19, INNER_STRAP, east if mirror else west),
                                             (outer_gates, FAR, OUTER_STRAP, west if mirror else east)):
            low, high = band(near, near + 0.17)
            for left in gates:
                cuts("licon", left + 0.08, low, left + l - 0.08, high)
            rect("li", gates[0], low, gates[-1] + l, high)
            cuts("mcon", gates[0], low, gates[-1] + l, high)
            low, high = band(near - 0.1, near + 0.27)
            rect("npc", x, low, end, high)
            low, high = band(near - 0.03, near - 0.03 + strap)
            rect("met1", x1, low, x2, high)
    return end


def strap_band(bottom, w, side, outer=False):
    """y range of a row's gate strap, side 1 above the diffusion and -1 below"""
    near, strap = (FAR - 0.03, OUTER_STRAP) if outer else (0.16, INNER_STRAP)
    if side > 0:
        return bottom + w + near, bottom + w + near + strap
    return bottom - near - strap, bottom - near


def finger_array(x, y, w, l, rows, gates, outer, nets, bars, local=(), strip=SD, mirror=False):
    """rows of fingers with their gate buses and substrate ring, the inner bus at the west end unless
    mirrored; returns the places that the routing needs"""
    pitch = w + 2 * STRAP_REACH + ROW_GAP
    bottoms = [y + STRAP_REACH + r * pitch for r in range(rows)]
    for r, bottom in enumerate(bottoms):
        end = mos_row(x, bottom, w, l, [outer(r, i) for i in range(gates)], [nets(r, i) for i in range(gates + 1)], bars, local, strip, mirror)
    top_edge = bottoms[-1] + w + STRAP_REACH
    west, east = (x - BUS_GAP - BUS_W, x - BUS_GAP), (end + BUS_GAP, end + BUS_GAP + BUS_W)
    inner_x, outer_x = (east, west) if mirror else (west, east)
    inner_bus = (inner_x[0], strap_band(bottoms[0], w, -1)[0], inner_x[1], strap_band(bottoms[-1], w, 1)[1])
    outer_bus = (outer_x[0], y, outer_x[1], top_edge)
    rect("met1", *inner_bus)
    rect("met1", *outer_bus)
    collector = west[0] - BUS_GAP - COLLECTOR_W
    inside = (collector - RING_GAP, y - RING_GAP, east[1] + RING_GAP, top_edge + RING_GAP)
    ring(*inside)

    # substrate taps between rows, so that no diffusion lies far from a tap
    for lower, upper in zip(bottoms, bottoms[1:]):
        low = lower + w + STRAP_REACH + (ROW_GAP - ROW_TAP) / 2
        high = low + ROW_TAP
        for name in ("tap", "li"):
            rect(name, inside[0], low, inside[2], high)
        rect("psdm", inside[0], low - 0.125, inside[2], high + 0.125)
        cuts("licon", inside[0] + 0.2, low + 0.12, inside[2] - 0.2, high - 0.12)
    outside = (inside[0] - RING_W, inside[1] - RING_W, inside[2] + RING_W, inside[3] + RING_W)
    rect("hvi", outside[0] - 0.185, outside[1] - 0.185, outside[2] + 0.185, outside[3] + 0.185)
    return dict(x=x, w=w, end=end, bottoms=bottoms, inner_bus=inner_bus, outer_bus=outer_bus,
                collector=(collector, collector + COLLECTOR_W), inside=inside, outside=outside)


def stub(pad, to, band=None):
    """met2 from a met1 pad, or from one band of it, on to a y, through via1"""
    low, high = band or (pad[1], pad[3])
    cuts("via1", pad[0] + 0.1, low + 0.1, pad[2] - 0.1, high - 0.1)
    rect("met2", pad[0], min(low, to), pad[2], max(high, to))


# cascode pair

def cascode(x, y, trunk):
    gates = CASCODE_FINGERS * CASCODE_HALVES * 2 // CASCODE_ROWS
    assert gates % 4 == 0 and gates * CASCODE_ROWS == 2 * CASCODE_FINGERS * CASCODE_HALVES, "cascode rows must hold whole periods"
    bars = [(net, low * CASCODE_W, high * CASCODE_W) for net, low, high in CASCODE_BARS]
    source, drain = bars[0], bars[2]

    # m1 keeps the outer strap, screened from the drain fingers by the vdd strap, and the buses are
    # mirrored so that the gate leaves at the west end, clear of the vdd trunk
    array = finger_array(x, y, CASCODE_W, CASCODE_L, CASCODE_ROWS, gates,
                         lambda r, i: i % 4 in (0, 3), lambda r, i: ("vss", "mid", "drain", "mid")[i % 4], bars,
                         local={"mid"}, strip=POWER_STRIP_W, mirror=True)
    bottoms, collector, inside, outside = array["bottoms"], array["collector"], array["inside"], array["outside"]
    reach = {"vss": (x + (SD - POWER_STRIP_W) / 2, outside[2]), "mid": (collector[0], array["end"]), "drain": (x, array["end"])}
    for bottom in bottoms:
        for net, low, high in bars:
            rect("met2", reach[net][0], bottom + low, reach[net][1], bottom + high)
    # the ring is tied to the source bars at its east side only and carries no return current
    for bottom in bottoms:
        cuts("via1", inside[2] + 0.1, bottom + source[1] + 0.1, outside[2] - 0.1, bottom + source[2] - 0.1)
    mid = [bottom + (bars[1][1] + bars[1][2]) / 2 for bottom in bottoms]
    rect("met2", collector[0], mid[0] - 0.5, collector[1], mid[-1] + 0.5)

    # drain bus above the ring, source bus below it, each pinned at both ends and at the centre
    # each bus is sized for half the stage current toward either end, so both ends or the centre must be connected
    north = (outside[0] - POWER_BUS_OVERHANG, outside[3] + POWER_BUS_GAP,
             outside[2] + POWER_BUS_OVERHANG, outside[3] + POWER_BUS_GAP + POWER_BUS_W)
    south = (north[0], outside[1] - POWER_BUS_GAP - POWER_BUS_W, north[2], outside[1] - POWER_BUS_GAP)
    for bus, net in ((north, "drain"), (south, "vss")):
        stack(*bus, "met3", "met4")
        centre = (bus[1] + bus[3]) / 2
        for place in (bus[0] + POWER_BUS_OVERHANG / 2, (bus[0] + bus[2]) / 2, bus[2] - POWER_BUS_OVERHANG / 2):
            label("met4", net, place, centre)

    # source and drain straps alternate, each ending at the edge of its bus
    span = array["end"] - x
    count = int((span - POWER_STRAP_W) / POWER_STRAP_PITCH + 1e-6) + 1
    first = x + (span - (count - 1) * POWER_STRAP_PITCH - POWER_STRAP_W) / 2
    lefts = [first + k * POWER_STRAP_PITCH for k in range(count)]
    for left in lefts[0::2]:
        stack(left, south[3], left + POWER_STRAP_W, bottoms[-1] + source[2], "met3", "met4")
        for bottom in bottoms:
            cuts("via2", left + 0.1, bottom + source[1] + 0.1, left + POWER_STRAP_W - 0.1, bottom + source[2] - 0.1)
    for left in lefts[1::2]:
        stack(left, bottoms[0] + drain[1], left + POWER_STRAP_W, north[1], "met3", "met4")
        for bottom in bottoms:
            cuts("via2", left + 0.1, bottom + drain[1] + 0.1, left + POWER_STRAP_W - 0.1, bottom + drain[2] - 0.1)

    # gate out under the source bus, cascode gate down to the vdd trunk
    gate_end = south[1] - 2.0
    stub(array["outer_bus"], gate_end, strap_band(bottoms[0], CASCODE_W, -1, outer=True))
    label("met2", "gate", (array["outer_bus"][0] + array["outer_bus"][2]) / 2, gate_end + 0.5)
    stub(array["inner_bus"], trunk[0], strap_band(bottoms[0], CASCODE_W, -1))
    array["top"] = north[3]
    return array


# tuner branch

def resistors(x, centre, lengths):
    """poly resistors side by side, centred on one line, in a substrate ring; returns each one's end pads"""
    half = max(lengths) / 2 + 2.08
    last = x + (len(lengths) - 1) * RES_PITCH
    rect("rpm", x - 0.635, centre - half - 0.2, last + 0.635, centre + half + 0.2)
    pads = []
    for k, length in enumerate(lengths):
        cx = x + k * RES_PITCH
        body = length / 2
        rect("poly", cx - RES_W / 2, centre - body - 2.08, cx + RES_W / 2, centre + body + 2.08)
        rect("polyres", cx - RES_W / 2, centre - body, cx + RES_W / 2, centre + body)
        rect("npc", cx - 0.44, centre - body - 2.175, cx + 0.44, centre + body + 2.175)
        ends = []
        for near, far in ((centre + body, centre + body + 2.0), (centre - body - 2.0, centre - body)):
            rect("licon", cx - 0.095, near, cx + 0.095, far)
            rect("li", cx - RES_W / 2, near - 0.08, cx + RES_W / 2, far + 0.08)
            for column in (-0.18, 0.18):
                cuts("mcon", cx + column - 0.085, near + 0.01, cx + column + 0.085, far - 0.01)
            pad = (cx - 0.295, near - 0.055, cx + 0.295, far + 0.055)
            rect("met1", *pad)
            ends.append(pad)
        pads.append(ends)
    inside = (x - 1.5, centre - half - 0.8, last + 1.5, centre + half + 0.8)
    ring(*inside)
    outside = (inside[0] - RING_W, inside[1] - RING_W, inside[2] + RING_W, inside[3] + RING_W)
    rect("psdm", outside[0] - 0.125, outside[1] - 0.125, outside[2] + 0.125, outside[3] + 0.125)
    return pads, outside


def branch(x, w, fingers, devices, rows, control, trunk):
    """resistor pair and interdigitated varactor pair from x, the pair's ring left edge"""
    pair_x = x + RING_W + 1.5
    array_x = pair_x + RES_PITCH + 1.5 + RING_W + BLOCK_GAP + RING_W + RING_GAP + COLLECTOR_W + 2 * BUS_GAP + BUS_W
    gates = 2 * fingers * devices // rows
    assert gates * rows == 2 * fingers * devices and (gates % 2 == 0 or rows % 2 == 0), "varactor rows must split evenly"
    middle = (w - VARACTOR_BAR) / 2
    bars = [("g", middle, middle + VARACTOR_BAR)]
    array = finger_array(array_x, 0, w, VARACTOR_L, rows, gates, lambda r, i: (i + r) % 2 == 1, lambda r, i: "g", bars)
    collector = array["collector"]
    for bottom in array["bottoms"]:
        rect("met2", collector[0], bottom + middle, array["end"], bottom + middle + VARACTOR_BAR)
    rect("met2", collector[0], array["bottoms"][0] + middle, collector[1], array["bottoms"][-1] + middle + VARACTOR_BAR)

    # outer gate bus up to met3, inner gate bus down to the vdd trunk
    bus = array["inner_bus"]
    low, high = strap_band(array["bottoms"][-1], w, 1)
    stack(bus[0], low, bus[2], high, "met1", "met3")
    array["outer_gate"] = (bus[0], low, bus[2], high)
    stub(array["outer_bus"], trunk[0], strap_band(array["bottoms"][0], w, -1, outer=True))

    # feed resistor to vdd, control resistor into the centre node
    centre = (array["bottoms"][0] + array["bottoms"][-1] + w) / 2
    pads, pair = resistors(pair_x, centre, (RES_FEED_L, RES_CONTROL_L))
    (feed_top, feed_bottom), (control_top, control_bottom) = pads
    stack(*feed_top, "met1", "met3")
    stub(feed_bottom, trunk[0])
    cuts("via1", control_top[0] + 0.1, control_top[1] + 0.1, control_top[2] - 0.1, control_top[3] - 0.1)
    rect("met2", control_top[0], control_top[1], collector[1], control_top[3])
    label("met1", control, (control_bottom[0] + control_bottom[2]) / 2, (control_bottom[1] + control_bottom[3]) / 2)
    array.update(pair=pair, feed=feed_top, centre=centre)
    return array


def mims(x, y, side, count, node, array):
    """mims on one met3 bottom plate, joined to the varactor outer gates and the feed resistor"""
    plate = (x, y, x + count * side + (count - 1) * MIM_GAP + 0.4, y + side + 0.4)
    rect("met3", *plate)
    for k in range(count):
        left = x + 0.2 + k * (side + MIM_GAP)
        rect("capm", left, y + 0.2, left + side, y + 0.2 + side)
        rect("met4", left + 0.195, y + 0.395, left + side - 0.195, y + side + 0.005)
        cuts("via3", left + 0.3, y + 0.5, left + side - 0.3, y + side - 0.1)
    rect("met4", x + 0.395, y + 0.2 + side / 2 - 2.5, plate[2] - 0.395, y + 0.2 + side / 2 + 2.5)
    label("met4", node, x + 0.2 + side / 2, y + 0.2 + side / 2)

    # bottom plate down to the feed resistor and across to the outer gate bus
    feed, gate = array["feed"], array["outer_gate"]
    centre = (feed[0] + feed[2]) / 2
    rect("met3", centre - 1.0, feed[1], centre + 1.0, y)
    rect("met3", centre - 1.0, gate[1], gate[2], gate[3])
    return plate


def main(path):
    trunk = (-RING_GAP - RING_W - 2.0 - TRUNK_W, -RING_GAP - RING_W - 2.0)
    core = cascode(0, 0, trunk)
    rings = [core["outside"]]
    stubs = [core["inner_bus"]]
    mim_base = core["top"]
    placed = []
    x = core["outside"][2] + BLOCK_GAP
    for w, fingers, devices, rows, side, count, names in (
            (BRANCH1_W, BRANCH1_FINGERS, BRANCH1_DEVICES, BRANCH1_ROWS, MIM1_SIDE, MIM1_COUNT, ("n1", "ctl1")),
            (BRANCH2_W, BRANCH2_FINGERS, BRANCH2_DEVICES, BRANCH2_ROWS, MIM2_SIDE, MIM2_COUNT, ("n2", "ctl2"))):
        array = branch(x, w, fingers, devices, rows, names[1], trunk)
        rings += [array["pair"], array["outside"]]
        stubs.append(array["outer_bus"])
        mim_base = max(mim_base, array["outside"][3])
        placed.append((x, side, count, names[0], array))
        x = max(array["outside"][2], x + count * side + (count - 1) * MIM_GAP + 0.4) + BLOCK_GAP

    for x, side, count, node, array in placed:
        mims(x, mim_base + 3.0, side, count, node, array)

    # substrate rings joined in met1, level with the resistor ring of each pair
    pairs = [array["pair"] for *_, array in placed]
    for left, right in zip(rings, rings[1:]):
        centre = sum((right if right in pairs else left)[1::2]) / 2
        rect("met1", left[2] - RING_W, centre - 1.0, right[0] + RING_W, centre + 1.0)

    rect("met2", stubs[0][0], trunk[0], stubs[-1][2], trunk[0] + TRUNK_W)
    label("met2", "vdd", (stubs[0][0] + stubs[-1][2]) / 2, trunk[0] + TRUNK_W / 2)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
