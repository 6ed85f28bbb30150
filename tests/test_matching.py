import math
from pathlib import Path

import pytest

from aralia.kit import KitError
from aralia.matching import (GLOBALS, MODELS, TOLERANCE, check_failures, chi_square_quantile, main, pelgrom_spread,
                             samples, sigma_vth, spread, spread_samples, statistics)
from aralia.state import ReadingError, readings
from sample_runs import PROJECT_CONFIG as CONFIG
from sample_runs import WINDOW_US, spike_run, sweep_run, write_run

SPIKE_TIMES = [1200.0, 1205.0, 1210.0, 1215.0, 1220.0]


def write_samples(spec: Path, values: list, first: int = 1, corner: str = "tt") -> None:
    for number, value in enumerate(values, first):
        spike_run(spec / "spike" / f"{corner}_sample_{number}", value)


def write_sweep(spec: Path, swing: float = 1.14, sensitivity_n: float = 0.8, sensitivity_p: float = 0.3,
                failed: tuple[str, ...] = ()) -> None:
    sweep_run(spec / "sweep" / "tt", swing, sensitivity_n, sensitivity_p, failed)


def write_config(root: Path, rows: str) -> Path:
    """A configuration in signoff/ under root whose limits file holds the rows."""
    (root / "signoff").mkdir(parents=True, exist_ok=True)
    (root / "signoff" / "pixel.limits.toml").write_text(rows)
    config = root / "signoff" / "pixel.toml"
    config.write_text('include = "signoff/pixel.limits.toml"\n')
    return config


def spread_row(name: str, count: int, corners: str = "") -> str:
    return (f'[[spec]]\nname = "{name}"\nfigure = "spike.t_spike_us"\nmax = 0.03\nsamples = {count}\n'
            f'statistic = "sigma/mean"\n{corners}\n')


@pytest.fixture
def five(tmp_path) -> Path:
    return write_config(tmp_path / "project", spread_row("spike_spread", 5))


def kit_sigmas() -> tuple[float, float]:
    return sigma_vth("nfet_01v8", 0.42, 1.0), sigma_vth("pfet_01v8", 1.0, 1.0)


# SAMPLES

def test_samples_are_read_in_order_of_their_number(tmp_path):
    write_samples(tmp_path, [float(value) for value in range(1, 12)])
    assert samples(tmp_path, "spike", "t_spike_us") == [float(value) for value in range(1, 12)]


def test_unfired_sample_fails_and_is_named(tmp_path):
    write_samples(tmp_path, [1221.0, 1226.0, WINDOW_US])
    with pytest.raises(ReadingError, match=r"tt_sample_3: the sample failed its own check: t_spike_us = 2001.2 is "
                                           r"the window, so the point at 100pA failed"):
        samples(tmp_path, "spike", "t_spike_us")


def test_sample_just_short_of_the_window_is_read(tmp_path):
    write_samples(tmp_path, [1221.0, WINDOW_US * (1 - 1e-8)])
    assert samples(tmp_path, "spike", "t_spike_us")[1] == pytest.approx(WINDOW_US)


def test_figure_of_the_deck_is_read_without_a_post_log(tmp_path):
    for number in range(1, 4):
        write_run(tmp_path / "butterfly" / f"tt_sample_{number}", "supply_v = 1.8\n", None)
    assert samples(tmp_path, "butterfly", "supply_v") == [1.8] * 3


@pytest.mark.parametrize("deck, post", [(1.0, 2.0), (2.0, 1.0)])
def test_post_log_comes_after_the_deck(tmp_path, deck, post):
    for number in (1, 2):
        write_run(tmp_path / "spike" / f"tt_sample_{number}", f"t_spike_us = {deck}\nwindow_100pa = 2e-3\n",
                  f"t_spike_us = {post}\n")
    assert samples(tmp_path, "spike", "t_spike_us") == [post, post]


# OWN CHECKS

