import numpy as np
import pytest

from kazdel import timing
from kazdel.waveform import MeasurementError

from test_post import run_post

VDD = 1.2
STEP = 1e-12


def trigger_train(high, rises):
    time = np.arange(0, rises[-1] + 10e-9, STEP)
    source = np.zeros_like(time)
    for rise in rises:
        edge = np.clip((time - rise) / 150e-12 + 0.5, 0, 1) - np.clip((time - rise - high) / 150e-12 + 0.5, 0, 1)
        source += VDD * edge
    return time, source


def trapezoid(time, start, height, edge=100e-12):
    """Edges of 100 ps and a flat top of 100 ps, with its rising half-height point at start."""
    centre = start + 50e-12 + edge / 2
    return height * np.clip((50e-12 + edge - np.abs(time - centre)) / edge, 0, 1)


RISES = [2e-9, 24e-9] + [24e-9 + 10e-9 * k for k in range(1, 7)]


def channel(delays, high=2e-9, extra=(), dips=()):
    time, source = trigger_train(high, RISES)
    output = np.zeros_like(time)
    for rise, value in zip(RISES, delays):
        if np.isfinite(value):
            output = np.maximum(output, trapezoid(time, rise + value, 0.5))
    for start, height in extra:
        output = np.maximum(output, trapezoid(time, start, height))
    for centre, depth in dips:
        output -= depth * np.clip(1 - np.abs(time - centre) / 30e-12, 0, None)
    return time, source, output


def reference_delays(shifts):
    """Delays with code 0 at 400 ps and code 15 at 550 ps after a long low, 10 ps LSB."""
    base = {0: 400e-12, 15: 550e-12}
    delays = [base[code] for code in timing.CODES]
    for edge, shift in shifts.items():
        delays[edge] += shift * 10e-12
    return np.array(delays)


def test_known_shift_in_endpoint_lsb():
    time, source, output = channel(reference_delays({2: -0.3, 4: 0.05}))
    delays, counts, _ = timing.edge_delays(time, source, output, VDD, 0.1 * VDD)
    assert list(counts) == [1] * 8
    shifts, lsb = timing.history_shifts(delays)
    assert lsb == pytest.approx(10e-12, rel=1e-3, abs=0)
    assert shifts[0] == pytest.approx(-0.3, abs=0.01)
    assert shifts[2] == pytest.approx(0.05, abs=0.01)
    assert timing.worst(shifts) == pytest.approx(-0.3, abs=0.01)


def test_worst_keeps_sign_in_both_orders():
    assert timing.worst([0.02, -0.07, 0.05]) == pytest.approx(-0.07)
    assert timing.worst([-0.05, 0.07, -0.02]) == pytest.approx(0.07)


def test_shift_uses_the_code_of_each_edge():
    delays = reference_delays({})
    delays[4] += 20e-12
    shifts, _ = timing.history_shifts(delays)
    assert shifts[2] == pytest.approx(2.0)
    assert np.count_nonzero(shifts) == 1


def test_swapped_references_are_refused():
    delays = reference_delays({})
    delays[[0, 1]] = delays[[1, 0]]
    with pytest.raises(MeasurementError):
        timing.history_shifts(delays)


def test_missing_impulse_is_not_a_shift():
    delays = reference_delays({})
    delays[5] = np.nan
    with pytest.raises(MeasurementError):
        timing.history_shifts(delays)


def test_stray_bump_is_found():
    time, source, output = channel(reference_delays({}), extra=[(40e-9, 0.08)])
    delays, counts, windows = timing.edge_delays(time, source, output, VDD, 0.1 * VDD)
    assert list(counts) == [1] * 8
    spans = timing.impulse_spans(time, output, windows, counts)
    assert timing.stray(time, output, spans) == pytest.approx(0.08, abs=1e-3)


def test_quiet_output_has_no_stray():
    time, source, output = channel(reference_delays({}))
    delays, counts, windows = timing.edge_delays(time, source, output, VDD, 0.1 * VDD)
    assert timing.stray(time, output, timing.impulse_spans(time, output, windows, counts)) < 1e-3


def test_double_impulse_is_counted_and_stray():
    late = [(RISES[3] + 800e-12, 0.5)]
    time, source, output = channel(reference_delays({}), extra=late)
    delays, counts, windows = timing.edge_delays(time, source, output, VDD, 0.1 * VDD)
    assert counts[3] == 2 and np.count_nonzero(counts == 1) == 7
    assert timing.stray(time, output, timing.impulse_spans(time, output, windows, counts)) == pytest.approx(0.5, abs=1e-3)


