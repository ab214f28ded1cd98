"""Peak voltages across the power devices and the varactors over a settled window."""

import numpy as np

from .waveform import MeasureError


def _inside(time, window):
    inside = (time >= window.start) & (time <= window.stop)
    if not inside.any():
        raise MeasureError("no sample inside the window")
    return inside


def device_peaks(time, nodes, window):
    """Largest |Vgs|, gate-oxide and |Vds| voltage, and the lowest n+ node, of the
    cascode pair (m1 gate to vss, m2 gate at vdd) and both varactor pairs (outer gate
    on x, inner gate on vdd, sources and drains on the centre node g, bodies on vss).

    The oxide voltage is taken from the gate to each end of the channel, and to the
    body only where the gate falls below it (accumulation). A gate far above a body
    at vss inverts the surface from the source and drain, which then take the
    channel's potential, so the gate-to-body voltage is not across the oxide.

    nodes maps gate, mid, drain, supply, x1, g1, x2, g2 to waveforms against vss."""
    inside = _inside(time, window)
    try:
        node = {name: np.asarray(nodes[name])[inside] for name in
                ("gate", "mid", "drain", "supply", "x1", "g1", "x2", "g2")}
    except KeyError as missing:
        raise MeasureError(f"no waveform for node {missing}") from None

    def largest(*differences):
        return float(max(np.abs(difference).max() for difference in differences))

    gate, mid, drain, supply = node["gate"], node["mid"], node["drain"], node["supply"]
    gate_source = [gate, supply - mid,
                   node["x1"] - node["g1"], supply - node["g1"],
                   node["x2"] - node["g2"], supply - node["g2"]]
    gate_drain_and_body = [gate - mid, supply - drain,
                           np.minimum(gate, 0), np.minimum(node["x1"], 0), np.minimum(node["x2"], 0)]
    return {
        "vgs_max_v": largest(*gate_source),
        "vox_max_v": largest(*gate_source, *gate_drain_and_body),
        "vds_max_v": largest(mid, drain - mid),
        "vnode_min_v": float(min(mid.min(), drain.min(), node["g1"].min(), node["g2"].min())),
    }
