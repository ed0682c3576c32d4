#!/usr/bin/env python3
# Loop coefficients of the modulator
import argparse
import dataclasses
import functools
import sys

import numpy as np

MAIN_REST = 15.5
AUX_REST = 3.5
AUX_WEIGHT = 4
FULL_SCALE = 12.0
FUNCTION_AMPLITUDE = FULL_SCALE * 10 ** (-3 / 20)
FUNCTION_CYCLE = 256
WARMUP = 48
RECORD = 128
RATIO = 8


@dataclasses.dataclass(frozen=True)
class Loop:
    """One modulator loop, time in clocks, node A in main counts per clock.

    k_int is the integrator coefficient (one DAC1 unit ramps node A by k_int
    counts a clock), k_d the direct-path step of one ELD unit, delay the clock
    edge to DAC current, tau_a the node-A pole, tau_v the lag from node A to
    ring current and tau_o the integrator-path lag of the loaded OTA.
    """

    k_int: float = 1.0
    k_d: float = 0.7
    delay: float = 0.1
    tau_a: float = 1.3
    tau_v: float = 0.15
    tau_o: float = 0.07
    gain: float = 1.0
    curvature: tuple = (0.0, 0.0)
    assist_gain: float = 1.0
    assisted: bool = True
    main_limits: tuple = (0.5, 30.0)
    aux_limits: tuple = (0.05, 6.75)


def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(np.ceil(np.log2(norm))) + 4) if norm > 0 else 0
    scaled = matrix / 2 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def _lag(tau):
    # a lag of zero is a pole far above the clock
    return max(tau, 1e-3)


def continuous_system(loop):
    """States u, v_int, node A, ring input and the count integral; inputs x and code."""
    tau_o, tau_a, tau_v = _lag(loop.tau_o), _lag(loop.tau_a), _lag(loop.tau_v)
    a = np.zeros((5, 5))
    b = np.zeros((5, 2))

    # integrator, OTA lag, node-A pole, V-to-I lag, count
    b[0] = [loop.k_int, -loop.k_int]
    a[1, 0], a[1, 1] = 1 / tau_o, -1 / tau_o
    a[2, 1], a[2, 2], b[2, 1] = 1 / tau_a, -1 / tau_a, -loop.k_d / tau_a
    a[3, 2], a[3, 3] = 1 / tau_v, -1 / tau_v
    a[4, 3] = loop.gain
    return a, b


def step_matrices(loop, length):
    """Exact state and input matrices over a step of constant inputs."""
    return _step_matrices(loop, round(float(length), 12))


@functools.lru_cache(maxsize=4096)
def _step_matrices(loop, length):
    a, b = continuous_system(loop)
    augmented = np.zeros((7, 7))
    augmented[:5, :5] = a
    augmented[:5, 5:] = b
    exponential = expm(augmented * length)
    return exponential[:5, :5], exponential[:5, 5:]


def closed_loop_poles(loop):
    """NTF poles of the linearised main loop, from its state over one clock."""
    if not 0 <= loop.delay < 1:
        raise ValueError("the DAC delay must lie within one clock")
    phi_early, gamma_early = step_matrices(loop, loop.delay)
    phi_late, gamma_late = step_matrices(loop, 1 - loop.delay)

    # state: four loop states, the new code and the code still on the DACs
    columns = []
    for index in range(6):
        vector = np.zeros(6)
        vector[index] = 1.0
        state = np.concatenate([vector[:4], [0.0]])
        state = phi_early @ state + gamma_early @ [0.0, vector[5]]
        state = phi_late @ state + gamma_late @ [0.0, vector[4]]
        columns.append(np.concatenate([state[:4], [state[4]], [vector[4]]]))
    return np.linalg.eigvals(np.array(columns).T)


def largest_radius(loop):
    return float(np.max(np.abs(closed_loop_poles(loop))))


def _tuning(loop, level):
    low, high = loop.main_limits
    c2, c3 = loop.curvature
    rate = MAIN_REST + level + c2 * level ** 2 + c3 * level ** 3
    return np.clip(rate, low, high)


