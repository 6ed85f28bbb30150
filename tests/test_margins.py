import re
from pathlib import Path

import numpy as np
import pytest

from aralia.margins import (MarginError, loop_crossings, main, n_curve, read_sweep, rotated_lobes, square_lobes,
                           write_trip)

VDD = 1.8
SWEEP = np.linspace(0, VDD, 1801)
METHODS = [square_lobes, rotated_lobes]


def inverter(threshold=VDD / 2, gain=10.0):
    return SWEEP, np.clip(VDD / 2 - gain * (SWEEP - threshold), 0, VDD)


def smooth(threshold, gain, low, step):
    x = np.arange(0, VDD + step / 2, step)
    swing = (VDD - low) / 2
    return x, low + swing * (1 - np.tanh(gain * (x - threshold) / swing))


def with_snm(snm):
    # The ideal inverter is flat at VDD below VDD/2 - h, flat at 0 above VDD/2 + h, with gain -g = -VDD/(2h)
    # between. The largest square of each lobe runs from the knee (0, VDD/2 + h) of the mirrored curve to the
    # knee (VDD/2 - h, VDD) of the other, so SNM = VDD/2 - h, and both knees lie on a 1 mV grid.
    return inverter(gain=VDD / (2 * (VDD / 2 - snm)))


def save(path, curve, names=" v-sweep   v(xdut.qb)"):
    np.savetxt(path, np.column_stack(curve), fmt="%.9e", header=names, comments="")


