# Node-A response to one unit flip
import os
import pathlib
import sys

import numpy as np

from measure import function, wrdata
from measure.waveform import MeasurementError, check_waveform, rising_crossings

PERIOD = function.PERIOD
CLOCKS = 4


def flip_edge(time, clock, vdd, toggle):
    """The first rising clock edge after the phase toggle."""
    edges = rising_crossings(time, clock, vdd / 2)
    later = edges[edges > toggle]
    if later.size == 0:
        raise MeasurementError(f"no clock edge after the toggle at {toggle:.4g} s")
    return float(later[0])


def response(time, node_a, edge, clocks=CLOCKS, period=PERIOD):
    """Drop of node A at the end of each clock after the edge, from its level just before it."""
    time, node_a = check_waveform(time, node_a)
    ends = edge + period * np.arange(1, clocks + 1)
    before = edge - 0.02 * period
    if before < time[0] or ends[-1] > time[-1]:
        raise MeasurementError("the record does not cover the clocks after the flip")
    start = np.interp(before, time, node_a)
    return start - np.interp(ends, time, node_a)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    toggles = dict(zip(("dac1", "eld"), function.read_parameters(folder / "unit_flip_params.txt",
                                                                  ("dac1_toggle", "eld_toggle"), number=float)))
    print(f"reading {folder / 'unit_flip.txt'}")
    table = wrdata.read(folder / "unit_flip.txt", ["v(ap)", "v(an)", "v(clkb)"])
    time = table["time"]
    node_a = table["v(ap)"] - table["v(an)"]
    for path, toggle in toggles.items():
        edge = flip_edge(time, table["v(clkb)"], vdd, toggle)
        for clock, drop in enumerate(response(time, node_a, edge), start=1):
            print(f"{path}_response_mv_{clock} = {drop * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
