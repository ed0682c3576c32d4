# Ring edge count after wake-up
import numpy as np
import pytest

from measure import ring_edges, wrdata
from measure.waveform import MeasurementError

VDD = 1.2
STEP = 0.3e-9
RELEASE = 10e-9
STOP = 1.25e-6


def pattern(stages, edges):
    """Alternating levels with the given odd number of equal neighbour pairs."""
    state = np.arange(stages) % 2
    # each flipped node past the first pair adds two equal pairs
    for extra in range((edges - 1) // 2):
        state[2 + 4 * extra] ^= 1
    return state


def run(state, steps):
    """Inverter ring with one stage delay per step: node k+1 takes not node k."""
    states = [state]
    for _ in range(steps):
        states.append(1 - np.roll(states[-1], 1))
    return np.array(states)


def ring_waves(stages, edges_before, edges_after=None, change=None, stop=STOP, samples=8):
    """Phase waveforms of a running ring, on a grid that never lands on a mid swing.

    With change set, the ring runs edges_before until then and edges_after from there.
    """
    steps = int(stop / STEP) + 1
    states = run(pattern(stages, edges_before), steps)
    if change is not None:
        k = int(change / STEP)
        later = run(pattern(stages, edges_after), steps - k)
        states = np.concatenate([states[:k], later])
    step_time = np.arange(states.shape[0]) * STEP
    time = (np.arange(steps * samples) + 0.37) * STEP / samples
    time = time[time < stop]
    waves = np.array([np.interp(time, step_time, states[:, k] * VDD) for k in range(stages)])
    return time, waves


def table(time, waves31, waves7a, waves7r, release=RELEASE, pd_high=True):
    result = {"time": time, "vdd": np.full(time.size, VDD)}
    pd = np.where(time < release, VDD, 0.0) if pd_high else np.zeros(time.size)
    result["pdpin"] = pd
    for prefix, waves in (("m", waves31), ("a", waves7a), ("r", waves7r)):
        for k, wave in enumerate(waves):
            result[f"{prefix}{k}"] = wave
    return result


def rings(e31=1, e7a=1, e7r=1, **changes):
    time, w31 = ring_waves(31, e31, **changes.get("ring31", {}))
    _, w7a = ring_waves(7, e7a, **changes.get("assist", {}))
    _, w7r = ring_waves(7, e7r, **changes.get("replica", {}))
    return table(time, w31, w7a, w7r)


def figures(record):
    values, problems = ring_edges.measure(record)
    return dict(values), problems


def test_pattern_counts():
    for stages, edges in ((31, 1), (31, 3), (31, 5), (7, 1), (7, 3)):
        state = pattern(stages, edges)
        assert ring_edges.edge_count(state[:, None] * VDD, [VDD])[0] == edges


def test_one_edge_each_ring():
    values, problems = figures(rings())
    assert problems == []
    assert values["ring31_edges"] == 1
    assert values["assist_edges"] == 1
    assert values["replica_edges"] == 1
    # one edge takes 2 * 31 steps round the ring for a full period of ph0
    assert values["ring31_phase_mhz"] == pytest.approx(1e-6 / (62 * STEP), rel=0.02)
    assert values["assist_phase_mhz"] == pytest.approx(1e-6 / (14 * STEP), rel=0.02)


def test_three_edges_triple_rate():
    values, _ = figures(rings(e31=3, e7r=3))
    assert values["ring31_edges"] == 3
    assert values["assist_edges"] == 1
    assert values["replica_edges"] == 3
    assert values["ring31_phase_mhz"] == pytest.approx(3e-6 / (62 * STEP), rel=0.05)


def test_worst_in_window_either_order():
    # three edges that become one before the window count as one
    values, _ = figures(rings(e31=3, ring31={"edges_after": 1, "change": 0.1e-6}))
    assert values["ring31_edges"] == 1
    # one edge that becomes three inside the window counts as three
    values, _ = figures(rings(e31=1, ring31={"edges_after": 3, "change": 0.7e-6}))
    assert values["ring31_edges"] == 3
    # three edges that become one inside the window still count as three
    values, _ = figures(rings(e31=3, ring31={"edges_after": 1, "change": 0.7e-6}))
    assert values["ring31_edges"] == 3


def test_stopped_ring_withheld():
    record = rings()
    for k in range(7):
        record[f"r{k}"] = np.full(record["time"].size, (k % 2) * VDD)
    values, problems = figures(record)
    assert "replica_edges" not in values
    assert values["ring31_edges"] == 1
    assert len(problems) == 1 and "replica" in problems[0]


def test_release_found_on_falling_pd():
    time = np.linspace(0, 100e-9, 1001)
    pd = np.where(time < 40e-9, VDD, 0.0)
    assert ring_edges.release_time(time, pd, np.full(time.size, VDD)) == pytest.approx(40e-9, abs=0.2e-9)


def test_pd_low_from_start_fails():
    time, w31 = ring_waves(31, 1)
    _, w7 = ring_waves(7, 1)
    with pytest.raises(MeasurementError, match="low at the start"):
        ring_edges.measure(table(time, w31, w7, w7, pd_high=False))


def test_pd_never_released_fails():
    time, w31 = ring_waves(31, 1)
    _, w7 = ring_waves(7, 1)
    with pytest.raises(MeasurementError, match="never released"):
        ring_edges.measure(table(time, w31, w7, w7, release=2 * STOP))


def test_short_record_fails():
    time, w31 = ring_waves(31, 1, stop=1.0e-6)
    _, w7 = ring_waves(7, 1, stop=1.0e-6)
    with pytest.raises(MeasurementError, match="outside the record"):
        ring_edges.measure(table(time, w31, w7, w7))


def test_even_ring_refused():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasurementError, match="odd number"):
        ring_edges.ring_edges(time, [time * 0] * 6, time * 0 + VDD, 0, 1e-6)