def simulate(loop, source, clocks, steps=16):
    """Run the loop on source(t) (main counts per clock) for whole clocks.

    Returns the main and assistant codes of each clock and node A at every
    sub-step, in counts against its rest level.
    """
    grid = np.unique(np.concatenate([np.linspace(0, 1, steps + 1), [loop.delay]]))
    lengths = np.diff(grid)
    matrices = [step_matrices(loop, length) for length in lengths]
    late = grid[:-1] >= loop.delay

    state = np.zeros(5)
    aux_lag = 0.0
    phase, aux_phase = 0.5, 0.5
    main_code, aux_code = MAIN_REST, AUX_REST
    on_dac = 0.0
    main_codes, aux_codes, node_a = [], [], []
    for clock in range(clocks):
        pending = (main_code - MAIN_REST) + (AUX_WEIGHT * (aux_code - AUX_REST) if loop.assisted else 0.0)
        start_phase, start_aux = phase, aux_phase
        for (phi, gamma), length, after, begin in zip(matrices, lengths, late, grid[:-1]):
            if after:
                on_dac = pending
            time = clock + begin + length / 2
            x = source(time)
            rate_before = _tuning(loop, state[3])
            state = phi @ state + gamma @ [x, on_dac]
            phase += length * (rate_before + _tuning(loop, state[3])) / 2
            node_a.append(state[2])

            # assistant ring behind its own V-to-I
            if loop.assisted:
                drive = loop.assist_gain * x / AUX_WEIGHT
                aux_lag = drive + (aux_lag - drive) * np.exp(-length / _lag(loop.tau_v))
                aux_phase += length * np.clip(AUX_REST + aux_lag, *loop.aux_limits)
        main_code = np.floor(phase) - np.floor(start_phase)
        aux_code = np.floor(aux_phase) - np.floor(start_aux) if loop.assisted else AUX_REST
        main_codes.append(int(main_code))
        aux_codes.append(int(aux_code))
    return np.array(main_codes), np.array(aux_codes), np.array(node_a)


def output_words(main_codes, aux_codes, assisted=True):
    """Y = d1 + 4 d2 of the clock before."""
    if not assisted:
        return main_codes
    delayed = np.concatenate([[aux_codes[0]], aux_codes[:-1]])
    return main_codes + AUX_WEIGHT * delayed


def function_sinad(loop, phase, warmup=WARMUP, record=RECORD):
    """SINAD of the function record, -3 dBFS sine at fs/256, after sinc3 by 8."""
    from measure import function

    def source(time):
        return FUNCTION_AMPLITUDE * np.sin(2 * np.pi * time / FUNCTION_CYCLE + phase)

    main, aux, _ = simulate(loop, source, warmup + record + 1)
    words = output_words(main, aux, loop.assisted)
    strobes = np.arange(1, len(words) + 1) / 160e6
    return function.sinad_of_record(strobes, words, record, warmup=warmup)


def median_sinad(loop, phases=12):
    return float(np.median([function_sinad(loop, 2 * np.pi * k / phases) for k in range(phases)]))


def swing_peaks(loop, level, warmup=48, settle=16, dwell=64):
    """Continuous and per-clock peak of node A from its zero-input mean, level in counts."""
    steps = 16
    main, aux, node_a = simulate(loop, lambda time: 0.0 if time < warmup else level, warmup + settle + dwell, steps)
    per_step = len(node_a) // len(main)
    zero = node_a[(warmup - 32) * per_step:warmup * per_step].mean()
    window = node_a[(warmup + settle) * per_step:]
    clock_ends = window[per_step - 1::per_step]
    return float(np.max(np.abs(window - zero))), float(np.max(np.abs(clock_ends - zero)))


def swing_ratios(loop):
    """Ratio of assisted to unassisted continuous peak at full scale, each polarity."""
    ratios = {}
    for name, level in (("positive", FULL_SCALE), ("negative", -FULL_SCALE)):
        assisted = swing_peaks(dataclasses.replace(loop, assisted=True), level)[0]
        alone = swing_peaks(dataclasses.replace(loop, assisted=False), level)[0]
        ratios[name] = assisted / alone
    return ratios


def swing_ratio(loop):
    """Worst ratio over both polarities."""
    return max(swing_ratios(loop).values())


