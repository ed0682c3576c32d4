# Node-A swing with and without the assistant path
import os
import pathlib
import subprocess
import sys

import numpy as np

from measure import current, function, transient, wrdata

WARMUP = 32
DWELL = 20
SETTLE = 6
FULL_SCALE_COUNTS = 24.0
MAIN = " ".join(f"d1_{k}" for k in range(31))
AUX = " ".join(f"d2_{k}" for k in range(7))
VARIANTS = {
    "assisted": f"xmod vinp vinn vref clk pd {MAIN} {AUX} vdd 0 modulator",
    "unassisted": f"xmod vinp vinn vref clk pd {MAIN} vdd 0 modulator_noassist",
}


def windows(warmup=WARMUP, dwell=DWELL, settle=SETTLE, period=function.PERIOD):
    """Start and stop times of the 0, +0.5 and -0.5 V levels, after settling."""
    return {level: ((warmup + index * dwell + settle) * period, (warmup + (index + 1) * dwell) * period)
            for index, level in enumerate(("zero", "positive", "negative"))}


def write_deck(variant, folder, root):
    text = (root / "benches/swing.sp").read_text()
    bits = " ".join(f"v({name})" for name in function.MAIN_BITS)
    if variant == "assisted":
        bits += " " + " ".join(f"v({name})" for name in function.AUX_BITS)
    # the bench-only netlist has no assistant ring to kick
    start = (root / "benches/start.inc").read_text()
    if variant == "unassisted":
        start = "\n".join(line for line in start.splitlines() if "xqa." not in line)
    text = text.replace(".include $ROOT/benches/start.inc", start)
    text = (text.replace("$SIGNOFF_HEADER", os.environ["SIGNOFF_HEADER"])
                .replace("$SIGNOFF_NETLIST", os.environ["SIGNOFF_NETLIST"])
                .replace("$ROOT", str(root))
                .replace("$MODULATOR", VARIANTS[variant])
                .replace("$BITS", bits)
                .replace("node_a.txt", f"{variant}_node_a.txt")
                .replace("bits.txt", f"{variant}_bits.txt"))
    path = folder / f"{variant}.sp"
    path.write_text(text)
    return path


def node_a_peaks(table, spans):
    """Continuous and per-clock peak of node A from its zero-input level, per polarity."""
    time = table["time"]
    node_a = table["v(xmod.ap)"] - table["v(xmod.an)"]
    zero = current.mean_current(time, node_a, *spans["zero"])
    strobes = np.arange(1, int(time[-1] / function.PERIOD) + 1) * function.PERIOD
    sampled = np.interp(strobes, time, node_a)
    zero_clock = sampled[(strobes >= spans["zero"][0]) & (strobes <= spans["zero"][1])].mean()
    peaks = {}
    for level in ("positive", "negative"):
        start, stop = spans[level]
        inside = (strobes >= start) & (strobes <= stop)
        extremes = transient.peak_deviation(time, node_a, zero, start, stop)
        peaks[level] = (max(extremes.positive, -extremes.negative),
                        float(np.max(np.abs(sampled[inside] - zero_clock))))
    return peaks


def transfer_error_pct(strobes, words, spans):
    means = {level: words[(strobes >= start) & (strobes <= stop)].mean() for level, (start, stop) in spans.items()}
    errors = [abs((means["positive"] - means["zero"]) - FULL_SCALE_COUNTS / 2),
              abs((means["negative"] - means["zero"]) + FULL_SCALE_COUNTS / 2)]
    return means, 100 * max(errors) / FULL_SCALE_COUNTS


def main():
    root = pathlib.Path.cwd()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # run both transients side by side
    jobs = {}
    for variant in VARIANTS:
        deck = write_deck(variant, folder, root)
        print(f"running {deck.name}")
        log = open(folder / f"{variant}.log", "w")
        jobs[variant] = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    for variant, job in jobs.items():
        if job.wait() != 0:
            print(f"ngspice failed on {variant}, see {variant}.log")
            return 1

    spans = windows()
    peaks = {}
    for variant in VARIANTS:
        table = wrdata.read(folder / f"{variant}_node_a.txt", ["v(xmod.ap)", "v(xmod.an)"])
        peaks[variant] = node_a_peaks(table, spans)
        for level, (continuous, per_clock) in peaks[variant].items():
            print(f"{variant}_{level}_peak_mv = {1e3 * continuous:.2f}")
            print(f"{variant}_{level}_clock_peak_mv = {1e3 * per_clock:.2f}")

    ratios = [peaks["assisted"][level][0] / peaks["unassisted"][level][0] for level in ("positive", "negative")]
    clock_ratios = [peaks["assisted"][level][1] / peaks["unassisted"][level][1] for level in ("positive", "negative")]
    print(f"ratio = {max(ratios):.4f}")
    print(f"ratio_per_clock = {max(clock_ratios):.4f}")

    names = function.MAIN_BITS + function.AUX_BITS
    table = wrdata.read(folder / "assisted_bits.txt", names)
    strobes, words = function.decoded_output(table, vdd)
    means, error = transfer_error_pct(strobes, words, spans)
    for level, value in means.items():
        print(f"mean_code_{level} = {value:.3f}")
    print(f"transfer_error_pct = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
