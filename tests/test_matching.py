import math
from pathlib import Path

import pytest

from aralia.kit import KitError
from aralia.matching import (GLOBALS, MODELS, TOLERANCE, chi_square_quantile, main, pelgrom_spread, samples,
                             sigma_vth, spread, statistics)
from aralia.state import ReadingError, readings

SPIKE_TIMES = [1200.0, 1205.0, 1210.0, 1215.0, 1220.0]


# Each run folder holds the deck's raw readings in run.log and the figures of the post script in
# post.log, as signoff sim leaves them.

def write_samples(spec: Path, values: list, bench: str = "spike", name: str = "t_spike_us", first: int = 1) -> None:
    for number, value in enumerate(values, first):
        folder = spec / bench / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("t_spike_100pa       =  1.221000e-03\n")
        (folder / "post.log").write_text(f"{name} = {value}\n")


def write_sweep(spec: Path, swing: float = 1.14, sensitivity_n: float = 0.8, sensitivity_p: float = 0.3) -> None:
    folder = spec / "sweep" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("v_trip              =  6.600000e-01\n")
    (folder / "post.log").write_text(f"v_trip_v = {1.8 - swing}\nswing_v = {swing}\n"
                                     f"sensitivity_n = {sensitivity_n}\nsensitivity_p = {sensitivity_p}\n")


def kit_sigmas() -> tuple[float, float]:
    return sigma_vth("nfet_01v8", 0.42, 1.0), sigma_vth("pfet_01v8", 1.0, 1.0)


# SAMPLES

def test_samples_are_read_in_order_of_their_number(tmp_path):
    write_samples(tmp_path, [float(value) for value in range(1, 12)])
    assert samples(tmp_path, "spike", "t_spike_us") == [float(value) for value in range(1, 12)]


def test_unfired_sample_stays_in_the_statistics(tmp_path):
    write_samples(tmp_path, [1221.0, 1226.0, 2001.2])
    values = samples(tmp_path, "spike", "t_spike_us")
    assert 2001.2 in values and spread(values).mean == pytest.approx((1221 + 1226 + 2001.2) / 3)


def test_figure_of_the_deck_is_read_without_a_post_log(tmp_path):
    write_samples(tmp_path, SPIKE_TIMES)
    for post in (tmp_path / "spike").rglob("post.log"):
        post.unlink()
    assert samples(tmp_path, "spike", "t_spike_100pa") == [1.221e-3] * 5


@pytest.mark.parametrize("deck, post", [(1.0, 2.0), (2.0, 1.0)])
def test_post_log_comes_after_the_deck(tmp_path, deck, post):
    for number in (1, 2):
        folder = tmp_path / "spike" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"t_spike_us = {deck}\n")
        (folder / "post.log").write_text(f"t_spike_us = {post}\n")
    assert samples(tmp_path, "spike", "t_spike_us") == [post, post]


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
    write_samples(tmp_path, SPIKE_TIMES, name="t_spike_100pa_us")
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


def test_spike_times_of_zero_mean_fail_the_command(tmp_path, capsys):
    write_samples(tmp_path, [0.0] * 5)
    write_sweep(tmp_path)
    assert main([str(tmp_path)]) == 2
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

def swing_for(ratio: float) -> float:
    sigma_n, sigma_p = kit_sigmas()
    return ratio * math.hypot(0.8 * sigma_n, 0.3 * sigma_p) / spread(SPIKE_TIMES).spread


@pytest.mark.parametrize("ratio, code", [
    (TOLERANCE * 1.01, 1), (TOLERANCE * 0.99, 0), (1 / (TOLERANCE * 1.01), 1), (1 / (TOLERANCE * 0.99), 0)])
def test_tolerance_on_each_side(tmp_path, capsys, ratio, code):
    write_samples(tmp_path, SPIKE_TIMES)
    write_sweep(tmp_path, swing=swing_for(ratio))
    assert main([str(tmp_path)]) == code
    printed = capsys.readouterr()
    figures = readings(printed.out, ["samples", "spread", "spread_low", "spread_high", "pelgrom_spread", "ratio"])
    assert figures["samples"] == 5
    assert figures["ratio"] == pytest.approx(ratio, rel=1e-4)
    assert figures["spread_low"] < figures["spread"] < figures["spread_high"]
    assert ("outside a factor of 1.5" in printed.err) == (code == 1)


def test_factor_two_is_caught(tmp_path):
    write_samples(tmp_path, SPIKE_TIMES)
    write_sweep(tmp_path, swing=swing_for(2.0))
    assert main([str(tmp_path)]) == 1


def test_sweep_from_another_folder(tmp_path, capsys):
    write_samples(tmp_path / "spike", SPIKE_TIMES)
    write_sweep(tmp_path / "sweep", swing=swing_for(1.0))
    assert main([str(tmp_path / "spike"), "--sweep", str(tmp_path / "sweep")]) == 0
    assert readings(capsys.readouterr().out, ["ratio"])["ratio"] == pytest.approx(1.0)


def test_missing_sweep_log_fails(tmp_path, capsys):
    write_samples(tmp_path, SPIKE_TIMES)
    assert main([str(tmp_path)]) == 2
    assert "sweep/tt/run.log: not found" in capsys.readouterr().err


def test_sweep_log_without_a_sensitivity_fails(tmp_path, capsys):
    write_samples(tmp_path, SPIKE_TIMES)
    write_sweep(tmp_path)
    log = tmp_path / "sweep" / "tt" / "post.log"
    log.write_text(log.read_text().replace("sensitivity_p", "sensitivity_q"))
    assert main([str(tmp_path)]) == 2
    assert "not printed: sensitivity_p" in capsys.readouterr().err


def test_unknown_kit_fails_the_command(tmp_path, capsys):
    write_samples(tmp_path, SPIKE_TIMES)
    write_sweep(tmp_path)
    assert main([str(tmp_path), "--kit", "nokit"]) == 2
    printed = capsys.readouterr()
    assert printed.out == "" and "unknown kit 'nokit'" in printed.err