def run(folder, monkeypatch, capsys, bench, vdd="1.8"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    status = main([bench])
    out, err = capsys.readouterr()
    figures = dict((name, float(value)) for name, value in (line.split(" = ") for line in out.splitlines()))
    return status, figures, err


def butterfly_bench(folder, hold=0.81, read=0.4):
    for condition, snm in (("hold", hold), ("read", read)):
        for node in ("q", "qb"):
            save(folder / f"{condition}_{node}.txt", with_snm(snm))
    return folder


def cubic(scale=50e-6, roots=(0.2, 0.8, 1.6)):
    return scale * np.prod([SWEEP - root for root in roots], axis=0)


def ncurve_bench(folder, trip=0.6, current=None):
    bl = SWEEP[::-1]
    save(folder / "write.txt", (bl, np.clip(VDD / 2 + 20 * (bl - trip), 0, VDD)), " v-sweep   v(xdut.q)")
    save(folder / "ncurve.txt", (SWEEP, cubic() if current is None else current), " v-sweep   i(vq)")
    return folder


# BUTTERFLY
@pytest.mark.parametrize("method", METHODS)
def test_ideal_inverters(method):
    assert method(inverter(), inverter()) == pytest.approx((0.81, 0.81), abs=0.5e-3)


@pytest.mark.parametrize("method", METHODS)
def test_smaller_lobe_whichever_inverter_is_shifted(method):
    # Moving one threshold down by d = 0.1 V keeps the lower corner on the other curve's knee and puts the upper
    # corner on the slope, which gives L - g d/(1+g) and L + d/(1+g) with L = VDD/2 - h = 0.81 V and g = 10
    small, large = 0.81 - 1 / 11, 0.81 + 0.1 / 11
    assert method(inverter(0.8), inverter()) == pytest.approx((small, large), abs=0.5e-3)
    assert method(inverter(), inverter(0.8)) == pytest.approx((large, small), abs=0.5e-3)


@pytest.mark.parametrize("method", METHODS)
def test_monostable_pair_has_no_margin(method):
    assert method(inverter(gain=0.8), inverter(gain=0.8)) == (0.0, 0.0)


@pytest.mark.parametrize("step", [1e-3, 1e-2])
def test_methods_agree_on_smooth_curves(step):
    pair = (smooth(0.85, 5, 0.2, step), smooth(0.95, 12, 0.15, step))
    assert square_lobes(*pair) == pytest.approx(rotated_lobes(*pair), abs=1e-3)


def test_curve_folding_back_is_refused():
    x, y = inverter()
    y[100] += 0.002
    assert square_lobes((x, y), inverter()) == pytest.approx((0.81, 0.81), abs=0.5e-3)
    with pytest.raises(MarginError, match="folds back"):
        rotated_lobes((x, y), inverter())


@pytest.mark.parametrize("figure, limit", [("hold_snm_mv", 500), ("read_snm_mv", 250)])
@pytest.mark.parametrize("offset", [1, -1])
def test_snm_next_to_its_limit(tmp_path, monkeypatch, capsys, figure, limit, offset):
    snm = {"hold_snm_mv": 0.81, "read_snm_mv": 0.4} | {figure: (limit + offset) / 1e3}
    status, figures, _ = run(butterfly_bench(tmp_path, snm["hold_snm_mv"], snm["read_snm_mv"]),
                             monkeypatch, capsys, "butterfly")
    assert status == 0
    assert figures[figure] == pytest.approx(limit + offset, abs=0.5)
    assert (figures[figure] >= limit) == (offset > 0)
    assert figures["snm_method_difference_mv"] < 1


@pytest.mark.parametrize("hold_gap, read_gap", [(4.9e-3, 0.1e-3), (0.1e-3, 5.1e-3), (5.1e-3, 0.1e-3)])
def test_method_difference_takes_the_larger_condition(tmp_path, monkeypatch, capsys, hold_gap, read_gap):
    # The rotated method is shifted by a known gap per condition, hold first and read second
    gaps = iter([hold_gap, read_gap])

    def shifted(q, qb):
        gap = next(gaps)
        return tuple(side + gap for side in square_lobes(q, qb))

    monkeypatch.setattr("aralia.margins.rotated_lobes", shifted)
    status, figures, _ = run(butterfly_bench(tmp_path), monkeypatch, capsys, "butterfly")
    assert status == 0
    assert figures["snm_method_difference_mv"] == pytest.approx(1e3 * max(hold_gap, read_gap), abs=1e-6)
    assert (figures["snm_method_difference_mv"] <= 5) == (max(hold_gap, read_gap) < 5e-3)


# N-CURVE AND WRITE TRIP
def test_n_curve_of_a_cubic():
    # i = k (Q - 0.2)(Q - 0.8)(Q - 1.6) peaks where its derivative 3Q^2 - 5.2Q + 1.76 is zero
    k, root = 50e-6, np.sqrt(5.2**2 - 12 * 1.76)
    peaks = [(5.2 - root) / 6, (5.2 + root) / 6]
    sinm, wti = [abs(k * (q - 0.2) * (q - 0.8) * (q - 1.6)) for q in peaks]
    assert n_curve(SWEEP, k * (SWEEP - 0.2) * (SWEEP - 0.8) * (SWEEP - 1.6)) == pytest.approx(
        (0.6, sinm, 0.8, wti), rel=1e-4)


# The third root at 1.81 V puts the high stable point just past the supply, where a sweep to VDD never meets it.
NOT_THREE_CROSSINGS = [
    pytest.param(50e-6 * ((SWEEP - 0.9) ** 2 + 0.1), 0, "never crosses zero", id="none"),
    pytest.param(50e-6 * (SWEEP - 0.2) * ((SWEEP - 0.9) ** 2 + 0.1), 1,
                 "crosses zero once (rising at 0.2 V), where a cell", id="one"),
    pytest.param(cubic(roots=(0.2, 0.8, 1.81)), 2,
                 "crosses zero 2 times (rising at 0.2 V, falling at 0.8 V), where a cell", id="high state past vdd"),
    pytest.param(cubic(-50e-6), 3,
                 "crosses zero 3 times (falling at 0.2 V, rising at 0.8 V, falling at 1.6 V), where a cell",
                 id="sign flipped"),
    pytest.param(cubic(-50e-6, (0.2, 0.8, 1.2, 1.6)), 4, "crosses zero 4 times (rising at 0.2 V, falling at 0.8 V, "
                 "rising at 1.2 V, falling at 1.6 V), where a cell", id="four"),
    pytest.param(cubic(roots=(0.2, 0.5, 0.8, 1.1, 1.6)), 5,
                 "crosses zero 5 times (rising at 0.2 V, falling at 0.5 V, rising at 0.8 V, falling at 1.1 V, "
                 "rising at 1.6 V), so the cell has 3 stable states in read and no two-state margins", id="five"),
]


@pytest.mark.parametrize("current, count, message", NOT_THREE_CROSSINGS)
def test_n_curve_without_rise_fall_rise_fails(current, count, message):
    with pytest.raises(MarginError, match=re.escape(message)) as caught:
        n_curve(SWEEP, current)
    assert caught.value.figures == {"ncurve_crossings": count}


@pytest.mark.parametrize("current, count, message", NOT_THREE_CROSSINGS)
def test_n_curve_without_rise_fall_rise_prints_its_crossings_and_no_margin(tmp_path, monkeypatch, capsys, current,
                                                                           count, message):
    status, figures, err = run(ncurve_bench(tmp_path, current=current), monkeypatch, capsys, "ncurve")
    assert (status, figures) == (2, {"ncurve_crossings": count})
    assert "ncurve.txt: the current" in err and message in err and len(err.splitlines()) == 1


def test_n_curve_of_a_cubic_prints_three_crossings_first(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(ncurve_bench(tmp_path)))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert main(["ncurve"]) == 0
    out = capsys.readouterr().out
    assert out.splitlines()[0] == "ncurve_crossings = 3"


@pytest.mark.parametrize("offset", [1, -1])
def test_write_trip_next_to_its_limit(tmp_path, monkeypatch, capsys, offset):
    status, figures, _ = run(ncurve_bench(tmp_path, (450 + offset) / 1e3), monkeypatch, capsys, "ncurve")
    assert status == 0
    assert figures["write_trip_mv"] == pytest.approx(450 + offset, abs=0.01)
    assert (figures["write_trip_mv"] >= 450) == (offset > 0)
    assert figures["svnm_mv"] == pytest.approx(600) and figures["wtv_mv"] == pytest.approx(800)
    assert figures["ncurve_crossings"] == 3


def test_write_that_never_flips_is_zero():
    assert write_trip(SWEEP[::-1], VDD - 0.1 * SWEEP, VDD) == 0.0


def test_write_starting_low_fails():
    with pytest.raises(MarginError, match="no one"):
        write_trip(SWEEP[::-1], np.full(SWEEP.size, 0.1), VDD)


# SECOND SIMULATION
# The N-curve's zero crossings are the states of the read butterfly, so SVNM and WTV follow from the
# read sweeps of the butterfly bench as well. The cases are that bench's and the ncurve bench's TT sweeps.
CASES = Path(__file__).parent / "cases" / "margins"


def test_n_curve_crossings_are_the_read_butterfly_states():
    read = [read_sweep(CASES / f"tt_read_{node}.txt") for node in ("q", "qb")]
    low, metastable, high = (at for at, _ in loop_crossings(*read))
    svnm, _, wtv, _ = n_curve(*read_sweep(CASES / "tt_ncurve.txt"))
    assert svnm == pytest.approx(metastable - low, abs=1e-3)
    assert wtv == pytest.approx(high - metastable, abs=1e-3)
    assert 0.5 < svnm < 0.7 and 0.9 < wtv < 1.1


# BROKEN INPUTS
def test_sweep_in_either_order_with_or_without_header(tmp_path):
    save(tmp_path / "up.txt", inverter())
    np.savetxt(tmp_path / "down.txt", np.column_stack(inverter())[::-1])
    x, y = read_sweep(tmp_path / "down.txt")
    assert square_lobes((x, y), read_sweep(tmp_path / "up.txt")) == pytest.approx((0.81, 0.81), abs=0.5e-3)


@pytest.mark.parametrize("text, message", [
    ("0 1.8\n" * 3 + "0.5 nan\n", "line 4: '0.5 nan' is not finite"),
    ("".join(f"{v / 10} 1\n" for v in range(9)), "line 9: the sweep ends after 9 rows"),
    ("".join(f"{v % 5} 1\n" for v in range(12)), "line 6: the swept value 0 comes twice"),
])
def test_sweep_reader_names_the_line(tmp_path, text, message):
    (tmp_path / "sweep.txt").write_text(text)
    with pytest.raises(MarginError, match=message):
        read_sweep(tmp_path / "sweep.txt")


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "read_qb.txt").unlink(), "read_qb.txt: cannot be read"),
    (lambda folder: (folder / "hold_q.txt").write_text(""), "hold_q.txt: the file is empty"),
    (lambda folder: (folder / "hold_qb.txt").write_text(" v-sweep v(q)\n0 1.8\n0.1 1.2x\n"),
     "hold_qb.txt: line 3: '0.1 1.2x' is not 2 numbers"),
    (lambda folder: (folder / "read_q.txt").write_text(" v-sweep v(qb)\n0 1.8 0\n"),
     "read_q.txt: line 2: 3 columns"),
])
def test_broken_file_prints_no_figure(tmp_path, monkeypatch, capsys, damage, message):
    damage(butterfly_bench(tmp_path))
    status, figures, err = run(tmp_path, monkeypatch, capsys, "butterfly")
    assert (status, figures) == (2, {})
    assert message in err and len(err.splitlines()) == 1


@pytest.mark.parametrize("bench, vdd, message", [
    ("ncurve", None, "SIGNOFF_VDD is not set"),
    ("ncurve", "1.8V", "SIGNOFF_VDD '1.8V' is not a supply"),
    ("ncurve", "3.3", "write.txt: the sweep runs from 0 V to 1.8 V"),
    ("retention", "1.8", "usage"),
])
def test_bad_environment_prints_no_figure(tmp_path, monkeypatch, capsys, bench, vdd, message):
    monkeypatch.setenv("SIGNOFF_DIR", str(ncurve_bench(tmp_path)))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    if vdd is not None:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    assert main([bench]) == 2
    out, err = capsys.readouterr()
    assert out == "" and message in err
