"""The tuned-load distance of every 50 ohm code, from the model runs of a sign-off.

    python3 -m model.codes build/signoff/pa/spec/model
"""

import os
import sys

import numpy as np

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
CODES = 32
ANGLES_DEG = tuple(range(0, 360, 45))


class CodesError(Exception):
    pass


def read_surface(path):
    """Power at 50 ohm for every code, and the best power at each load of |G| = 0.5."""
    try:
        data = np.genfromtxt(path, delimiter=",", names=True)
    except (OSError, ValueError) as error:
        raise CodesError(f"cannot read {path}: {error}") from None
    needed = ("gamma", "angle_deg", "code1", "code2", "pout_dbm")
    if data.dtype.names is None or any(name not in data.dtype.names for name in needed):
        raise CodesError(f"{path}: expected the columns {', '.join(needed)}")
    if not np.all(np.isfinite(data["pout_dbm"])):
        raise CodesError(f"{path}: a power is not finite")
    centre = data["gamma"] == 0
    if centre.sum() != CODES * CODES:
        raise CodesError(f"{path}: {centre.sum()} codes at 50 ohm, expected {CODES * CODES}")
    power50 = np.full((CODES, CODES), np.nan)
    power50[data["code1"][centre].astype(int), data["code2"][centre].astype(int)] = data["pout_dbm"][centre]
    best = []
    for angle in ANGLES_DEG:
        edge = (data["gamma"] == 0.5) & (data["angle_deg"] == angle)
        if edge.sum() != CODES * CODES:
            raise CodesError(f"{path}: {edge.sum()} codes at |G| = 0.5, {angle} deg")
        best.append(data["pout_dbm"][edge].max())
    return power50, np.array(best)


def distances(power50, best):
    """Largest distance of the best powers from the 50 ohm figure of each code."""
    return np.abs(best[None, None, :] - power50[:, :, None]).max(axis=2)


def main(argv):
    if len(argv) != 1:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    table = {}
    try:
        for corner in CORNERS:
            table[corner] = read_surface(os.path.join(argv[0], corner, "model_surface.csv"))
    except CodesError as error:
        print(f"codes: {error}", file=sys.stderr)
        return 1
    spread = {}
    for corner, (power50, best) in table.items():
        spread[corner] = distances(power50, best)
        top = np.unravel_index(int(np.argmax(power50)), power50.shape)
        least = np.unravel_index(int(np.argmin(spread[corner])), power50.shape)
        print(f"{corner}: code (1, 0) {power50[1, 0]:.2f} dBm, distance {spread[corner][1, 0]:.2f} dB; "
              f"best at 50 ohm ({top[0]}, {top[1]}) {power50[top]:.2f} dBm, distance {spread[corner][top]:.2f} dB; "
              f"smallest distance at ({least[0]}, {least[1]}), {spread[corner][least]:.2f} dB")
    worst = np.max(np.stack(list(spread.values())), axis=0)
    joint = np.unravel_index(int(np.argmin(worst)), worst.shape)
    print(f"one code for every corner: ({joint[0]}, {joint[1]}), largest distance {worst[joint]:.2f} dB "
          + ", ".join(f"{corner} {spread[corner][joint]:.2f}" for corner in CORNERS))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
