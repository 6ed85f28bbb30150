from pathlib import Path

import pytest

from aralia.spike import (SPIKE_READINGS, SWEEP_CURRENTS, SWEEP_READINGS, main, rounding, spike_figures, steps,
                          sweep_figures, transfer_errors)
from aralia.state import ReadingError, readings

CASES = Path(__file__).parent / "cases"
RESET_END = 1.1005e-6


def point(current: str, seconds: float, window: float = 0.2, **changed) -> dict[str, float]:
    spike = RESET_END + seconds
    values = {"window_{}a": window, "t_crossing_{}a": spike * 0.999, "t_opening_{}a": spike * 1.03,
              "t_reset_end_{}a": RESET_END, "t_spike_{}a": spike, "t_acknowledge_{}a": spike * 1.03 + 1e-9,
              "t_release_{}a": spike * 1.03 + 2e-7, "attempts_{}a": 1, "t_threshold_{}a": spike - 2e-8,
              "event_delay_{}a": 2e-8, "event_step_{}a": 2e-9}
    values = {name.format(current): value for name, value in values.items()}
    return values | {name.format(current): value for name, value in changed.items()}


def sweep_readings(times: dict[str, float] | None = None, dark: float = 0.5, **changed) -> dict[str, float]:
    """A sweep whose spike times follow charge / (photocurrent + dark current) exactly."""
    charge = 100e-15
    leak = charge / dark
    values = {"supply_v": 1.8, "v_trip": 0.8, "shift_v": 0.01, "v_trip_vdd": 0.803, "v_trip_vss": 0.807,
              "c_n_ff": 100.0, "t_crossing_low_1pa": 0.0}
    for current in SWEEP_CURRENTS:
        amps = float(current[:-1]) * {"p": 1e-12, "n": 1e-9}[current[-1]]
        seconds = (times or {}).get(current, charge / (amps + leak))
        values |= point(current, seconds)
    values |= point("0", dark, window=10)
    values["t_crossing_low_1pa"] = values["t_crossing_1pa"] * 1.001
    return values | changed


# SPIKE BENCH

RESET_STATE = {"supply_v": 1.8, "reset_pc_v": 1e-6, "reset_vp_v": 1.8, "reset_n_v": 1.8, "reset_rowreqb_v": 1.8,
               "reset_colreqb_v": 1.8, "v_threshold": 0.665}


def test_spike_time_runs_from_rst_falling_to_rowreqb_falling():
    found = readings((CASES / "spike_tt_run.txt").read_text(), SPIKE_READINGS)
    figures, failures = spike_figures(found)
    assert failures == []
    # 1.2211220 ms at ROWREQB less 1.1005250 us at RST, both as the deck prints them
    assert figures["t_spike_us"] == pytest.approx(1221.1220 - 1.1005250, abs=1e-3)
    # One interval, within the 1 ns that the two crossings at 1.221122 ms and 1.221089 ms allow
    assert figures["event_delay_ns"] == pytest.approx(32.95872, abs=1e-6)
    assert abs(figures["event_delay_ns"] - (1221122 - 1221089)) < 1
    assert figures["event_step_ns"] == pytest.approx(6.4112491516) and figures["event_ok"] == 1


def test_event_delay_is_the_deck_interval():
    values = RESET_STATE | point("100p", 1.2e-3, t_threshold_100pa=RESET_END + 1.2e-3 - 3.5e-8,
                                 event_delay_100pa=3.5e-8, event_step_100pa=4e-9)
    figures, failures = spike_figures(values)
    assert failures == []
    assert figures["event_delay_ns"] == pytest.approx(35.0)
    assert figures["event_step_ns"] == pytest.approx(4.0)


# The crossing times lie near 1.2 ms, where a measure keeps them to 1 ns, so the interval may differ
# from their difference by half a nanosecond for each.
@pytest.mark.parametrize("off, passes", [(0.99e-9, True), (1.01e-9, False), (-0.99e-9, True), (-1.01e-9, False)])
def test_event_delay_must_equal_the_difference_of_its_crossings(off, passes):
    values = RESET_STATE | point("100p", 1.2e-3, event_delay_100pa=2e-8 + off)
    figures, failures = spike_figures(values)
    assert figures["t_spike_us"] == pytest.approx(1.2e3)
    if passes:
        assert failures == [] and figures["event_delay_ns"] == pytest.approx(20 + off * 1e9)
        assert figures["event_ok"] == 1
    else:
        assert failures == ["the event delay equals ROWREQB falling less the threshold crossing, to the digits of "
                            "the measures at 100pA"]
        assert figures["event_delay_ns"] == pytest.approx(0.2e9) and figures["event_ok"] == 0