def flip_response(loop, path, clocks=4, steps=64):
    """Node-A drop at the end of each clock after one unit flipped for one clock, in counts.

    path is "dac1" (integrator path) or "eld" (direct path). Time starts at the
    clock edge that samples the flipped bit, so the DAC current changes at
    delay, as in the unit-flip testbench.
    """
    single = dataclasses.replace(loop, k_d=loop.k_d if path == "eld" else 0.0,
                                 k_int=loop.k_int if path == "dac1" else 0.0)
    grid = np.unique(np.round(np.concatenate([np.linspace(0, clocks, clocks * steps + 1),
                                               [loop.delay, 1 + loop.delay]]), 12))
    state = np.zeros(5)
    ends = []
    for begin, end in zip(grid[:-1], grid[1:]):
        phi, gamma = step_matrices(single, end - begin)
        code = 1.0 if loop.delay <= begin < 1 + loop.delay else 0.0
        state = phi @ state + gamma @ [0.0, code]
        if abs(end - round(end)) < 1e-9:
            ends.append(-state[2])
    return np.array(ends)


def fit_flips(dac1_counts, eld_counts, delay):
    """k_int, tau_o, k_d and tau_a that reproduce the measured unit-flip responses, in counts.

    The ELD response sets k_d and the node-A pole, then the DAC1 response sets
    k_int and the OTA lag with that pole.
    """
    dac1_counts, eld_counts = np.asarray(dac1_counts, float), np.asarray(eld_counts, float)
    if dac1_counts.shape != (4,) or eld_counts.shape != (4,):
        raise ValueError("four clocks of each response are needed")
    if not (np.all(np.isfinite(dac1_counts)) and np.all(np.isfinite(eld_counts))):
        raise ValueError("the responses hold a value that is not a number")
    base = Loop(delay=delay, tau_v=0.0)

    # node-A pole and kd, least squares on a grid
    best = None
    for tau_a in np.arange(0.05, 3.0, 0.01):
        shape = flip_response(dataclasses.replace(base, k_d=1.0, tau_a=tau_a), "eld")
        k_d = float(shape @ eld_counts / (shape @ shape))
        error = float(np.sum((k_d * shape - eld_counts) ** 2))
        if best is None or error < best[0]:
            best = (error, tau_a, k_d)
    _, tau_a, k_d = best

    # OTA lag and k_int with that pole
    best = None
    for tau_o in np.arange(0.0, 1.0, 0.005):
        shape = flip_response(dataclasses.replace(base, k_int=1.0, tau_a=tau_a, tau_o=tau_o), "dac1")
        k_int = float(shape @ dac1_counts / (shape @ shape))
        error = float(np.sum((k_int * shape - dac1_counts) ** 2))
        if best is None or error < best[0]:
            best = (error, tau_o, k_int)
    _, tau_o, k_int = best
    return {"k_int": k_int, "tau_o": float(tau_o), "k_d": k_d, "tau_a": float(tau_a)}


def solve_kd(loop, lower=0.3, upper=1.5, points=121):
    """kd that gives the smallest largest NTF pole radius."""
    candidates = np.linspace(lower, upper, points)
    radii = [largest_radius(dataclasses.replace(loop, k_d=k_d)) for k_d in candidates]
    best = int(np.argmin(radii))
    return float(candidates[best]), float(radii[best])


def spread(loop, scale):
    """The loop at another integrator coefficient, the node-A pole scaled alike."""
    return dataclasses.replace(loop, k_int=loop.k_int * scale, tau_a=loop.tau_a / scale)


def scores(loop, phases):
    """Function median at 0.8, 1.0 and 1.2 of the coefficient, worst swing ratio over g."""
    sinad = {scale: median_sinad(spread(loop, scale), phases) for scale in (0.8, 1.0, 1.2)}
    swing = {}
    for scale in (0.95, 1.0, 1.05, 1.2):
        worst = {"positive": 0.0, "negative": 0.0}
        for g in (0.97, 1.0, 1.03):
            for side, ratio in swing_ratios(dataclasses.replace(spread(loop, scale), assist_gain=g)).items():
                worst[side] = max(worst[side], ratio)
        swing[scale] = worst
    return sinad, swing