@pytest.mark.parametrize("bench, flag", [("standby", "state_ok"), ("ncurve", "write_check")])
@pytest.mark.parametrize("value, passes", [(1, True), (0, False), (2, False)])
def test_sample_whose_flag_failed_is_not_read(tmp_path, bench, flag, value, passes):
    write_run(tmp_path / bench / "tt_sample_1", "supply_v = 1.8\n", f"{flag} = {value}\nfigure = 3\n")
    write_run(tmp_path / bench / "tt_sample_2", "supply_v = 1.8\n", f"{flag} = 1\nfigure = 4\n")
    if passes:
        assert samples(tmp_path, bench, "figure") == [3.0, 4.0]
    else:
        with pytest.raises(ReadingError, match=rf"tt_sample_1: the sample failed its own check: {flag} = {value}$"):
            samples(tmp_path, bench, "figure")


def test_sample_without_its_flag_fails(tmp_path):
    write_run(tmp_path / "standby" / "tt_sample_1", "supply_v = 1.8\n", "ratio = 6.5\n")
    with pytest.raises(ReadingError, match="tt_sample_1: not printed: state_ok"):
        check_failures(tmp_path / "standby" / "tt_sample_1", "standby")


def test_spike_sample_without_its_window_fails(tmp_path):
    write_run(tmp_path / "spike" / "tt_sample_1", "t_spike_100pa = 1.2e-3\n", "t_spike_us = 1200\n")
    with pytest.raises(ReadingError, match="not printed: window_100pa"):
        check_failures(tmp_path / "spike" / "tt_sample_1", "spike")


@pytest.mark.parametrize("failed", [("1p",), ("10n",), ("1p", "10n")])
def test_sweep_point_printed_as_its_window_fails(tmp_path, failed):
    write_sweep(tmp_path, failed=failed)
    found = check_failures(tmp_path / "sweep" / "tt", "sweep")
    assert [line.split(" at ")[1] for line in found] == [f"{current}A failed" for current in failed]


def test_sweep_with_every_point_answered_passes(tmp_path):
    write_sweep(tmp_path)
    assert check_failures(tmp_path / "sweep" / "tt", "sweep") == []


def test_sweep_point_printed_as_its_window_fails_the_command(tmp_path, capsys, five):
    write_samples(tmp_path, SPIKE_TIMES)
    write_sweep(tmp_path, swing=swing_for(1.0), failed=("5n",))
    assert main([str(tmp_path), "--config", str(five)]) == 2
    assert "sweep/tt: the sample failed its own check: t_5na_us" in capsys.readouterr().err


def test_missing_run_log_fails(tmp_path):
    write_samples(tmp_path, SPIKE_TIMES)
    (tmp_path / "spike" / "tt_sample_3" / "run.log").unlink()
    with pytest.raises(ReadingError, match="tt_sample_3/run.log: not found"):
        samples(tmp_path, "spike", "t_spike_us")


def test_missing_sample_folder_fails(tmp_path):
    write_samples(tmp_path, SPIKE_TIMES)
    for log in (tmp_path / "spike" / "tt_sample_2").iterdir():
        log.unlink()
    (tmp_path / "spike" / "tt_sample_2").rmdir()
    with pytest.raises(ReadingError, match="tt_sample_2 missing"):
        samples(tmp_path, "spike", "t_spike_us")


# signoff sim --seed 90417 named its samples tt_sample_904170001 onwards
def test_samples_of_another_seed_are_read_with_that_seed(tmp_path):
    write_samples(tmp_path, SPIKE_TIMES, first=904170001)
    assert samples(tmp_path, "spike", "t_spike_us", seed=90417) == SPIKE_TIMES


def test_samples_of_another_seed_fail_without_it(tmp_path):
    write_samples(tmp_path, SPIKE_TIMES, first=904170001)
    with pytest.raises(ReadingError, match="tt_sample_1 missing among 5 samples, which start at tt_sample_904170001"):
        samples(tmp_path, "spike", "t_spike_us")


@pytest.mark.parametrize("first, seed, missing", [(1, 90417, 904170001), (904170001, 90418, 904180001),
                                                  (904170001, 9041, 90410001)])
def test_samples_of_the_default_or_another_seed_fail_under_a_seed(tmp_path, first, seed, missing):
    write_samples(tmp_path, SPIKE_TIMES, first=first)
    with pytest.raises(ReadingError, match=f"tt_sample_{missing} missing among 5 samples, which start at tt_sample_{first}"):
        samples(tmp_path, "spike", "t_spike_us", seed=seed)


