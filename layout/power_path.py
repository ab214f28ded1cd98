#!/usr/bin/env python3
"""Current density, resistance and IR drop of pa_core's power path, from the drawn core and one sign-off run.

    python3 layout/power_path.py RUN_FOLDER "run name"

Writes doc/power_path_table.rst and prints the drop from the farthest finger to the pin on each side.
"""

import functools
import math
import os
import sys

import klayout.db as db
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "layout"))

import pa_core  # noqa: E402
from measure.waveform import MeasureError, column, mean_over, read_wrdata  # noqa: E402

OUTPUT = os.path.join(ROOT, "doc", "power_path_table.rst")
CORNERS = ("ss_hot", "ff_hot")
DROP_CORNER = "ss_hot"
# 2.400 ghz draws the largest stage current of the rf bench's three band points
FREQUENCY_HZ = 2.4e9
PERIODS = 24

# average current at 90 c, ma per um of width or per cut (tech lef sky130_fd_sc_hd__nom.tlef)
AVERAGE_LIMIT = {"met1": 2.8, "met2": 2.8, "met3": 6.8, "met4": 6.8, "mcon": 0.36, "via1": 0.29, "via2": 0.48, "via3": 0.48}
# ohm per square (tech lef sky130_fd_sc_hd__nom.tlef)
SHEET = {"met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047}
# ohm per cut (tech lef sky130_fd_sc_hd__nom.tlef)
CUT = {"mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41}
# ohm per cut on 5 v n+ diffusion, mvndc (magic's sky130A.tech)
LICON = 185.0

# black's equation from 90 c to 105 c
ACTIVATION_EV = 0.9
CURRENT_EXPONENT = 2
BOLTZMANN_EV = 8.617333e-5
LIMIT_KELVIN, HOT_KELVIN = 363.15, 378.15
DERATE = math.exp(-ACTIVATION_EV / (CURRENT_EXPONENT * BOLTZMANN_EV) * (1 / LIMIT_KELVIN - 1 / HOT_KELVIN))

# first interior strip of each net in cascode()'s strip order vss, mid, drain, mid
STRIP_INDEX = {"vss": 4, "drain": 2}
BUS_LAYERS = ("met3", "met4")


class DrawingError(Exception):
    pass


# stage current

def stage_current(path):
    """Average and rms of idrain over the last 24 rf periods of one awake.dat, in ma."""
    data = read_wrdata(path)
    time = column(data, "time")
    current = column(data, "idrain")
    frequency = column(data, "freq_hz")
    if not np.allclose(frequency, FREQUENCY_HZ, rtol=1e-9, atol=0):
        raise MeasureError(f"{path}: freq_hz is {frequency[0]:.6g} Hz, not {FREQUENCY_HZ:.6g} Hz")
    stop = time[-1]
    start = stop - PERIODS / FREQUENCY_HZ
    average = mean_over(time, current, start, stop)
    rms = math.sqrt(mean_over(time, current ** 2, start, stop))
    if average <= 0:
        raise MeasureError(f"{path}: idrain averages {average * 1e3:.3f} mA, so it does not flow into the drain")
    return average * 1e3, rms * 1e3


def run_currents(folder):
    currents = {}
    for corner in CORNERS:
        path = os.path.join(folder, "spec", "rf", f"{corner}_freq_{FREQUENCY_HZ}", "awake.dat")
        currents[corner] = stage_current(path)
    return currents


# drawn core

def to_box(x1, y1, x2, y2):
    return db.Box(*(round(value / pa_core.layout.dbu) for value in (x1, y1, x2, y2)))


def extent(shapes, x, y, along):
    """(low, high) of the drawn shape through (x, y), along x or y"""
    reach = 1e4
    line = to_box(x - reach, y - 0.001, x + reach, y + 0.001) if along == "x" else to_box(x - 0.001, y - reach, x + 0.001, y + reach)
    pieces = (shapes & db.Region(line)).interacting(db.Region(to_box(x - 0.001, y - 0.001, x + 0.001, y + 0.001)))
    if pieces.count() != 1:
        raise DrawingError(f"no single shape through ({x:.3f}, {y:.3f}) along {along}")
    box = pieces.bbox()
    dbu = pa_core.layout.dbu
    return (box.left * dbu, box.right * dbu) if along == "x" else (box.bottom * dbu, box.top * dbu)


def pieces_on_line(shapes, y, x1, x2):
    dbu = pa_core.layout.dbu
    found = (shapes & db.Region(to_box(x1, y - 0.001, x2, y + 0.001))).merged()
    return sorted((polygon.bbox().left * dbu, polygon.bbox().right * dbu) for polygon in found.each())


# cached, because every call of cascode() draws into pa_core's one cell
@functools.cache
def drawing():
    """Widths, cut counts and places of the power path, measured on the drawn cascode."""
    trunk = (-pa_core.RING_GAP - pa_core.RING_W - 2.0 - pa_core.TRUNK_W, -pa_core.RING_GAP - pa_core.RING_W - 2.0)
    array = pa_core.cascode(0, 0, trunk)
    shapes = {name: db.Region(pa_core.top.begin_shapes_rec(pa_core.index[name])).merged()
              for name in ("licon", "mcon", "met1", "via1", "met2", "via2", "met3", "met4")}

    # the stacked sheet only holds where met4 repeats met3 exactly
    if not (shapes["met3"] ^ shapes["met4"]).is_empty():
        raise DrawingError("met4 does not repeat met3 on the power buses")

    def cuts(name, x1, y1, x2, y2):
        return shapes[name].inside(db.Region(to_box(x1, y1, x2, y2))).count()

    bottoms, end = array["bottoms"], array["end"]
    width = pa_core.CASCODE_W
    pitch = pa_core.SD + pa_core.CASCODE_L
    inside = array["inside"]
    sides = {}
    for net, probe_y, bus_side in (("vss", inside[1], -1), ("drain", inside[3], 1)):
        centre = STRIP_INDEX[net] * pitch + pa_core.SD / 2
        low, high = next((bottoms[0] + b * width, bottoms[0] + t * width) for name, b, t in pa_core.CASCODE_BARS if name == net)
        bar = extent(shapes["met2"], centre, (low + high) / 2, "y")
        bar = (max(bar[0], bottoms[0]), min(bar[1], bottoms[0] + width))
        far = bottoms[0] + width - 0.01 if bar[0] - bottoms[0] < bottoms[0] + width - bar[1] else bottoms[0] + 0.01
        strip = extent(shapes["met1"], centre, far, "x")
        column_box = (centre - pitch / 2, bottoms[0], centre + pitch / 2, bottoms[0] + width)

        # straps cross the ring on their own side of the array only
        straps = pieces_on_line(shapes["met3"], probe_y, 0.0, end)
        if not straps:
            raise DrawingError(f"no {net} strap crosses the ring")
        via2 = [[cuts("via2", left, bottom + bar[0] - bottoms[0], right, bottom + bar[1] - bottoms[0]) for bottom in bottoms]
                for left, right in straps]

        # bus along the far edge of the strap comb
        comb = shapes["met3"].interacting(db.Region(to_box(straps[0][0], probe_y - 0.001, straps[0][1], probe_y + 0.001)))
        box = comb.bbox()
        dbu = pa_core.layout.dbu
        bus_y = box.bottom * dbu + 0.01 if bus_side < 0 else box.top * dbu - 0.01
        bus_x = extent(shapes["met3"], box.left * dbu + 0.01, bus_y, "x")
        bus_edges = extent(shapes["met3"], bus_x[0] + 0.01, bus_y, "y")
        pins = sorted({text.x * dbu for text in label_texts(net)
                      if bus_x[0] <= text.x * dbu <= bus_x[1] and bus_edges[0] <= text.y * dbu <= bus_edges[1]})
        if len(pins) < 2:
            raise DrawingError(f"the {net} bus holds {len(pins)} pin labels, where both ends need one")
        inner_edge = bus_edges[1] if bus_side < 0 else bus_edges[0]

        sides[net] = dict(
            strip_width=strip[1] - strip[0], bar=(bar[0] - bottoms[0], bar[1] - bottoms[0]),
            licon=cuts("licon", *column_box), mcon=cuts("mcon", *column_box),
            via1=cuts("via1", column_box[0], bar[0], column_box[2], bar[1]),
            straps=straps, via2=via2, bus=bus_x, bus_width=bus_edges[1] - bus_edges[0], pins=pins,
            taps=[abs(bottom + (bar[0] + bar[1]) / 2 - bottoms[0] - inner_edge) for bottom in bottoms])
        for name in ("licon", "mcon", "via1"):
            if sides[net][name] == 0:
                raise DrawingError(f"no {name} cut on the {net} finger strip")
        if min(min(row) for row in via2) == 0:
            raise DrawingError(f"a {net} strap has no via2 on one of its bars")
    return dict(end=end, rows=len(bottoms), finger_width=width, sides=sides,
                fingers=pa_core.CASCODE_FINGERS * pa_core.CASCODE_HALVES)


def label_texts(net):
    layer = pa_core.layout.find_layer(pa_core.LAYERS["met4"][0], 5)
    if layer is None:
        raise DrawingError("the core carries no met4 labels")
    return [shape.text for shape in pa_core.top.shapes(layer).each() if shape.is_text() and shape.text.string == net]


# resistive lines

def ladder(taps, pins, ohm_per_um):
    """Currents injected at taps along a line whose pins sit at one potential.

    taps are (x, current) pairs. Returns the largest current in the line, the highest
    potential above the pins and the resistance from that tap to its nearest pin.
    """
    pins = sorted(pins)
    into = {pin: [0.0, 0.0] for pin in pins}
    potential = [0.0] * len(taps)
    for x, current in taps:
        if x <= pins[0]:
            into[pins[0]][0] += current
            shape = [(pins[0], 0.0), (x, current * (pins[0] - x))]
        elif x >= pins[-1]:
            into[pins[-1]][1] += current
            shape = [(pins[-1], 0.0), (x, current * (x - pins[-1]))]
        else:
            west = max(pin for pin in pins if pin <= x)
            east = min(pin for pin in pins if pin > x)
            into[west][1] += current * (east - x) / (east - west)
            into[east][0] += current * (x - west) / (east - west)
            shape = [(west, 0.0), (x, current * (x - west) * (east - x) / (east - west)), (east, 0.0)]
        for k, (place, _) in enumerate(taps):
            potential[k] += ohm_per_um * tent(shape, place)
    highest = max(range(len(taps)), key=lambda k: potential[k])
    largest = max(max(sides) for sides in into.values())
    nearest = min(abs(taps[highest][0] - pin) for pin in pins)
    return largest, potential[highest], ohm_per_um * nearest


def tent(shape, place):
    """potential of one tap's current at place, flat beyond the line's pins"""
    xs = [x for x, _ in shape]
    values = [value for _, value in shape]
    order = np.argsort(xs)
    return float(np.interp(place, np.array(xs)[order], np.array(values)[order]))


def stacked_sheet(layers):
    return 1.0 / sum(1.0 / SHEET[name] for name in layers)


def metal_density(current, width, layers):
    """mA/um in the most loaded layer of a stack, and that layer's 90 c limit"""
    total = sum(1.0 / SHEET[name] for name in layers)
    loads = [(current * (1.0 / SHEET[name]) / total / width, AVERAGE_LIMIT[name]) for name in layers]
    return max(loads, key=lambda load: load[0] / load[1])


# rows

def element(side, name, layer, size, average, rms, resistance, drop, density=None, limit=None, unit="", in_total=True):
    return dict(side=side, name=name, layer=layer, size=size, average=average, rms=rms, density=density,
                limit=limit, unit=unit, resistance=resistance, drop=drop, in_total=in_total)


def path_rows(geometry, average, rms):
    rows = []
    fingers, end, row_count = geometry["fingers"], geometry["end"], geometry["rows"]
    for net, title, bus_title in (("vss", "Source", "Source bus (vss)"), ("drain", "Drain", "Drain bus")):
        side = geometry["sides"][net]
        scale = rms / average

        # finger strip, two fingers a strip
        strip = 2 * average / fingers
        outside = geometry["finger_width"] - (side["bar"][1] - side["bar"][0])
        edge = strip * outside / geometry["finger_width"]
        resistance = SHEET["met1"] * outside / side["strip_width"]
        density, limit = metal_density(edge, side["strip_width"], ("met1",))
        rows.append(element(net, f"{title} finger, met1 at the bar edge", "met1", f"{side['strip_width']:g} um",
                            edge, edge * scale, resistance, edge * resistance / 2, density, limit, "mA/um"))
        count = side["licon"]
        rows.append(element(net, f"{title} finger, licon", "licon", f"{count} cuts", strip, strip * scale,
                            LICON / count, strip * LICON / count, strip / count, None, "mA a cut"))
        for via in ("mcon", "via1"):
            count = side[via]
            rows.append(element(net, f"{title} finger, {via}", via, f"{count} cuts", strip, strip * scale,
                                CUT[via] / count, strip * CUT[via] / count, strip / count, AVERAGE_LIMIT[via], "mA a cut"))

        # met2 bar, current gathered evenly along the row into the nearest strap
        straps = side["straps"]
        row_current = average / row_count
        spans = [straps[0][0]] + [(b[0] - a[1]) / 2 for a, b in zip(straps, straps[1:])] + [end - straps[-1][1]]
        span = max(spans)
        bar_width = side["bar"][1] - side["bar"][0]
        current = row_current * span / end
        resistance = SHEET["met2"] * span / bar_width
        density, limit = metal_density(current, bar_width, ("met2",))
        rows.append(element(net, f"{title} bar to its strap", "met2", f"{bar_width:.2f} um", current, current * scale,
                            resistance, current * resistance / 2, density, limit, "mA/um"))

        # share of the row that each strap collects
        edges = [0.0] + [(a[1] + b[0]) / 2 for a, b in zip(straps, straps[1:])] + [end]
        shares = [(b - a) / end for a, b in zip(edges, edges[1:])]
        via2 = max(((row_current * share / count, count, row_current * share)
                    for share, counts in zip(shares, side["via2"]) for count in counts), key=lambda item: item[0])
        per_cut, count, current = via2
        rows.append(element(net, f"{title} strap via2, one row", "via2", f"{count} cuts", current, current * scale,
                            CUT["via2"] / count, current * CUT["via2"] / count, per_cut, AVERAGE_LIMIT["via2"], "mA a cut"))

        # strap, fed by each row in turn on its way to the bus
        sheet = stacked_sheet(BUS_LAYERS)
        worst = max(range(len(straps)), key=lambda k: shares[k] / (straps[k][1] - straps[k][0]))
        strap_width = straps[worst][1] - straps[worst][0]
        current = average * shares[worst]
        _, drop, resistance = ladder([(tap, current / row_count) for tap in side["taps"]], [0.0], sheet / strap_width)
        density, limit = metal_density(current, strap_width, BUS_LAYERS)
        rows.append(element(net, f"{title} strap, most loaded", "met3 and met4", f"{strap_width:g} um ({len(straps)} straps)",
                            current, current * scale, resistance, drop, density, limit, "mA/um"))

        # bus, each strap's share entering at its centre
        taps = [((left + right) / 2, average * share) for (left, right), share in zip(straps, shares)]
        width = side["bus_width"]
        ends = [side["pins"][0], side["pins"][-1]]
        centres = side["pins"][1:-1]
        cases = [("pinned at both ends", [ends], True)]
        if centres:
            cases.append(("pinned at the centre only", [centres], False))
        cases.append(("pinned at one end only", [[ends[0]], [ends[1]]], False))
        for case, pin_sets, in_total in cases:
            current, drop, resistance = max((ladder(taps, pins, sheet / width) for pins in pin_sets), key=lambda result: result[1])
            density, limit = metal_density(current, width, BUS_LAYERS)
            rows.append(element(net, f"{bus_title}, {case}", "met3 and met4", f"{width:g} um", current, current * scale,
                                resistance, drop, density, limit, "mA/um", in_total))
    return rows


def table(geometry, currents):
    """Rows at the drop corner, each with its use of the 105 c limit at every corner."""
    corner_rows = {corner: path_rows(geometry, *currents[corner]) for corner in CORNERS}
    rows = corner_rows[DROP_CORNER]
    for k, row in enumerate(rows):
        row["use"] = {corner: None if corner_rows[corner][k]["limit"] is None
                      else corner_rows[corner][k]["density"] / (corner_rows[corner][k]["limit"] * DERATE)
                      for corner in CORNERS}
    return rows


def totals(rows):
    result = {}
    for row in rows:
        if row["in_total"]:
            result[row["side"]] = result.get(row["side"], 0.0) + row["drop"]
    return result


# output

def figure(value):
    digits = max(0, 2 - math.floor(math.log10(abs(value)))) if value else 2
    return f"{value:.{digits}f}"


def render(rows, run):
    header = ["Element", "Layer", "Width or cuts", f"Average at {DROP_CORNER} (mA)", f"RMS at {DROP_CORNER} (mA)",
              f"Average density at {DROP_CORNER}", "Limit at 90 C", "Limit at 105 C",
              f"Use of the 105 C limit at {', '.join(CORNERS)} (%)", "Resistance (ohm)", f"IR drop at {DROP_CORNER} (mV)"]
    lines = [f".. generated by layout/power_path.py from {run}", "", ".. list-table::", "   :header-rows: 1", ""]
    body = [header]
    for row in rows:
        if row["limit"] is None:
            limits = ["none in the tech LEF"] * 2
            use = "no limit"
        else:
            limits = [f"{row['limit']:g} {row['unit']}", f"{figure(row['limit'] * DERATE)} {row['unit']}"]
            use = ", ".join(f"{100 * row['use'][corner]:.0f}" for corner in CORNERS)
        body.append([row["name"], row["layer"], row["size"], figure(row["average"]), figure(row["rms"]),
                     f"{figure(row['density'])} {row['unit']}", *limits, use,
                     figure(row["resistance"]), figure(row["drop"])])
    for cells in body:
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    return "\n".join(lines) + "\n"


def main(argv, output=OUTPUT):
    if len(argv) != 2:
        print("usage: python3 layout/power_path.py RUN_FOLDER \"run name\"", file=sys.stderr)
        return 2
    folder, run = argv
    try:
        currents = run_currents(folder)
        rows = table(drawing(), currents)
    except (MeasureError, DrawingError) as error:
        print(f"power_path.py: {error}", file=sys.stderr)
        return 1

    with open(output + ".tmp", "w") as handle:
        handle.write(render(rows, run))
    os.replace(output + ".tmp", output)
    for corner in CORNERS:
        average, rms = currents[corner]
        print(f"{corner}: stage current {average:.2f} mA average, {rms:.2f} mA rms")
    for side, drop in totals(rows).items():
        print(f"{side}: {drop:.2f} mV at {DROP_CORNER} from the farthest finger to the pin, bus pinned at both ends")
    for row in rows:
        over = [corner for corner, use in row["use"].items() if use is not None and use > 1]
        if over:
            print(f"over the 105 C limit at {', '.join(over)}: {row['name']}")
    print(f"wrote {os.path.relpath(output, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