def test_rounding_of_a_measure():
    assert rounding(1.338802e-3) == pytest.approx(0.5e-9)
    assert rounding(9.99e-4) == pytest.approx(0.5e-10)
    assert rounding(6.498425e-8) == pytest.approx(0.5e-14)


@pytest.mark.parametrize("delay", [0.0, -1.0, -2e-8])
def test_event_delay_that_is_not_positive_fails(delay):
    values = RESET_STATE | point("100p", 1.2e-3, event_delay_100pa=delay)
    figures, failures = spike_figures(values)
    assert "the event delay is positive at 100pA" in failures
    assert figures["event_ok"] == 0 and figures["event_step_ns"] == pytest.approx(0.2e9)


@pytest.mark.parametrize("step, passes", [(5.0e-9, True), (5.01e-9, False), (-1.0, False), (0.0, False)])
def test_event_delay_must_span_four_steps(step, passes):
    values = RESET_STATE | point("100p", 1.2e-3, event_step_100pa=step)
    _, failures = spike_figures(values)
    assert (failures == []) == passes
    if not passes:
        assert failures == ["the widest step across the event is positive and at most 1/4 of the event delay at 100pA"]


def test_threshold_never_crossed_prints_the_window():
    values = RESET_STATE | point("100p", 1.2e-3, window=2.0012e-3, t_threshold_100pa=-1)
    figures, failures = spike_figures(values)
    assert figures["t_spike_us"] == pytest.approx(2001.2)
    assert figures["event_delay_ns"] == pytest.approx(2.0012e6) and figures["event_ok"] == 0
    assert failures == ["N crossed the fine threshold after RST fell and before ROWREQB fell at 100pA"]


def test_threshold_crossed_after_rowreqb_fell_fails():
    values = RESET_STATE | point("100p", 1.2e-3, window=2.0012e-3, t_threshold_100pa=RESET_END + 1.2e-3 + 1e-9)
    _, failures = spike_figures(values)
    assert failures == ["N crossed the fine threshold after RST fell and before ROWREQB fell at 100pA"]


def test_threshold_sweep_that_found_nothing_fails():
    _, failures = spike_figures(RESET_STATE | point("100p", 1.2e-3) | {"v_threshold": -1})
    assert failures == ["N crossed the fine threshold after RST fell and before ROWREQB fell at 100pA"]


def test_spike_after_the_aer_opened_prints_the_window():
    values = RESET_STATE | point("100p", 1.2e-3, window=2.0012e-3, t_opening_100pa=1.0e-3)
    figures, failures = spike_figures(values)
    assert figures["t_spike_us"] == pytest.approx(2001.2)
    assert failures == ["ROWREQB fell after RST and before the AER opened at 100pA"]


def test_spike_without_an_acknowledge_prints_the_window():
    values = RESET_STATE | point("100p", 1.2e-3, window=2.0012e-3, t_acknowledge_100pa=-1, t_release_100pa=-1)
    figures, failures = spike_figures(values)
    assert figures["t_spike_us"] == pytest.approx(2001.2)
    assert failures == ["ROWACK rose and fell after ROWREQB fell at 100pA"]


def test_spike_that_never_fired_prints_the_window():
    values = RESET_STATE | point("100p", 1.2e-3, window=2.0012e-3, t_crossing_100pa=-1, t_spike_100pa=-1,
                   t_opening_100pa=-1, t_acknowledge_100pa=-1, t_release_100pa=-1)
    figures, failures = spike_figures(values)
    assert figures["t_spike_us"] == pytest.approx(2001.2)
    assert "N crossed the threshold at 100pA" in failures


def test_spike_log_without_its_readings_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text((CASES / "spike_tt_run.txt").read_text().replace("t_spike_100pa", "t_spike_other"))
    assert main(["spike", str(log)]) == 2


def test_spike_log_with_a_garbled_reading_fails(tmp_path):
    log = tmp_path / "run.log"
    text = (CASES / "spike_tt_run.txt").read_text()
    log.write_text(text.replace("t_spike_100pa = 1.2211220000e-03", "t_spike_100pa = 1.22112ZOe-03"))
    assert main(["spike", str(log)]) == 2