def test_dip_is_the_lowest_output():
    dips = [(RISES[4] + 100e-12, 0.03), (60e-9, 0.01)]
    time, source, output = channel(reference_delays({}), extra=[(40e-9, 0.08)], dips=dips)
    delays, counts, windows = timing.edge_delays(time, source, output, VDD, 0.1 * VDD)
    spans = timing.impulse_spans(time, output, windows, counts)
    assert timing.lowest(time, output, spans) == pytest.approx(-0.03, abs=1e-3)
    assert timing.stray(time, output, spans) == pytest.approx(0.08, abs=1e-3)


def test_dip_just_ahead_of_an_impulse_is_the_low():
    # Within one width of the impulse, so inside the stray's spans but outside the half-peak ones
    time, source, output = channel(reference_delays({}), dips=[(RISES[4] + 300e-12, 0.03)])
    delays, counts, windows = timing.edge_delays(time, source, output, VDD, 0.1 * VDD)
    assert delays[4] == pytest.approx(400e-12, rel=1e-3, abs=0)
    assert timing.lowest(time, output, timing.impulse_spans(time, output, windows, counts, margin=0)) == pytest.approx(-0.03, abs=1e-3)
    assert timing.lowest(time, output, timing.impulse_spans(time, output, windows, counts)) > -0.02


def test_quiet_output_has_no_dip():
    time, source, output = channel(reference_delays({}))
    delays, counts, windows = timing.edge_delays(time, source, output, VDD, 0.1 * VDD)
    assert abs(timing.lowest(time, output, timing.impulse_spans(time, output, windows, counts))) < 1e-3


def test_falling_trigger_is_caught():
    time, source, output = channel(reference_delays({}))
    with pytest.raises(MeasurementError):
        timing.edge_delays(time, VDD - source, output, VDD, 0.1 * VDD)


def write_run(path, delays, high, extra=(), dips=()):
    time, source, output = channel(delays, high, extra, dips)
    rows = np.column_stack([time, source, output, np.full_like(time, VDD)])
    with open(path, "w") as handle:
        handle.write(" time v(trig_src) v(out) v(vdd)\n")
        np.savetxt(handle, rows, fmt="%.10e")


def test_post_prints_the_worst_of_the_three_runs(tmp_path):
    write_run(tmp_path / "timing_duty20.txt", reference_delays({3: 0.04}), 2e-9)
    write_run(tmp_path / "timing_duty80.txt", reference_delays({2: -0.2}), 8e-9, extra=[(90e-9, 0.03)])
    write_run(tmp_path / "timing_setup.txt", reference_delays({5: 0.09}), 2e-9)
    code, figures, _ = run_post(tmp_path, "timing")
    assert code == 0
    assert float(figures["edges"]) == 24
    assert float(figures["good_edges"]) == 24
    assert float(figures["shift_lsb"]) == pytest.approx(0.2, abs=0.01)
    assert float(figures["duty20_shift_lsb"]) == pytest.approx(0.04, abs=0.01)
    assert float(figures["setup_shift_lsb"]) == pytest.approx(0.09, abs=0.01)
    assert float(figures["stray_mv"]) == pytest.approx(30, abs=1)


# One run with the larger stray, another with the larger shift and the deeper dip, each dip just ahead of an
# impulse, and a third with neither
WORSE_STRAY = dict(delays=reference_delays({3: 0.04, 6: -0.02}), extra=[(45e-9, 0.03)], dips=[(RISES[5] + 450e-12, 0.012)])
WORSE_SHIFT = dict(delays=reference_delays({2: 0.02, 4: -0.15}), extra=[(90e-9, 0.011)], dips=[(RISES[3] + 450e-12, 0.035)])
NEITHER = dict(delays=reference_delays({7: 0.01}), extra=[(60e-9, 0.005)], dips=[(RISES[6] + 450e-12, 0.005)])
RUNS = ("duty20", "duty80", "setup")


@pytest.mark.parametrize("order", [(WORSE_STRAY, WORSE_SHIFT, NEITHER), (NEITHER, WORSE_SHIFT, WORSE_STRAY),
                                   (WORSE_SHIFT, NEITHER, WORSE_STRAY)], ids=["stray_first", "stray_last", "shift_first"])
def test_post_takes_the_worst_run_in_any_order(tmp_path, order):
    for run, case in zip(RUNS, order):
        write_run(tmp_path / f"timing_{run}.txt", high=8e-9 if run == "duty80" else 2e-9, **case)
    code, figures, _ = run_post(tmp_path, "timing")
    assert code == 0
    assert float(figures["stray_mv"]) == pytest.approx(30, abs=0.5)
    assert float(figures["shift_lsb"]) == pytest.approx(0.15, abs=0.005)
    assert float(figures["low_mv"]) == pytest.approx(-35, abs=0.5)
    run = RUNS[[case is WORSE_STRAY for case in order].index(True)]
    assert float(figures[f"{run}_stray_mv"]) == pytest.approx(30, abs=0.5)
    assert float(figures[f"{run}_low_mv"]) == pytest.approx(-12, abs=0.5)
    assert float(figures[f"{run}_shift_lsb"]) == pytest.approx(0.04, abs=0.005)


