#!/usr/bin/env python3
# Loop coefficients of the modulator
import argparse
import sys

import numpy as np


def node_a_counts(k_int, k_d, delay, tau, clocks=8, steps=1000):
    """Counts of the main VCO in each clock after one DAC code, per unit of code.

    Time is in clocks. The DAC pulse is high from delay to 1 + delay. Node A, in units
    of 1/Kc, is (vint + k_d pulse) through the pole tau, and vint is k_int times the
    integral of the pulse. The VCO count of clock n is the integral of node A over it.
    """
    dt = 1.0 / steps
    t = np.arange(clocks * steps) * dt + dt / 2
    pulse = ((t >= delay) & (t < 1 + delay)).astype(float)
    vint = k_int * np.cumsum(pulse) * dt

    # node A pole
    drive = vint + k_d * pulse
    node_a = np.empty_like(drive)
    level = 0.0
    decay = np.exp(-dt / tau) if tau > 0 else 0.0
    for index, value in enumerate(drive):
        level = value + (level - value) * decay
        node_a[index] = level

    return node_a.reshape(clocks, steps).sum(axis=1) * dt


def ntf_poles(k_int, k_d, delay, tau, basis=None):
    """Poles of NTF = (1 - 1/z) D / (D + N), with H = N / D the loop filter."""
    pole = np.exp(-1.0 / tau) if tau > 0 else 0.0
    denominator = np.array([1.0, -(1.0 + pole), pole])
    integrator, direct = basis or path_counts(delay, tau)
    counts = k_int * integrator + k_d * direct

    # loop filter numerator, delayed one clock
    numerator = np.convolve(counts, denominator)[:4]
    characteristic = np.concatenate([[1.0], numerator]) + np.pad(denominator, (0, 2))
    return np.roots(characteristic)


def path_counts(delay, tau):
    """Counts of the integrator path and of the direct path alone; the loop is linear in both."""
    return node_a_counts(1.0, 0.0, delay, tau), node_a_counts(0.0, 1.0, delay, tau)


def solve_kd(k_int, delay, tau, lower=0.0, upper=2.0, points=2001):
    """kd that gives the smallest largest NTF pole radius."""
    basis = path_counts(delay, tau)
    candidates = np.linspace(lower, upper, points)
    radii = [np.max(np.abs(ntf_poles(k_int, k_d, delay, tau, basis))) for k_d in candidates]
    best = int(np.argmin(radii))
    return candidates[best], radii[best]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kc", type=float, default=40.0, help="counts per volt at node A")
    parser.add_argument("--fs", type=float, default=160e6, help="clock, Hz")
    parser.add_argument("--td", type=float, default=0.4e-9, help="excess loop delay, s")
    parser.add_argument("--ra", type=float, default=5e3, help="adder resistor per side, ohm")
    parser.add_argument("--ca", type=float, default=0.6e-12, help="node-A capacitance per side, F")
    parser.add_argument("--rin", type=float, default=2.5e3, help="input resistor per side, ohm")
    parser.add_argument("--lsb", type=float, default=1.0 / 24, help="main LSB at the input, V differential")
    args = parser.parse_args(argv)

    ts = 1.0 / args.fs
    delay = args.td / ts
    tau = args.ra * args.ca / ts

    # unit currents and Cint from the node-A response rule
    dac1_unit = args.lsb / (4 * args.rin)
    cint = 4 * dac1_unit * ts * args.kc
    k_d, radius = solve_kd(1.0, delay, tau)
    eld_unit = k_d / (4 * args.ra * args.kc)

    print(f"Ts = {ts * 1e9:.3f} ns, td = {delay:.3f} Ts, tau = Ra CA = {tau:.3f} Ts")
    print(f"dac1_unit_ua = {dac1_unit * 1e6:.3f}")
    print(f"cint_pf = {cint * 1e12:.3f}")
    print(f"kd = {k_d:.4f}")
    print(f"eld_unit_ua = {eld_unit * 1e6:.3f}")
    print(f"dac1_step_mv = {1e3 / args.kc:.2f}")
    print(f"eld_step_mv = {1e3 * k_d / args.kc:.2f}")

    # poles over the integrator spread
    worst = 0.0
    for scale in (0.8, 1.0, 1.2):
        poles = ntf_poles(scale, k_d, delay, tau)
        largest = float(np.max(np.abs(poles)))
        worst = max(worst, largest)
        listed = ", ".join(f"{pole.real:+.3f}{pole.imag:+.3f}j" for pole in poles)
        print(f"k_int {scale:.1f}: NTF poles {listed}, largest radius {largest:.3f}")
    print(f"largest_pole_radius = {worst:.4f}")
    return 0 if worst < 1.0 else 1


if __name__ == "__main__":
    sys.exit(main())