def test_missing_spike_log_fails(tmp_path):
    assert main(["spike", str(tmp_path / "run.log")]) == 2


# SWEEP BENCH

def test_sweep_log_of_the_tt_run():
    found = readings((CASES / "sweep_tt_run.txt").read_text(), SWEEP_READINGS)
    figures, failures = sweep_figures(found)
    assert failures == []
    assert figures["monotonic"] == 1
    assert figures["t_1pa_us"] == pytest.approx(92075.45, abs=0.01)
    assert figures["t_10na_us"] == pytest.approx(12.389, abs=1e-3)
    assert figures["sensitivity_p"] == pytest.approx(0.29095, abs=1e-5)
    assert figures["sensitivity_n"] == pytest.approx(0.74458, abs=1e-5)
    assert figures["dark_fired"] == 1
    assert figures["event_delay_1pa_ns"] == pytest.approx(33.00, abs=0.01)
    assert figures["event_delay_10na_ns"] == pytest.approx(40.85, abs=0.01)


def test_transfer_error_against_a_hand_figure():
    # 100 fF over 1 V is 100 fC. A dark spike at 1 s is 0.1 pA, so at 1 pA the model gives 100 fC over
    # 1.1 pA, 90.91 ms. A spike at 100 ms is 10 % late.
    errors = transfer_errors({"1p": 0.1}, 100e-15, (0.1e-12, 0.1e-12))
    assert errors["1p"] == pytest.approx(0.1)


def test_transfer_error_without_dark_current_is_a_factor_off():
    # At FF 85 C the pixel leaks about 65 pA (design review, R7). A 1 pA spike then comes after 100 fC
    # over 66 pA, and a model without the dark current reads it 98.5 % short.
    seconds = 100e-15 / 66e-12
    assert transfer_errors({"1p": seconds}, 100e-15, (0.0, 0.0))["1p"] == pytest.approx(1 / 66 - 1)
    assert transfer_errors({"1p": seconds}, 100e-15, (65e-12, 65e-12))["1p"] == pytest.approx(0.0, abs=1e-12)


def test_transfer_error_takes_the_worse_end_of_the_dark_bounds():
    # A point exactly on the model with no dark current, and 1 % slow with the upper bound
    errors = transfer_errors({"1p": 0.1}, 100e-15, (0.0, 0.01e-12))
    assert errors["1p"] == pytest.approx(0.01)
    errors = transfer_errors({"1p": 0.1}, 100e-15, (0.01e-12, 0.0))
    assert errors["1p"] == pytest.approx(0.01)


def test_transfer_error_is_the_largest_of_either_sign():
    ideal = sweep_readings()
    times = {current: ideal[f"t_spike_{current}a"] - RESET_END for current in SWEEP_CURRENTS}
    for late, early in (("1p", "10n"), ("10n", "1p")):
        shifted = dict(times, **{late: times[late] * 1.1, early: times[early] * 0.7})
        figures, failures = sweep_figures(sweep_readings(shifted))
        assert figures["transfer_error"] == pytest.approx(0.3, rel=1e-6)


def test_sweep_that_follows_the_model_has_no_transfer_error():
    figures, failures = sweep_figures(sweep_readings())
    assert failures == []
    assert figures["transfer_error"] == pytest.approx(0.0, abs=1e-9)
    assert figures["i_dark_pa"] == pytest.approx(0.2)


def test_dark_point_that_never_fired_bounds_the_dark_current():
    values = sweep_readings(**{"t_spike_0a": -1, "t_crossing_0a": -1, "t_acknowledge_0a": -1,
                               "t_release_0a": -1, "t_opening_0a": -1})
    figures, failures = sweep_figures(values)
    assert figures["dark_fired"] == 0
    assert figures["i_dark_pa"] == pytest.approx(100e-15 / 10 * 1e12)
    assert failures == []


def test_a_point_that_never_fires_fails_monotonic_and_the_transfer_check():
    values = sweep_readings(**{"t_spike_20pa": -1, "t_acknowledge_20pa": -1, "t_release_20pa": -1})
    figures, failures = sweep_figures(values)
    assert figures["monotonic"] == 0
    assert figures["t_20pa_us"] == pytest.approx(0.2e6)
    assert figures["transfer_error"] == 1.0
    assert figures["worst_step"] == 1.0