def test_gap_in_a_seeded_draw_fails(tmp_path):
    write_samples(tmp_path, SPIKE_TIMES, first=904170001)
    folder = tmp_path / "spike" / "tt_sample_904170005"
    for log in folder.iterdir():
        log.unlink()
    folder.rmdir()
    write_samples(tmp_path, [1230.0], first=904170006)
    with pytest.raises(ReadingError, match="tt_sample_904170005 missing among 5 samples$"):
        samples(tmp_path, "spike", "t_spike_us", seed=90417)


def test_garbled_number_fails(tmp_path):
    write_samples(tmp_path, [1210.0, "1.2l5e+03", 1220.0])
    with pytest.raises(ReadingError, match="tt_sample_2: t_spike_us: '1.2l5e\\+03' is not a number"):
        samples(tmp_path, "spike", "t_spike_us")


def test_figure_not_printed_fails(tmp_path):
    for number, value in enumerate(SPIKE_TIMES, 1):
        write_run(tmp_path / "spike" / f"tt_sample_{number}", "window_100pa = 2e-3\n", f"t_spike_100pa_us = {value}\n")
    with pytest.raises(ReadingError, match="not printed: t_spike_us"):
        samples(tmp_path, "spike", "t_spike_us")


@pytest.mark.parametrize("values", [[], [1210.0]])
def test_fewer_than_two_samples_fail(tmp_path, values):
    (tmp_path / "spike").mkdir()
    write_samples(tmp_path, values)
    with pytest.raises(ReadingError, match=f"{len(values)} mismatch samples, at least two needed"):
        samples(tmp_path, "spike", "t_spike_us")


def test_missing_bench_folder_fails(tmp_path):
    with pytest.raises(ReadingError, match="spike: no such folder"):
        samples(tmp_path, "spike", "t_spike_us")


# STATISTICS

@pytest.mark.parametrize("p, freedom, table", [
    (0.025, 1, 0.000982), (0.975, 1, 5.024), (0.025, 2, 0.0506), (0.975, 2, 7.378),
    (0.025, 39, 23.654), (0.975, 39, 58.120), (0.025, 100, 74.222), (0.975, 100, 129.561),
])
def test_chi_square_quantiles_match_the_table(p, freedom, table):
    assert chi_square_quantile(p, freedom) == pytest.approx(table, rel=2e-3)


@pytest.mark.xfail(strict=True, reason="Wilson-Hilferty puts the upper bound 4 % high at four degrees of freedom")
def test_spread_of_known_values():
    s = spread(SPIKE_TIMES)
    assert s.count == 5 and s.mean == pytest.approx(1210)
    assert s.sigma == pytest.approx(math.sqrt(62.5))
    assert s.spread == pytest.approx(math.sqrt(62.5) / 1210)
    # 95 % chi-square interval of sigma at four degrees of freedom: 0.4844 and 11.143
    assert s.low == pytest.approx(s.spread * math.sqrt(4 / 11.143), rel=0.02)
    assert s.high == pytest.approx(s.spread * math.sqrt(4 / 0.4844), rel=0.02)


def test_interval_of_forty_samples():
    values = [1200.0 + index for index in range(40)]
    s = spread(values)
    assert s.sigma == pytest.approx(math.sqrt(40 * 41 / 12))
    # 95 % chi-square interval of sigma at 39 degrees of freedom: 23.654 and 58.120
    assert s.low == pytest.approx(s.spread * math.sqrt(39 / 58.120), rel=0.02)
    assert s.high == pytest.approx(s.spread * math.sqrt(39 / 23.654), rel=0.02)


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 1.0, 2.0]])
def test_spread_keeps_the_least_and_greatest_in_either_order(values):
    s = spread(values)
    assert (s.smallest, s.largest) == (1.0, 3.0)


@pytest.mark.parametrize("values", [[-1.0, 0.5], [0.0, 0.0], [-1.0, 1.0]])
def test_spread_of_a_non_positive_mean_fails(values):
    with pytest.raises(ReadingError, match="not positive"):
        spread(values)
    found = statistics(values)
    assert not found.defined
    with pytest.raises(ReadingError, match="not positive"):
        found.low


