# Ring phase and lag measurement
import numpy as np
import pytest

from measure import lag, wrdata
from measure.waveform import MeasurementError

PERIOD = lag.PERIOD
VDD = 1.2
KC = 40.0
REST = 15.5
SCHEDULE = [(0.0, 0.0), (80e-9, 0.05), (110e-9, 0.0), (140e-9, 0.3), (180e-9, 0.25),
            (210e-9, 0.3), (240e-9, -0.3), (300e-9, -0.25), (340e-9, -0.3)]
STOP = 385e-9


def ring_phase(time, schedule, tau, kc=KC, rest=REST):
    """Phase in counts of a ring whose rate follows node A through a first-order lag.

    tau is one time constant, or one for every step of the schedule.
    """
    taus = np.broadcast_to(np.asarray(tau, dtype=float), (len(schedule) - 1,))
    phase = rest * time / PERIOD + kc * schedule[0][1] * time / PERIOD
    for (start, level), (_, previous), tau in zip(schedule[1:], schedule[:-1], taus):
        change = kc * (level - previous) / PERIOD
        after = np.clip(time - start, 0, None)
        response = after - tau * (1 - np.exp(-after / tau)) if tau > 0 else after
        phase = phase + change * response
    return phase


def ring_table(schedule=SCHEDULE, tau=0.1 * PERIOD, stop=STOP, skew=0.2, grid=4e-12):
    """Record of 31 phase waveforms, node A, vdd and vtune.

    Event k of the edge running round the ring is a crossing of node k mod 31,
    rising for even k. skew moves every falling crossing that share of a
    count later in phase, as unequal rise and fall delays would.
    """
    time = np.arange(0, stop, grid)
    phase = ring_phase(time, schedule, tau)
    events = np.arange(np.ceil(phase[0]), np.floor(phase[-1]))
    falling = events.astype(int) % 2 == 1
    event_time = np.interp(events + skew * falling, phase, time)

    # each phase is a trapezoid through its own crossings
    table = {"time": time}
    ramp = 20e-12
    for node in range(lag.STAGES):
        mine = event_time[events.astype(int) % lag.STAGES == node]
        rises = events[events.astype(int) % lag.STAGES == node].astype(int) % 2 == 0
        points = [0.0]
        values = [0.0 if rises[0] else VDD]
        for moment, rise in zip(mine, rises):
            points += [moment - ramp / 2, moment + ramp / 2]
            values += [0.0, VDD] if rise else [VDD, 0.0]
        points.append(stop)
        values.append(values[-1])
        table[f"ph{node}"] = np.interp(time, points, values)

    # node A with 100 ps edges centred on each step
    points, values = [0.0], [schedule[0][1]]
    for (start, level), (_, previous) in zip(schedule[1:], schedule[:-1]):
        points += [start - 50e-12, start + 50e-12]
        values += [previous, level]
    points.append(stop)
    values.append(values[-1])
    table["vnode_a"] = np.interp(time, points, values)
    table["vdd"] = np.full(time.size, VDD)
    table["vtune"] = np.full(time.size, 0.41)
    return table


def figures_of(table):
    figures, problems = lag.measure(table)
    return dict(figures), problems


@pytest.mark.parametrize("tau_ts", [0.0, 0.12, 0.5])
def test_first_order_lag_is_its_time_constant(tau_ts):
    print(f"synthetic ring with a first-order lag of {tau_ts} Ts")
    figures, problems = figures_of(ring_table(tau=tau_ts * PERIOD))
    assert problems == []
    for name in lag.POINTS:
        for direction in ("up", "down"):
            assert figures[f"lag_ts_{name}_{direction}"] == pytest.approx(tau_ts, abs=0.01)
    assert figures["lag_ts"] == pytest.approx(tau_ts, abs=0.01)


def test_counts_levels_and_slope():
    print("counts and node-A levels of the synthetic ring")
    figures, problems = figures_of(ring_table())
    assert problems == []
    assert figures["count_15p5"] == pytest.approx(15.5, abs=0.02)
    assert figures["count_27p5"] == pytest.approx(27.5, abs=0.02)
    assert figures["count_3p5"] == pytest.approx(3.5, abs=0.02)
    assert figures["count_3p5_step"] == pytest.approx(5.5, abs=0.02)
    assert figures["node_a_v_3p5"] == pytest.approx(-0.3, abs=1e-3)
    assert figures["node_a_v_27p5_step"] == pytest.approx(0.25, abs=1e-3)
    assert figures["kc_counts_per_v"] == pytest.approx(KC, rel=0.01)


def test_edges_of_one_direction_cancel_unequal_stage_delays():
    print("a ring with falling edges late by 0.4 count")
    figures, _ = figures_of(ring_table(tau=0.1 * PERIOD, skew=0.4))
    assert figures["lag_ts_3p5_up"] == pytest.approx(0.1, abs=0.01)
    assert figures["lag_ts_27p5_down"] == pytest.approx(0.1, abs=0.01)


