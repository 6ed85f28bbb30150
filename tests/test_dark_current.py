import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "studies/dark_current"))

import dark_current as study
from dark_current import (SHIFT, Contribution, StudyError, Sweep, average_current, deck, linear_spread,
                          measured_spread, model_error, read_capacitance, read_sweep, report, sampled_spread,
                          spike_time, spread_error, sum_error, threshold)
from sample_runs import PROJECT_CONFIG as CONFIG
from sample_runs import spike_run
from spice_run import run_ngspice

from aralia.state import ReadingError

FLAT = [(0.7, 100e-15), (1.8, 100e-15)]
HEADER = "v-sweep v(xdut.x) v(xdut.pc) v(xdut.vp) total d1_cathode m3_drain"


def sweep(levels: list[float], trip: float, paths: dict[str, float]) -> Sweep:
    """N falling through levels, X rising through VDD/2 at trip, each path carrying a constant current."""
    x = [0.0 if level > trip else 1.8 for level in levels]
    k = next(i for i, level in enumerate(levels) if level <= trip)
    x[k - 1] = 0.9 - 0.9 * (levels[k - 1] - trip) / (levels[k - 1] - levels[k])
    x[k] = x[k - 1] + 0.9 * (levels[k - 1] - levels[k]) / (levels[k - 1] - levels[k])
    currents = {"total": [sum(paths.values())] * len(levels)} | {name: [value] * len(levels) for name, value in paths.items()}
    return Sweep(levels, x, [0.0] * len(levels), [1.8] * len(levels), currents)


LEVELS = [round(1.8 - 0.01 * k, 3) for k in range(121)]


# MODEL OF THE SPIKE TIME

def test_spike_time_against_a_hand_figure():
    # 100 fF over 1 V at 100 pA of light and 50 pA of dark current
    found = spike_time(sweep(LEVELS, 0.8, {"d1_cathode": 50e-12}), FLAT)
    assert found == pytest.approx(100e-15 * 1.0 / 150e-12, rel=1e-3)


def test_dark_current_left_out_is_half_again_off():
    found = spike_time(sweep(LEVELS, 0.8, {"d1_cathode": 0.0}), FLAT)
    assert found / (100e-15 / 150e-12) == pytest.approx(1.5, rel=1e-3)


def test_threshold_lies_between_sweep_points():
    assert threshold(sweep(LEVELS, 0.8049, {"d1_cathode": 0.0})) == pytest.approx(0.8049, abs=1e-9)


def test_x_that_never_rises_fails():
    flat = sweep(LEVELS, 0.8, {"d1_cathode": 0.0})
    flat.x[:] = [0.0] * len(flat.x)
    with pytest.raises(StudyError, match="never rises"):
        threshold(flat)


def test_average_current_of_a_constant_path_is_that_path():
    found = sweep(LEVELS, 0.8, {"d1_cathode": 40e-12, "m3_drain": 10e-12})
    assert average_current(found, "m3_drain", FLAT) == pytest.approx(10e-12, rel=1e-6)
    assert average_current(found, "total", FLAT) == pytest.approx(50e-12, rel=1e-6)


def test_pixel_that_left_the_integrating_state_fails():
    found = sweep(LEVELS, 0.8, {"d1_cathode": 50e-12})
    found.pc[50] = 0.2
    with pytest.raises(StudyError, match="at N = 1.3 V the pixel is not integrating"):
        spike_time(found, FLAT)
    found.pc[50], found.vp[60] = 0.0, 1.6
    with pytest.raises(StudyError, match="at N = 1.2 V the pixel is not integrating"):
        spike_time(found, FLAT)


def test_state_just_inside_its_limits_passes():
    found = sweep(LEVELS, 0.8, {"d1_cathode": 50e-12})
    found.pc[50], found.vp[60] = 0.1799, 1.6201
    assert spike_time(found, FLAT) > 0
    found.pc[50] = 0.1801
    with pytest.raises(StudyError, match="not integrating"):
        spike_time(found, FLAT)


def test_state_below_the_threshold_is_not_judged():
    found = sweep(LEVELS, 0.8, {"d1_cathode": 50e-12})
    found.pc[-1] = 1.8
    assert spike_time(found, FLAT) > 0


def test_current_that_charges_n_fails():
    with pytest.raises(StudyError, match="discharges N"):
        spike_time(sweep(LEVELS, 0.8, {"m2_drain": -150e-12}), FLAT)


def test_capacitance_is_held_below_its_lowest_point():
    points = [(0.7, 100e-15), (1.8, 80e-15)]
    found = spike_time(sweep(LEVELS, 0.6, {"d1_cathode": 0.0}), points)
    above = sum(study.capacitance_at(points, 1.8 - 0.001 * k) for k in range(1100)) * 0.001
    assert found == pytest.approx((above + 100e-15 * 0.1) / 100e-12, rel=2e-3)