def test_missing_phase_fails(tmp_path):
    path = tmp_path / "ring_wake.txt"
    path.write_text("time vdd pdpin m0\n0 1.2 1.2 0\n1e-9 1.2 0 1.2\n")
    with pytest.raises(MeasurementError, match="missing vectors"):
        wrdata.read(path, ["vdd", "pdpin", "m0", "m1"])


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "ring_wake.txt"
    path.write_text("time vdd pdpin m0\n0 1.2 1.2 0\n1e-9 1.2 x 1.2\n")
    with pytest.raises(MeasurementError, match="not a number"):
        wrdata.read(path, ["vdd", "pdpin", "m0"])


def test_named_rings_only():
    record = rings()
    for k in range(7):
        del record[f"a{k}"]
    values, problems = ring_edges.measure(record, ["ring31", "replica"])
    assert problems == []
    assert {name for name, _ in values} == {"ring31_edges", "ring31_phase_mhz", "replica_edges", "replica_phase_mhz"}


def test_main_reads_record(tmp_path, monkeypatch, capsys):
    record = rings(e31=3)
    names = ["time", "vdd", "pdpin"] + ring_edges.RINGS["ring31"]
    rows = np.array([record[name] for name in names]).T
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9g}" for v in row) for row in rows)
    (tmp_path / "rings.txt").write_text(text + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ring_edges.main(["rings.txt", "ring31"]) == 0
    assert "ring31_edges = 3" in capsys.readouterr().out
    # a ring whose phases the record lacks fails
    with pytest.raises(MeasurementError, match="missing vectors"):
        ring_edges.main(["rings.txt", "ring31", "replica"])


def test_main_refuses_bad_arguments(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError, match="unknown ring"):
        ring_edges.main(["rings.txt", "nokit"])
    with pytest.raises(MeasurementError, match="at least one ring"):
        ring_edges.main(["rings.txt"])
    with pytest.raises(FileNotFoundError):
        ring_edges.main(["absent.txt", "ring31"])


def test_crossover_is_not_an_edge():
    # replica ring7 phases at 367, 368 and 369 ns of a wakeup run at fast_hot:
    # ph4 falls and ph5 rises, both just above vdd/2 at the middle sample
    vdd = 1.32
    phases = np.array([[0.0, 1.32, 0.0, 1.32, 0.90, 0.22, 1.32],
                       [0.0, 1.32, 0.0, 1.32, 0.67, 0.69, 1.30],
                       [-0.01, 1.32, 0.0, 1.31, 0.09, 1.02, 1.09]]).T
    assert list(ring_edges.edge_count(phases, vdd)) == [1, 3, 1]
    time = np.array([367e-9, 368e-9, 369e-9])
    assert list(ring_edges.lasting(time, ring_edges.edge_count(phases, vdd))) == [1, 1, 1]


def test_lasting_keeps_runs_longer_than_span():
    time = np.arange(20) * 1e-9
    counts = np.array([1] * 5 + [3] * 4 + [1] * 5 + [3] + [1] * 5)
    # four samples of three last 3 ns, so the last of them is kept; one sample is dropped
    assert list(ring_edges.lasting(time, counts, span=2e-9)) == [1] * 7 + [3, 3] + [1] * 11
    # the first samples see only the span they have
    assert list(ring_edges.lasting(time, np.array([3] * 20), span=2e-9)) == [3] * 20