def test_lead_reads_negative():
    print("a ring that changes rate 1 ns before node A")
    schedule = [(start - 1e-9 if number else start, level)
                for number, (start, level) in enumerate(SCHEDULE)]
    table = ring_table(schedule=schedule, tau=0.0)
    points, values = [0.0], [SCHEDULE[0][1]]
    for (start, level), (_, previous) in zip(SCHEDULE[1:], SCHEDULE[:-1]):
        points += [start - 50e-12, start + 50e-12]
        values += [previous, level]
    table["vnode_a"] = np.interp(table["time"], points + [STOP], values + [values[-1]])
    figures, _ = figures_of(table)
    assert figures["lag_ts_15p5_up"] == pytest.approx(-1e-9 / PERIOD, abs=0.01)
    assert figures["lag_ts_15p5_down"] == pytest.approx(-1e-9 / PERIOD, abs=0.01)


def test_step_lag_of_a_late_rate_change():
    print("a rate that changes 2 ns after the step")
    rate0, rate1 = 10 / PERIOD, 12 / PERIOD
    change = 52e-9
    phase = np.arange(0, 240, 2.0)
    edges = np.where(phase < rate0 * change, phase / rate0,
                     change + (phase - rate0 * change) / rate1)
    measured, count0, count1 = lag.step_lag(edges, 50e-9, (10e-9, 50e-9), (60e-9, 100e-9))
    assert measured == pytest.approx(2e-9, abs=5e-12)
    assert count0 == pytest.approx(10, rel=1e-6)
    assert count1 == pytest.approx(12, rel=1e-6)


@pytest.mark.parametrize("lags", [[0.08, 0.21], [0.21, 0.08], [-0.3, 0.05], [0.05, -0.3]])
def test_worst_is_the_largest_in_either_order(lags):
    print(f"worst of {lags}")
    assert lag.worst(lags) == max(lags)


def test_worst_of_unequal_directions_is_reported():
    print("up and down steps with different lags")
    lags = [0.1, 0.25, 0.1, 0.3, 0.05, 0.1, 0.2, 0.2]
    figures, problems = figures_of(ring_table(tau=[value * PERIOD for value in lags]))
    assert problems == []
    assert figures["lag_ts_15p5_up"] == pytest.approx(0.1, abs=0.01)
    assert figures["lag_ts_15p5"] == figures["lag_ts_15p5_down"]
    assert figures["lag_ts_27p5"] == figures["lag_ts_27p5_down"]
    assert figures["lag_ts_27p5_up"] == pytest.approx(0.05, abs=0.01)
    assert figures["lag_ts"] == figures["lag_ts_27p5_down"]


def test_missing_vector_fails():
    table = ring_table()
    del table["ph17"]
    with pytest.raises(MeasurementError):
        lag.measure(table)


def test_short_record_fails():
    table = ring_table()
    keep = table["time"] < 185e-9
    with pytest.raises(MeasurementError):
        lag.measure({name: values[keep] for name, values in table.items()})


def test_stopped_ring_is_not_measured():
    print("a ring that stops after 235 ns")
    table = ring_table()
    stopped = table["time"] > 235e-9
    for node in range(lag.STAGES):
        name = f"ph{node}"
        table[name] = np.where(stopped, table[name][np.argmax(stopped)], table[name])
    figures, problems = figures_of(table)
    assert problems
    assert "lag_ts_3p5" not in figures
    assert "lag_ts" not in figures
    assert "lag_ts_15p5" in figures


def test_moving_vtune_withholds_the_lags():
    table = ring_table()
    table["vtune"] = 0.41 + 0.1 * table["time"] / STOP
    figures, problems = figures_of(table)
    assert problems
    assert not any(name.startswith("lag_ts") for name in figures)


def test_main_needs_the_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasurementError):
        lag.main()


def test_garbled_record_fails(tmp_path, monkeypatch):
    print("a record with a broken line")
    table = ring_table(stop=160e-9, grid=20e-12)
    names = ["vnode_a", "vdd", "vtune"] + lag.PHASES
    rows = np.column_stack([table["time"]] + [table[name] for name in names])
    lines = ["time " + " ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "vtoi_lag.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        lag.main()


def test_record_round_trip(tmp_path, monkeypatch, capsys):
    print("the whole record through a wrdata file")
    table = ring_table(grid=10e-12)
    names = ["vnode_a", "vdd", "vtune"] + lag.PHASES
    rows = np.column_stack([table["time"]] + [table[name] for name in names])
    header = "time " + " ".join(names)
    np.savetxt(tmp_path / "vtoi_lag.txt", rows, header=header, comments="", fmt="%.9e")
    assert set(wrdata.read(tmp_path / "vtoi_lag.txt")) == {"time", *names}
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert lag.main() == 0
    printed = capsys.readouterr().out
    assert "lag_ts = 0.1" in printed
    assert "kc_counts_per_v = " in printed


def test_main_fails_when_no_lag_is_measured(tmp_path, monkeypatch):
    print("a record whose vtune runs away")
    table = ring_table(grid=10e-12)
    table["vtune"] = 0.41 + 0.1 * table["time"] / STOP
    names = ["vnode_a", "vdd", "vtune"] + lag.PHASES
    rows = np.column_stack([table["time"]] + [table[name] for name in names])
    np.savetxt(tmp_path / "vtoi_lag.txt", rows, header="time " + " ".join(names), comments="", fmt="%.9e")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert lag.main() == 1