def test_spread_of_a_mean_just_over_zero():
    s = spread([-1.0, 1.001])
    assert s.defined and s.spread == pytest.approx(math.sqrt(2.001**2 / 2) / 0.0005)


def test_spike_times_of_zero_mean_fail_the_command(tmp_path, capsys, five):
    write_samples(tmp_path, [0.0] * 5)
    write_sweep(tmp_path)
    assert main([str(tmp_path), "--config", str(five)]) == 2
    printed = capsys.readouterr()
    assert printed.out == "" and "mean 0 is not positive" in printed.err


# KIT MATCHING CONSTANTS

MODEL = """\
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}
+ delvto = {DELVTO}
.model nshort_model.1 nmos
+ level = 54 lmin = 8E-6
.ends
"""
GLOBALS_TEXT = "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT\n+ sw_vth0_sky130_fd_pr__nfet_01v8 = 0.0\n"


def small_kit(root: Path, delvto: str = "swx_vth*(0.035*7/w+0.965)", model: str = MODEL,
              globals_text: str = GLOBALS_TEXT) -> Path:
    models = root / "sky130A" / MODELS
    models.parent.mkdir(parents=True)
    models.write_text(model.replace("DELVTO", delvto))
    (root / "sky130A" / GLOBALS).write_text(globals_text)
    return root


def test_small_kit_gives_the_scaled_pelgrom_sigma(tmp_path):
    small_kit(tmp_path)
    expected = 0.003356 / math.sqrt(0.42) * (0.035 * 7 / 0.42 + 0.965)
    assert sigma_vth("nfet_01v8", 0.42, 1.0, pdk_root=tmp_path) == pytest.approx(expected)


def test_mismatch_outside_the_scaled_term_is_not_scaled(tmp_path):
    small_kit(tmp_path, delvto="0.01*(0.035*7/w+0.965)+sw_mm_vth0_sky130_fd_pr__nfet_01v8*AGAUSS(0,1.0,1)/sqrt(l*w)")
    assert sigma_vth("nfet_01v8", 0.42, 1.0, pdk_root=tmp_path) == pytest.approx(0.003356 / math.sqrt(0.42))


def test_device_without_a_subcircuit_fails(tmp_path):
    small_kit(tmp_path)
    with pytest.raises(KitError, match="no subcircuit sky130_fd_pr__pfet_01v8"):
        sigma_vth("pfet_01v8", 1.0, 1.0, pdk_root=tmp_path)


def test_device_without_delvto_fails(tmp_path):
    small_kit(tmp_path, model=MODEL.replace("+ delvto = {DELVTO}", "+ mulu0 = {1.0}"))
    with pytest.raises(KitError, match="has no delvto"):
        sigma_vth("nfet_01v8", 0.42, 1.0, pdk_root=tmp_path)


def test_device_without_a_mismatch_term_fails(tmp_path):
    small_kit(tmp_path, model=MODEL.replace("*AGAUSS(0,1.0,1)", ""))
    with pytest.raises(KitError, match="has no mismatch term"):
        sigma_vth("nfet_01v8", 0.42, 1.0, pdk_root=tmp_path)


@pytest.mark.parametrize("delvto", ["swx_vth*(0.035*7/w+", "swx_vth*exp(w)", "swx_vth*[w]"])
def test_garbled_expression_fails(tmp_path, delvto):
    small_kit(tmp_path, delvto=delvto)
    with pytest.raises(KitError, match="cannot evaluate"):
        sigma_vth("nfet_01v8", 0.42, 1.0, pdk_root=tmp_path)


def test_constant_missing_from_the_global_file_fails(tmp_path):
    # The mismatch constant counts as zero when the global file lacks it, which leaves no sigma.
    small_kit(tmp_path, globals_text="+ sw_vth0_sky130_fd_pr__nfet_01v8 = 0.0\n")
    with pytest.raises(KitError, match="sigma of 0"):
        sigma_vth("nfet_01v8", 0.42, 1.0, pdk_root=tmp_path)