# PREDICTED SPREAD

def contribution(slope_us_per_mv: float, sigma_mv: float) -> Contribution:
    change = slope_us_per_mv * 1e-6 / 1e-3 * SHIFT
    return Contribution("m7", sigma_mv * 1e-3, 1e-3 + change, 1e-3 - change, 0.8, 0.8)


def test_linear_spread_adds_in_quadrature():
    parts = [contribution(0.3, 10), contribution(0.4, 10)]
    assert linear_spread(1e-3, parts) == pytest.approx(5e-6 / 1e-3)


def test_linear_spread_of_no_time_fails():
    with pytest.raises(StudyError, match="not positive"):
        linear_spread(0.0, [contribution(0.3, 10)])


def shifted_threshold(trip_slope: float) -> dict[str, tuple[Sweep, Sweep]]:
    paths = {"d1_cathode": 50e-12}
    return {"m7": (sweep(LEVELS, 0.8 + trip_slope * SHIFT, paths), sweep(LEVELS, 0.8 - trip_slope * SHIFT, paths))}


def test_drawn_threshold_spread_against_a_hand_figure():
    # A threshold sigma of 10 mV over a swing of 1 V at constant current and capacitance is 1 %
    nominal = sweep(LEVELS, 0.8, {"d1_cathode": 50e-12})
    found = sampled_spread(nominal, shifted_threshold(1.0), {"m7": 0.01}, {"m7": 100e-15 / 150e-12}, FLAT)
    assert found == pytest.approx(0.01, rel=0.05)


def test_gate_noise_is_no_leakage_to_draw():
    # A gate current of 1e-19 A that flips sign with the shift would scale wildly if it were drawn
    nominal = sweep(LEVELS, 0.8, {"d1_cathode": 50e-12, "m7_gate": 1e-19})
    up = sweep(LEVELS, 0.8, {"d1_cathode": 50e-12, "m7_gate": -1e-19})
    down = sweep(LEVELS, 0.8, {"d1_cathode": 50e-12, "m7_gate": 3e-19})
    found = sampled_spread(nominal, {"m7": (up, down)}, {"m7": 0.01}, {"m7": 100e-15 / 150e-12}, FLAT)
    assert found == pytest.approx(0.01, rel=0.05)


def test_drawn_leakage_follows_its_exponential():
    # The leak doubles per 20 mV of threshold, so with a sigma of 1 mV the drawn spread is the linear one
    rate = math.log(2) / 0.02
    nominal = sweep(LEVELS, 0.8, {"d1_cathode": 50e-12, "m3_drain": 50e-12})
    up = sweep(LEVELS, 0.8, {"d1_cathode": 50e-12, "m3_drain": 50e-12 * math.exp(-rate * SHIFT)})
    down = sweep(LEVELS, 0.8, {"d1_cathode": 50e-12, "m3_drain": 50e-12 * math.exp(rate * SHIFT)})
    for s in (up, down):
        s.currents["total"] = [a + b for a, b in zip(s.currents["d1_cathode"], s.currents["m3_drain"])]
    found = sampled_spread(nominal, {"m3": (up, down)}, {"m3": 0.001}, {"m3": 0.0}, FLAT)
    assert found == pytest.approx(rate * 0.001 * 50e-12 / 200e-12, rel=0.05)


# JUDGEMENTS

def test_drawn_leakage_against_a_quadrature():
    # The leak doubles per 10 mV and its sigma is 20 mV, so a draw two sigma low leaks sixteen times
    # the nominal. The spread of C dV / (I + I_leak exp(-k dVth)) by Gauss-Hermite quadrature.
    rate = math.log(2) / 0.01
    paths = {"d1_cathode": 60e-12, "m3_drain": 10e-12}
    nominal = sweep(LEVELS, 0.8, paths)
    up = sweep(LEVELS, 0.8, paths | {"m3_drain": 10e-12 * math.exp(-rate * SHIFT)})
    down = sweep(LEVELS, 0.8, paths | {"m3_drain": 10e-12 * math.exp(rate * SHIFT)})
    for s in (up, down):
        s.currents["total"] = [a + b for a, b in zip(s.currents["d1_cathode"], s.currents["m3_drain"])]
    points, weights = numpy.polynomial.hermite_e.hermegauss(80)
    times = 100e-15 / (160e-12 + 10e-12 * numpy.exp(-rate * 0.02 * points))
    mean = (weights * times).sum() / weights.sum()
    sigma = math.sqrt((weights * (times - mean) ** 2).sum() / weights.sum())
    found = sampled_spread(nominal, {"m3": (up, down)}, {"m3": 0.02}, {"m3": 0.0}, FLAT)
    assert found == pytest.approx(sigma / mean, rel=0.05)
    assert found > 1.3 * rate * 0.02 * 10e-12 / 170e-12