def test_sweep_event_whose_crossings_print_as_one_time_counts():
    values = sweep_readings({"1p": 0.1014627 - RESET_END})
    values |= {"t_threshold_1pa": values["t_spike_1pa"], "event_delay_1pa": 4.287e-8}
    figures, failures = sweep_figures(values)
    assert failures == [] and figures["event_delay_1pa_ns"] == pytest.approx(42.87)


def test_sweep_prints_the_event_delay_of_each_point():
    figures, failures = sweep_figures(sweep_readings(event_delay_2na=2.5e-8, t_threshold_2na=0))
    assert failures == ["event delay: N crossed the fine threshold after RST fell and before ROWREQB fell at 2nA"]
    assert figures["event_delay_1pa_ns"] == pytest.approx(20.0)
    assert figures["event_delay_2na_ns"] == pytest.approx(0.2e9)


@pytest.mark.parametrize("current", ["1p", "10n"])
@pytest.mark.parametrize("step, counted", [(5e-9, True), (5.01e-9, False)])
def test_sweep_event_delay_must_span_four_steps_and_leaves_the_time_standing(current, step, counted):
    figures, failures = sweep_figures(sweep_readings(**{f"event_step_{current}a": step}))
    assert figures["monotonic"] == 1
    assert figures[f"event_delay_{current}a_ns"] == pytest.approx(20.0 if counted else 0.2e9)
    assert (failures == []) == counted


def test_sweep_point_that_never_fired_prints_the_window_as_its_delay():
    values = sweep_readings(**{"t_spike_20pa": -1, "t_acknowledge_20pa": -1, "t_release_20pa": -1})
    figures, failures = sweep_figures(values)
    assert figures["event_delay_20pa_ns"] == pytest.approx(0.2e9)
    assert not any(what.startswith("event delay") for what in failures)


def test_equal_neighbours_are_not_monotonic():
    ideal = sweep_readings()
    times = {current: ideal[f"t_spike_{current}a"] - RESET_END for current in SWEEP_CURRENTS}
    figures, failures = sweep_figures(sweep_readings(dict(times, **{"5p": times["2p"]})))
    assert figures["monotonic"] == 0
    assert figures["worst_step"] == pytest.approx(1.0)
    assert "spike times fall strictly as the photocurrent rises" in failures


def test_a_point_just_below_its_neighbour_is_monotonic():
    ideal = sweep_readings()
    times = {current: ideal[f"t_spike_{current}a"] - RESET_END for current in SWEEP_CURRENTS}
    figures, _ = sweep_figures(sweep_readings(dict(times, **{"5p": times["2p"] * (1 - 1e-9)})))
    assert figures["monotonic"] == 1
    assert figures["worst_step"] == pytest.approx(1.0)


def test_worst_step_is_the_largest_ratio_in_either_place():
    assert max(steps([10.0, 9.0, 4.0, 1.0])) == pytest.approx(0.9)
    assert max(steps([10.0, 4.0, 3.6, 1.0])) == pytest.approx(0.9)


def test_tolerance_shift_and_its_failing_value():
    figures, _ = sweep_figures(sweep_readings())
    assert figures["tolerance_shift"] == pytest.approx(0.001)
    figures, failures = sweep_figures(sweep_readings(t_crossing_low_1pa=-1))
    assert figures["tolerance_shift"] == 1.0
    assert failures


def test_threshold_outside_the_supply_fails():
    figures, failures = sweep_figures(sweep_readings(v_trip=-1))
    assert figures["transfer_error"] == 1.0
    assert "the event inverter's threshold lies between 0 V and VDD" in failures


def test_sweep_log_with_a_missing_point_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text((CASES / "sweep_tt_run.txt").read_text().replace("window_2na", "window_other"))
    assert main(["sweep", str(log)]) == 2


def test_unknown_bench_fails():
    assert main(["nokit"]) == 2


def test_a_missing_reading_is_named():
    with pytest.raises(ReadingError, match="c_n_ff"):
        readings("v_trip = 0.66\n", SWEEP_READINGS)


def test_spike_with_pc_high_as_rst_falls_prints_the_window():
    found = readings((CASES / "spike_tt_run.txt").read_text(), SPIKE_READINGS)
    figures, failures = spike_figures(found | {"reset_pc_v": 0.2})
    assert figures["t_spike_us"] == pytest.approx(2001.2)
    assert failures == ["PC below 0.1 VDD when RST falls"]