def test_post_without_an_impulse_does_not_measure_shift(tmp_path):
    write_run(tmp_path / "timing_duty20.txt", reference_delays({}), 2e-9)
    delays = reference_delays({})
    delays[6] = np.nan
    write_run(tmp_path / "timing_duty80.txt", delays, 8e-9)
    write_run(tmp_path / "timing_setup.txt", reference_delays({}), 2e-9)
    code, figures, error = run_post(tmp_path, "timing")
    assert float(figures["good_edges"]) == 23
    assert "stray_mv" in figures
    assert "shift_lsb" not in figures and "not measured" in error


def test_post_with_a_quiet_run_measures_no_stray(tmp_path):
    write_run(tmp_path / "timing_duty20.txt", reference_delays({}), 2e-9)
    write_run(tmp_path / "timing_duty80.txt", reference_delays({}), 8e-9)
    write_run(tmp_path / "timing_setup.txt", np.full(8, np.nan), 2e-9)
    code, figures, error = run_post(tmp_path, "timing")
    assert float(figures["good_edges"]) == 16
    assert "setup_stray_mv" not in figures
    for figure in ("stray_mv", "low_mv", "shift_lsb"):
        assert figure not in figures
    assert "setup" in error and "not measured" in error


def test_post_with_one_run_missing_fails(tmp_path):
    write_run(tmp_path / "timing_duty20.txt", reference_delays({}), 2e-9)
    write_run(tmp_path / "timing_duty80.txt", reference_delays({}), 8e-9)
    code, figures, error = run_post(tmp_path, "timing")
    assert code == 1 and "good_edges" not in figures


# EVERY PRINTED FIGURE
# Each run with its own LSB, shifts, bump and dip, and the setup run with a second impulse on edge 5, which is
# counted on that edge, is not a good edge and is the largest stray.
def lsb_delays(lsb, shifts):
    base = {0: 400e-12, 15: 400e-12 + 15 * lsb}
    delays = np.array([base[code] for code in timing.CODES])
    for edge, shift in shifts.items():
        delays[edge] += shift * lsb
    return delays


EVERY = {
    "duty20": dict(lsb=10e-12, shifts={2: 0.04, 4: -0.03}, high=2e-9, extra=[(40e-9, 0.02)], dips=[(RISES[5] + 450e-12, 0.008)],
                   stray=20, low=-8, shift=0.04),
    "duty80": dict(lsb=12e-12, shifts={3: -0.12, 6: 0.05}, high=8e-9, extra=[(90e-9, 0.011)], dips=[(RISES[3] + 450e-12, 0.021)],
                   stray=11, low=-21, shift=-0.12),
    "setup": dict(lsb=9e-12, shifts={5: 0.07, 7: -0.02}, high=2e-9, extra=[(RISES[5] + 1.2e-9, 0.3)],
                  dips=[(RISES[7] + 400e-12, 0.004)], stray=300, low=-4, shift=0.07),
}


def test_post_prints_every_timing_figure(tmp_path):
    for run, case in EVERY.items():
        write_run(tmp_path / f"timing_{run}.txt", lsb_delays(case["lsb"], case["shifts"]), case["high"], case["extra"], case["dips"])
    code, figures, error = run_post(tmp_path, "timing")
    assert code == 0 and not error
    assert len(figures) == len(EVERY) * (2 * len(timing.CODES) + 4) + 5
    for run, case in EVERY.items():
        delays = lsb_delays(case["lsb"], case["shifts"])
        for edge, value in enumerate(delays):
            assert float(figures[f"{run}_impulses_edge_{edge}"]) == (2 if (run, edge) == ("setup", 5) else 1)
            assert float(figures[f"{run}_delay_edge_{edge}_ps"]) == pytest.approx(value * 1e12, abs=0.002)
        assert float(figures[f"{run}_stray_mv"]) == pytest.approx(case["stray"], abs=0.01), run
        assert float(figures[f"{run}_low_mv"]) == pytest.approx(case["low"], abs=0.01), run
        assert float(figures[f"{run}_lsb_ps"]) == pytest.approx(case["lsb"] * 1e12, abs=0.001), run
        assert float(figures[f"{run}_shift_lsb"]) == pytest.approx(case["shift"], abs=1e-4), run
    assert float(figures["edges"]) == 24
    assert float(figures["good_edges"]) == 23
    assert float(figures["stray_mv"]) == pytest.approx(300, abs=0.01)
    assert float(figures["low_mv"]) == pytest.approx(-21, abs=0.01)
    assert float(figures["shift_lsb"]) == pytest.approx(0.12, abs=1e-4)