def test_missing_model_file_fails(tmp_path):
    (tmp_path / "sky130A").mkdir()
    with pytest.raises(KitError, match="models_fet.spice not found"):
        sigma_vth("pfet_01v8", 1.0, 1.0, pdk_root=tmp_path)


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        sigma_vth("pfet_01v8", 1.0, 1.0, kit="nokit")


# PELGROM ESTIMATE

def test_kit_constants_of_the_event_inverter():
    # nfet_01v8 scales its threshold term by (0.008*8/l+0.992)(0.035*7/w+0.965)(0.001*56/(w*l)+0.999),
    # 1.056 * 1.548 * 1.132 = 1.851 for M7. pfet_01v8 adds its mismatch term unscaled.
    sigma_n, sigma_p = kit_sigmas()
    assert sigma_n == pytest.approx(3.356e-3 / math.sqrt(0.42) * 1.056 * 1.5483 * 1.1323, rel=1e-3)
    assert sigma_n == pytest.approx(9.59e-3, abs=0.01e-3)
    assert sigma_p == pytest.approx(5.856e-3)


def test_estimate_by_hand():
    # sigma_trip = sqrt((0.8 * 9.59)^2 + (0.3 * 5.856)^2) = 7.87 mV, over a swing of 1.14 V
    sweep = {"v_trip_v": 0.66, "swing_v": 1.14, "sensitivity_n": 0.8, "sensitivity_p": 0.3}
    assert pelgrom_spread(sweep, *kit_sigmas()) == pytest.approx(0.0069, rel=0.01)


def test_zero_sensitivities_fail():
    sweep = {"v_trip_v": 0.66, "swing_v": 1.14, "sensitivity_n": 0.0, "sensitivity_p": 0.0}
    with pytest.raises(ReadingError, match="both zero"):
        pelgrom_spread(sweep, *kit_sigmas())


# AGREEMENT

def swing_for(ratio: float, values: list[float] = SPIKE_TIMES) -> float:
    sigma_n, sigma_p = kit_sigmas()
    return ratio * math.hypot(0.8 * sigma_n, 0.3 * sigma_p) / spread(values).spread


@pytest.mark.parametrize("ratio, code", [
    (TOLERANCE * 1.01, 1), (TOLERANCE * 0.99, 0), (1 / (TOLERANCE * 1.01), 1), (1 / (TOLERANCE * 0.99), 0)])
def test_tolerance_on_each_side(tmp_path, capsys, five, ratio, code):
    write_samples(tmp_path, SPIKE_TIMES)
    write_sweep(tmp_path, swing=swing_for(ratio))
    assert main([str(tmp_path), "--config", str(five)]) == code
    printed = capsys.readouterr()
    figures = readings(printed.out, ["samples", "spread", "spread_low", "spread_high", "pelgrom_spread", "ratio"])
    assert figures["samples"] == 5
    assert figures["ratio"] == pytest.approx(ratio, rel=1e-4)
    assert figures["spread_low"] < figures["spread"] < figures["spread_high"]
    assert ("outside a factor of 1.5" in printed.err) == (code == 1)


def test_factor_two_is_caught(tmp_path, five):
    write_samples(tmp_path, SPIKE_TIMES)
    write_sweep(tmp_path, swing=swing_for(2.0))
    assert main([str(tmp_path), "--config", str(five)]) == 1


def test_sweep_from_another_folder(tmp_path, capsys, five):
    write_samples(tmp_path / "spike", SPIKE_TIMES)
    write_sweep(tmp_path / "sweep", swing=swing_for(1.0))
    assert main([str(tmp_path / "spike"), "--sweep", str(tmp_path / "sweep"), "--config", str(five)]) == 0
    assert readings(capsys.readouterr().out, ["ratio"])["ratio"] == pytest.approx(1.0)


def test_missing_sweep_log_fails(tmp_path, capsys, five):
    write_samples(tmp_path, SPIKE_TIMES)
    assert main([str(tmp_path), "--config", str(five)]) == 2
    assert "sweep/tt/run.log: not found" in capsys.readouterr().err