def meets(sinad, swing):
    return (sinad[1.0] >= 53 and min(sinad[0.8], sinad[1.2]) >= 50
            and max(max(sides.values()) for sides in swing.values()) <= 0.26)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sub-clock model of the modulator loop")
    parser.add_argument("--td", type=float, default=0.1, help="clock edge to DAC current, Ts")
    parser.add_argument("--tau-a", type=float, default=1.3, help="node-A pole with every capacitance, Ts")
    parser.add_argument("--tau-v", type=float, default=0.15, help="node A to ring current, Ts")
    parser.add_argument("--tau-o", type=float, default=0.07, help="integrator-path lag of the OTA, Ts")
    parser.add_argument("--kd", type=float, default=None, help="direct-path step; solved when left out")
    parser.add_argument("--curvature", type=float, nargs=2, default=(0.0, 0.0),
                        help="second and third order of the ring31 tuning, counts per count squared and cubed")
    parser.add_argument("--kc", type=float, default=40.0, help="counts per volt at node A")
    parser.add_argument("--ra", type=float, default=5e3, help="adder resistor per side, ohm")
    parser.add_argument("--rin", type=float, default=2.5e3, help="input resistor per side, ohm")
    parser.add_argument("--drains", type=float, default=0.31e-12, help="DAC drain capacitance on node A per side, F")
    parser.add_argument("--flips", type=float, nargs=8, metavar="MV",
                        help="unit_flip responses, dac1 then eld over four clocks, mV; sets k_int, tau_o, kd and tau_a")
    parser.add_argument("--phases", type=int, default=12, help="sine phases of the function record")
    parser.add_argument("--quick", action="store_true", help="sizes, poles and unit flips only")
    parser.add_argument("--scan", type=float, nargs="*", help="node-A poles to weigh, Ts")
    args = parser.parse_args(argv)
    if args.phases < 1:
        parser.error("--phases must be at least 1")

    # sizes from the node-A response rule
    ts = 1 / 160e6
    lsb = 1 / 24
    dac1_unit = lsb / (4 * args.rin)
    cint = 4 * dac1_unit * ts * args.kc
    loop = Loop(delay=args.td, tau_a=args.tau_a, tau_v=args.tau_v, tau_o=args.tau_o,
                curvature=tuple(args.curvature))

    # measured unit flips, in counts at the ring's gain
    if args.flips:
        fitted = fit_flips(np.array(args.flips[:4]) * args.kc / 1e3, np.array(args.flips[4:]) * args.kc / 1e3, args.td)
        loop = dataclasses.replace(loop, **fitted)
        print("fitted to the unit flips: " + ", ".join(f"{name} {value:.3f}" for name, value in fitted.items()))
    print(f"loop: td {loop.delay:.3f}, node-A pole {loop.tau_a:.3f}, V-to-I {loop.tau_v:.3f}, OTA {loop.tau_o:.3f} Ts, "
          f"k_int {loop.k_int:.3f}")
    if args.kd is not None:
        loop = dataclasses.replace(loop, k_d=args.kd)
    elif not args.flips:
        loop = dataclasses.replace(loop, k_d=solve_kd(loop)[0])
    k_d = loop.k_d
    print(f"kd_solved = {solve_kd(loop)[0]:.3f}")
    ca = loop.tau_a * ts / args.ra - args.drains
    print(f"dac1_unit_ua = {dac1_unit * 1e6:.3f}")
    print(f"cint_pf = {cint * 1e12:.3f}")
    print(f"kd = {k_d:.3f}")
    print(f"eld_unit_ua = {k_d / (4 * args.ra * args.kc) * 1e6:.3f}")
    print(f"ca_pf = {ca * 1e12:.3f}")

    # poles over the integrator spread
    radii = {scale: largest_radius(spread(loop, scale)) for scale in (0.8, 1.0, 1.2)}
    for scale, radius in radii.items():
        print(f"pole_radius_{scale:.1f} = {radius:.3f}")

    # unit flips, as the unit_flip testbench prints them
    for path in ("dac1", "eld"):
        for clock, drop in enumerate(flip_response(loop, path), start=1):
            print(f"{path}_response_mv_{clock} = {drop * 1e3 / args.kc:.2f}")
    if args.quick:
        return 0 if max(radii.values()) < 1 else 1

    # function record and swing
    points = args.scan if args.scan else [loop.tau_a]
    met = False
    for tau_a in points:
        candidate = dataclasses.replace(loop, tau_a=tau_a)
        if args.scan:
            candidate = dataclasses.replace(candidate, k_d=solve_kd(candidate)[0])
            print(f"node-A pole {tau_a:.2f} Ts, kd {candidate.k_d:.3f}")
        sinad, swing = scores(candidate, args.phases)
        for scale, value in sinad.items():
            print(f"median_sinad_db_{scale:.1f} = {value:.2f}")
        for scale, sides in swing.items():
            for side, ratio in sides.items():
                print(f"swing_ratio_{side}_{scale:.2f} = {ratio:.3f}")
        met = met or meets(sinad, swing)
    print(f"targets_met = {int(met)}")
    return 0 if max(radii.values()) < 1 else 1


if __name__ == "__main__":
    sys.exit(main())