def test_model_just_inside_and_just_past_its_tolerance():
    assert model_error(1.0999, 1.0) is None
    assert model_error(0.9001, 1.0) is None
    assert "+10.0% off" in model_error(1.1001, 1.0)
    assert "-10.0% off" in model_error(0.8999, 1.0)


def test_bench_time_of_zero_fails():
    assert "not positive" in model_error(1.0, 0.0)


def test_spread_just_past_a_factor_of_one_and_a_half_either_way():
    assert spread_error(0.0149, 0.01) is None
    assert spread_error(0.01, 0.0149) is None
    assert "1.51 times" in spread_error(0.0151, 0.01)
    assert "0.662 times" in spread_error(0.01, 0.0151)


def test_prediction_of_zero_fails():
    assert "not positive" in spread_error(0.01, 0.0)


def test_senses_that_miss_the_source_fail():
    assert sum_error(64.0e-12, 64.6e-12) is None
    assert "carry 64.7 pA" in sum_error(64.0e-12, 64.7e-12)
    assert "carry 63.3 pA" in sum_error(64.0e-12, 63.3e-12)
    assert sum_error(0.5e-15, 1.4e-15) is None
    assert sum_error(0.5e-15, 1.6e-15) is not None


# READING

def write_part(path: Path, rows: list[list[float]], header: str = HEADER) -> None:
    path.write_text(header + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")


def parts(folder: Path, name: str = "nominal", fine_start: float = 0.75) -> None:
    write_part(folder / f"{name}_coarse.txt", [[1.8, 0, 0, 1.8, 7e-11, 6e-11, 1e-11], [1.2, 0, 0, 1.8, 7e-11, 6e-11, 1e-11],
                                               [0.75, 0.01, 0, 1.8, 7e-11, 6e-11, 1e-11]])
    write_part(folder / f"{name}_fine.txt", [[fine_start, 0.01, 0, 1.8, 7e-11, 6e-11, 1e-11],
                                             [0.7, 1.0, 0, 1.8, 8e-11, 6e-11, 2e-11], [0.65, 1.7, 0, 1.8, 1e-5, 6e-11, 1e-5]])


def test_coarse_and_fine_sweeps_join(tmp_path):
    parts(tmp_path)
    found = read_sweep(tmp_path, "nominal")
    assert found.levels == [1.8, 1.2, 0.75, 0.7, 0.65]
    assert found.currents["m3_drain"] == [1e-11, 1e-11, 1e-11, 2e-11, 1e-5]


def test_sweeps_that_do_not_meet_fail(tmp_path):
    parts(tmp_path, fine_start=0.74)
    with pytest.raises(StudyError, match="ends at 0.75 V"):
        read_sweep(tmp_path, "nominal")


def test_missing_sweep_fails(tmp_path):
    parts(tmp_path)
    (tmp_path / "nominal_fine.txt").unlink()
    with pytest.raises(StudyError, match="cannot be read"):
        read_sweep(tmp_path, "nominal")


def test_garbled_sweep_line_fails(tmp_path):
    parts(tmp_path)
    path = tmp_path / "nominal_coarse.txt"
    path.write_text(path.read_text().replace("1.200000000000e+00", "1.2000O0000000e+00"))
    with pytest.raises(StudyError, match="line 3"):
        read_sweep(tmp_path, "nominal")


def test_sweep_without_its_header_fails(tmp_path):
    parts(tmp_path)
    path = tmp_path / "nominal_coarse.txt"
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(StudyError, match="header"):
        read_sweep(tmp_path, "nominal")


def test_sweep_that_rises_fails(tmp_path):
    write_part(tmp_path / "a.txt", [[1.2, 0, 0, 1.8, 1, 1, 0], [1.8, 0, 0, 1.8, 1, 1, 0], [0.5, 0, 0, 1.8, 1, 1, 0]])
    with pytest.raises(StudyError, match="does not fall"):
        study.read_part(tmp_path / "a.txt")


def capacitance_log(levels: list[float], value: str = "8.4E-14") -> str:
    return "\n".join(f"c_n_f at {level:g} = {value}" for level in levels) + "\n"


def test_capacitance_points_are_read():
    found = read_capacitance("noise\n" + capacitance_log(study.CAPACITANCE_LEVELS))
    assert found[0] == (0.7, 8.4e-14) and found[-1] == (1.8, 8.4e-14)


def test_capacitance_point_missing_fails():
    with pytest.raises(StudyError, match="22 capacitance points"):
        read_capacitance(capacitance_log(study.CAPACITANCE_LEVELS[:-1]))


def test_garbled_capacitance_fails():
    text = capacitance_log(study.CAPACITANCE_LEVELS).replace("c_n_f at 1.8 = 8.4E-14", "c_n_f at 1.8 = 8.4E-l4")
    with pytest.raises(StudyError, match="cannot read"):
        read_capacitance(text)


def test_negative_capacitance_fails():
    with pytest.raises(StudyError, match="not positive"):
        read_capacitance(capacitance_log(study.CAPACITANCE_LEVELS, "-8.4E-14"))


@pytest.mark.parametrize("repeated", [0, 22])
def test_repeated_capacitance_level_fails(repeated):
    levels = list(study.CAPACITANCE_LEVELS)
    levels[11] = levels[repeated]
    with pytest.raises(StudyError, match=f"capacitance at {levels[repeated]:g} V is printed twice"):
        read_capacitance(capacitance_log(levels))


@pytest.mark.parametrize("count, passes", [(39, False), (40, True), (41, False)])
def test_measured_spread_takes_the_count_of_the_configuration(tmp_path, count, passes):
    for number in range(1, count + 1):
        spike_run(tmp_path / "spike" / f"ff_hot_sample_{number}", 660.0 + number % 7)
    if passes:
        assert measured_spread(tmp_path, "ff", CONFIG).count == 40
    else:
        with pytest.raises(ReadingError, match=f"{count} mismatch samples at ff_hot, 40 expected"):
            measured_spread(tmp_path, "ff", CONFIG)


def test_report_without_its_log_fails(tmp_path):
    with pytest.raises(StudyError, match="deck.log: not found"):
        report(tmp_path, None, "ff")


# DECK IN NGSPICE
# A pixel cut down to the devices at N, written once as its own schematic and extraction. The run
# checks the signs: a higher threshold of M3 leaks less, and one of M7 raises the event threshold
# while one of M6 lowers it.

PIXEL = """\
.subckt tfs_pixel VDD VSS RST RSTB ROWACK ROWACKB ROWREQB COLREQB
XD1 VSS N sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
XM2 N RSTB VP VP sky130_fd_pr__pfet_01v8 W=0.42 L=1
XM3 N X F VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XM4 F RSTB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XM6 X N VP VP sky130_fd_pr__pfet_01v8 W=1 L=1
XM7 X N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1
Rgate VDD VP 1k
Rlatch PC VSS 1k
.ends tfs_pixel
"""


def test_deck_shifts_and_senses_each_device(tmp_path):
    (tmp_path / "pixel.spice").write_text(PIXEL)
    text, senses = deck("ff", tmp_path / "pixel.spice", tmp_path / "pixel.spice", tmp_path)
    assert senses == ["d1_cathode", "m2_drain", "m3_drain", "m6_gate", "m7_gate"]
    assert "Vshift_m3 X m3_shifted_gate 0" in text
    assert "Vm7_gate N m7_gate 0" in text and "Vshift_m7 m7_gate m7_shifted_gate 0" in text
    assert "alter v.xdut.vshift_m3 dc = 0.002" in text and "alter v.xdut.vshift_m2 dc = -0.002" in text
    (diode,) = [line for line in text.splitlines() if "sky130_fd_pr__diode_pw2nd_05v5" in line.split()]
    assert diode.endswith(" rs_int=0")


def test_deck_without_a_shifted_device_fails(tmp_path):
    (tmp_path / "pixel.spice").write_text(PIXEL.replace("XM4 F RSTB VSS VSS", "XM5 F RSTB VSS VSS"))
    with pytest.raises(study.MappingError, match="no device m4"):
        deck("ff", tmp_path / "pixel.spice", tmp_path / "pixel.spice", tmp_path)


def test_deck_runs_and_its_shifts_have_their_signs(tmp_path):
    (tmp_path / "pixel.spice").write_text(PIXEL)
    text, _ = deck("ff", tmp_path / "pixel.spice", tmp_path / "pixel.spice", tmp_path)
    log = run_ngspice(tmp_path, text, timeout=600)
    (tmp_path / "deck.log").write_text(log)
    nominal, m3_up, m3_down = (read_sweep(tmp_path, name) for name in ("nominal", "m3_up", "m3_down"))
    assert m3_up.currents["m3_drain"][0] < nominal.currents["m3_drain"][0] < m3_down.currents["m3_drain"][0]
    assert threshold(read_sweep(tmp_path, "m7_up")) > threshold(nominal) > threshold(read_sweep(tmp_path, "m7_down"))
    assert threshold(read_sweep(tmp_path, "m6_up")) < threshold(nominal) < threshold(read_sweep(tmp_path, "m6_down"))
    lines, errors = report(tmp_path, None, "ff")
    assert errors == []
    figures = dict(line.split(" = ") for line in lines)
    assert float(figures["m3.sigma_vth_mv"]) == pytest.approx(55.45, abs=0.01)
    assert float(figures["m3.time_slope_us_per_mv"]) > 0