def test_sweep_log_without_a_sensitivity_fails(tmp_path, capsys, five):
    write_samples(tmp_path, SPIKE_TIMES)
    write_sweep(tmp_path)
    log = tmp_path / "sweep" / "tt" / "post.log"
    log.write_text(log.read_text().replace("sensitivity_p", "sensitivity_q"))
    assert main([str(tmp_path), "--config", str(five)]) == 2
    assert "not printed: sensitivity_p" in capsys.readouterr().err


def test_unknown_kit_fails_the_command(tmp_path, capsys, five):
    write_samples(tmp_path, SPIKE_TIMES)
    write_sweep(tmp_path)
    assert main([str(tmp_path), "--kit", "nokit", "--config", str(five)]) == 2
    printed = capsys.readouterr()
    assert printed.out == "" and "unknown kit 'nokit'" in printed.err


# SAMPLE COUNT OF THE CONFIGURATION

@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_project_configuration_asks_forty_samples_at_each_corner(corner):
    assert spread_samples(CONFIG, "spike.t_spike_us", corner) == 40


@pytest.mark.parametrize("count, code", [(39, 2), (40, 0), (41, 2)])
def test_command_takes_the_count_of_the_project_configuration(tmp_path, capsys, count, code):
    values = [1200.0 + 5 * (index % 5) for index in range(count)]
    write_samples(tmp_path, values)
    write_sweep(tmp_path, swing=swing_for(1.0, values))
    assert main([str(tmp_path), "--config", str(CONFIG)]) == code
    printed = capsys.readouterr()
    assert (f"{count} mismatch samples at tt, 40 expected" in printed.err) == (code == 2)


def test_two_samples_of_a_wide_interval_fail_the_command(tmp_path, capsys):
    write_samples(tmp_path, [1219.0, 1231.0])
    write_sweep(tmp_path, swing=swing_for(1.0, [1219.0, 1231.0]))
    assert main([str(tmp_path), "--config", str(CONFIG)]) == 2
    assert "2 mismatch samples at tt, 40 expected" in capsys.readouterr().err


def test_row_of_other_corners_sets_their_count(tmp_path):
    config = write_config(tmp_path, spread_row("spike_spread", 40) + spread_row("extremes", 20, 'corners = ["ff_hot"]'))
    assert spread_samples(config, "spike.t_spike_us", "tt") == 40
    assert spread_samples(config, "spike.t_spike_us", "ff_hot") == 20


@pytest.mark.parametrize("rows", [spread_row("a", 40) + spread_row("b", 30),
                                  spread_row("b", 30) + spread_row("a", 40)])
def test_two_counts_at_one_corner_fail_either_way_round(tmp_path, rows):
    with pytest.raises(ReadingError, match="2 sample counts for the sigma/mean of spike.t_spike_us at tt"):
        spread_samples(write_config(tmp_path, rows), "spike.t_spike_us", "tt")


def test_configuration_without_the_row_fails(tmp_path):
    config = write_config(tmp_path, spread_row("extremes", 40, 'corners = ["ss_cold"]'))
    with pytest.raises(ReadingError, match="0 sample counts for the sigma/mean of spike.t_spike_us at tt"):
        spread_samples(config, "spike.t_spike_us", "tt")


def test_missing_configuration_fails(tmp_path, capsys):
    write_samples(tmp_path, SPIKE_TIMES)
    write_sweep(tmp_path)
    assert main([str(tmp_path), "--config", str(tmp_path / "absent.toml")]) == 2
    assert "absent.toml: not found" in capsys.readouterr().err


def test_garbled_configuration_fails(tmp_path):
    config = write_config(tmp_path, spread_row("spike_spread", 40).replace("samples = 40", "samples = 4 0"))
    with pytest.raises(ReadingError, match="pixel.limits.toml: "):
        spread_samples(config, "spike.t_spike_us", "tt")


def test_missing_include_fails(tmp_path):
    config = write_config(tmp_path, spread_row("spike_spread", 40))
    (tmp_path / "signoff" / "pixel.limits.toml").unlink()
    with pytest.raises(ReadingError, match="pixel.limits.toml: not found"):
        spread_samples(config, "spike.t_spike_us", "tt")
