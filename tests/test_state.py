from pathlib import Path

import pytest

from aralia.state import (HANDSHAKE_READINGS, POWER_OFF_READINGS, RESET_READINGS, STANDBY_READINGS, ReadingError,
                          handshake_figures, main, power_off_failures, readings, reset_failures, standby_figures)

VDD = 1.8

# A log in the form ngspice 45 prints, with a failed measure and a 'min' measure that carries its time
LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
reset_rowreqb_min_v =  8.540410e-01 at=  2.012458e-07
reset_pc_v          =  1.422871e-06
reset_vp_v          =  1.800000e+00
reset_n_v           =  1.800000e+00
reset_rowreqb_v     =  1.800000e+00
reset_colreqb_v     =  1.800018e+00
t_request           =  2.368369e-06
t_acknowledge       =  2.368808e-06
t_release           =  2.567788e-06
Error: measure  after_pc_v  find : out of interval
after_vp_v          =  4.698323e-07
after_rowreqb_min_v =  1.748068e+00 at=  2.567977e-06
supply_v = 1.8000000000e+00
t_request = 2.3683690000e-06
t_acknowledge = 2.3688080000e-06
t_release = 2.5677880000e-06
after_pc_v = 1.7999850000e+00
after_vp_v = 4.6983230000e-07
after_rowreqb_min_v = 1.7480680000e+00
"""


def reset_state(**changed) -> dict[str, float]:
    state = {"supply_v": VDD, "reset_pc_v": 1e-6, "reset_vp_v": VDD, "reset_n_v": VDD, "reset_rowreqb_v": VDD,
             "reset_colreqb_v": VDD}
    return state | changed


def power_off_state(**changed) -> dict[str, float]:
    state = {"supply_v": VDD, "t_request": 2.37e-6, "t_acknowledge": 2.371e-6, "t_release": 2.57e-6,
             "after_pc_v": VDD, "after_vp_v": 5e-7, "after_rowreqb_min_v": 1.75}
    return state | changed


# READINGS

def test_readings_take_the_last_plain_value():
    found = readings(LOG, POWER_OFF_READINGS)
    assert found["after_pc_v"] == pytest.approx(1.799985)
    assert found["after_rowreqb_min_v"] == pytest.approx(1.748068)
    assert found["t_release"] == pytest.approx(2.567788e-6)


def test_readings_name_what_is_missing():
    with pytest.raises(ReadingError, match="not printed: reset_rowreqb_min_v"):
        readings(LOG, ["reset_pc_v", "reset_rowreqb_min_v"])


def test_readings_refuse_a_garbled_value():
    with pytest.raises(ReadingError, match="'1.80000e\\+0x' is not a number"):
        readings(LOG.replace("reset_vp_v          =  1.800000e+00", "reset_vp_v          =  1.80000e+0x"),
                 RESET_READINGS)


def test_readings_refuse_nan():
    with pytest.raises(ReadingError, match="not a finite number"):
        readings(LOG + "after_vp_v = nan\n", POWER_OFF_READINGS)


def test_empty_log_fails():
    with pytest.raises(ReadingError, match="not printed"):
        readings("", RESET_READINGS)


# LIMITS

@pytest.mark.parametrize("check, state, name, passing, failing, what", [
    (reset_failures, reset_state, "reset_pc_v", 0.179, 0.181, "PC below 0.1 VDD"),
    (reset_failures, reset_state, "reset_vp_v", 1.621, 1.619, "VP above 0.9 VDD"),
    (reset_failures, reset_state, "reset_n_v", 1.621, 1.619, "N above 0.9 VDD"),
    (reset_failures, reset_state, "reset_rowreqb_v", 1.621, 1.619, "ROWREQB released"),
    (reset_failures, reset_state, "reset_colreqb_v", 1.621, 1.619, "COLREQB released"),
    (power_off_failures, power_off_state, "after_pc_v", 1.621, 1.619, "PC above 0.9 VDD"),
    (power_off_failures, power_off_state, "after_vp_v", 0.099, 0.101, "VP below 0.1 V"),
    (power_off_failures, power_off_state, "after_rowreqb_min_v", 1.621, 1.619, "no second row request"),
])
def test_state_limits(check, state, name, passing, failing, what):
    assert check(state(**{name: passing})) == []
    failures = check(state(**{name: failing}))
    assert len(failures) == 1 and failures[0].startswith(what)


# RESET STATE

def test_reset_state_of_the_log_holds():
    assert reset_failures(readings(LOG, RESET_READINGS)) == []


def test_reset_limits_follow_the_supply():
    assert reset_failures(reset_state(supply_v=1.62, reset_vp_v=1.5, reset_n_v=1.5, reset_rowreqb_v=1.5,
                                      reset_colreqb_v=1.5)) == []
    assert len(reset_failures(reset_state(supply_v=1.98, reset_vp_v=1.78, reset_n_v=1.78))) == 2


# POWER-OFF STATE

def test_power_off_state_of_the_log_holds():
    assert power_off_failures(readings(LOG, POWER_OFF_READINGS)) == []


@pytest.mark.parametrize("times", [
    {"t_request": -1},
    {"t_acknowledge": -1, "t_release": -1},
    {"t_release": -1},
    {"t_acknowledge": 2.6e-6, "t_release": 2.57e-6},
    {"t_request": 2.372e-6, "t_acknowledge": 2.371e-6},
])
def test_handshake_out_of_order_or_missing_fails(times):
    assert power_off_failures(power_off_state(**times)) == ["ROWREQB fell, then ROWACK rose and fell"]


# COMMAND

def test_command_prints_both_figures(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(LOG)
    assert main(["power_off", str(log)]) == 0
    assert capsys.readouterr().out == "reset_ok = 1\nstate_ok = 1\n"


def test_command_reads_the_signoff_folder(tmp_path, capsys, monkeypatch):
    (tmp_path / "run.log").write_text(LOG.replace("after_vp_v = 4.6983230000e-07", "after_vp_v = 0.4"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["power_off"]) == 0
    out = capsys.readouterr()
    assert out.out == "reset_ok = 1\nstate_ok = 0\n"
    assert "state_ok fails: VP below 0.1 V" in out.err


def test_command_fails_on_a_missing_log(tmp_path, capsys):
    assert main(["power_off", str(tmp_path / "run.log")]) == 2
    assert capsys.readouterr().out == ""


def test_command_fails_on_a_missing_reading(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("\n".join(line for line in LOG.splitlines() if not line.startswith("supply_v")))
    assert main(["power_off", str(log)]) == 2
    out = capsys.readouterr()
    assert out.out == ""
    assert "not printed: supply_v" in out.err


def test_command_fails_without_a_log_or_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["power_off"]) == 2
    assert main(["nobench"]) == 2


# STANDBY

STANDBY_NODES = {"gen2_pc_v": VDD, "gen2_vp_v": 7e-11, "gen1_s_v": VDD, "gen1_n_v": VDD, "gen1_x_v": 4e-10,
                 "gen2_rowack_v": 0.0, "gen2_rowreqb_v": VDD, "gen2_colreqb_v": VDD,
                 "gen1_rowack_v": 0.0, "gen1_rowreqb_v": VDD, "gen1_colreqb_v": VDD}


def standby_state(**changed) -> dict[str, float]:
    state = {"supply_v": VDD, "gen2_acknowledge": 2.37e-6, "gen2_release": 2.57e-6, "gen1_acknowledge": 2.31e-6,
             "gen1_release": 2.51e-6, "op_gen2_pa": 0.0704, "op_gen1_pa": 0.452, "low_gen2_pa": 0.0697,
             "low_gen1_pa": 0.451, "hold_gen2_early_pa": 0.0702, "hold_gen2_late_pa": 0.0703,
             "hold_gen1_early_pa": 0.452, "hold_gen1_late_pa": 0.452}
    for when in ("tran", "op", "low"):
        state |= {f"{when}_{node}": value for node, value in STANDBY_NODES.items()}
    return state | changed


def test_standby_state_gives_the_ratio():
    figures, failures = standby_figures(standby_state())
    assert failures == []
    assert figures["state_ok"] == 1
    assert figures["ratio"] == pytest.approx(0.452 / 0.0704)
    assert (figures["i_gen2_pa"], figures["i_gen1_pa"]) == (0.0704, 0.452)


def test_standby_readings_cover_every_check():
    assert set(standby_state()) == set(STANDBY_READINGS)


@pytest.mark.parametrize("node, passing, failing, what", [
    ("gen2_pc_v", 1.621, 1.619, "tfs_pixel PC above 0.9 VDD"),
    ("gen2_vp_v", 0.099, 0.101, "tfs_pixel VP below 0.1 V"),
    ("gen1_s_v", 1.621, 1.619, "tfs_pixel_gen1 S above 0.9 VDD"),
    ("gen1_n_v", 1.711, 1.709, "tfs_pixel_gen1 N above 0.95 VDD"),
    ("gen1_x_v", 0.099, 0.101, "tfs_pixel_gen1 X below 0.1 V"),
    ("gen2_rowack_v", 0.099, 0.101, "ROWACK of tfs_pixel below 0.1 V"),
    ("gen1_rowreqb_v", 1.621, 1.619, "ROWREQB of tfs_pixel_gen1 above 0.9 VDD"),
    ("gen2_colreqb_v", 1.621, 1.619, "COLREQB of tfs_pixel above 0.9 VDD"),
])
@pytest.mark.parametrize("when", ["tran", "op"])
def test_standby_state_limits(when, node, passing, failing, what):
    assert standby_figures(standby_state(**{f"{when}_{node}": passing}))[1] == []
    figures, failures = standby_figures(standby_state(**{f"{when}_{node}": failing}))
    assert len(failures) == 1 and failures[0].startswith(f"state_ok fails: {what}")
    assert figures["ratio"] == 0 and figures["state_ok"] == 0


@pytest.mark.parametrize("changed", [
    {"gen2_acknowledge": -1}, {"gen1_release": -1}, {"gen2_acknowledge": 2.6e-6}, {"gen1_acknowledge": 0.0}])
def test_standby_handshake_missing_or_out_of_order_fails(changed):
    figures, failures = standby_figures(standby_state(**changed))
    assert figures["ratio"] == 0
    assert len(failures) == 1 and "rose and fell" in failures[0]


@pytest.mark.parametrize("pixel", ["gen2", "gen1"])
@pytest.mark.parametrize("late, held", [(1.049, True), (0.951, True), (1.051, False), (0.949, False)])
def test_standby_hold_samples_agree_within_five_percent(pixel, late, held):
    figures, failures = standby_figures(standby_state(**{f"hold_{pixel}_early_pa": 1.0, f"hold_{pixel}_late_pa": late}))
    assert (failures == []) == held
    assert (figures["ratio"] > 0) == held


@pytest.mark.parametrize("early", [0.0, -0.07])
def test_standby_hold_sample_without_current_fails(early):
    figures, failures = standby_figures(standby_state(hold_gen2_early_pa=early))
    assert figures["ratio"] == 0


@pytest.mark.parametrize("pixel", ["gen2", "gen1"])
def test_standby_current_that_is_not_positive_fails(pixel):
    figures, failures = standby_figures(standby_state(**{f"op_{pixel}_pa": -0.01}))
    assert figures["ratio"] == 0 and figures["state_ok"] == 0


@pytest.mark.parametrize("low_gen2, low_gen1, shift", [(0.0704 * 1.03, 0.452 * 1.01, 0.03),
                                                       (0.0704 * 1.01, 0.452 * 0.97, 0.03)])
def test_tolerance_shift_is_the_larger_of_both_pixels(low_gen2, low_gen1, shift):
    figures, _ = standby_figures(standby_state(low_gen2_pa=low_gen2, low_gen1_pa=low_gen1))
    assert figures["tolerance_shift"] == pytest.approx(shift)


def test_tolerance_run_out_of_state_adds_one_and_spares_the_ratio():
    figures, failures = standby_figures(standby_state(low_gen2_pc_v=0.001, low_gen2_pa=0.0704, low_gen1_pa=0.452))
    assert figures["tolerance_shift"] == pytest.approx(1.0)
    assert figures["ratio"] == pytest.approx(0.452 / 0.0704)
    assert failures == ["tolerance_shift: tfs_pixel PC above 0.9 VDD in the operating point at lower tolerances"]


# HANDSHAKE

def handshake_state(**changed) -> dict[str, float]:
    state = {"supply_v": VDD}
    for current, interval in (("1pa", 3.76e-9), ("10na", 3.761e-9)):
        state |= {f"rowreqb_open_{current}_v": 0.08, f"t_acknowledge_{current}": 1e-3, f"t_release_{current}": 1.0002e-3,
                  f"t_gate_off_{current}": interval, f"pc_after_{current}_v": VDD, f"vp_after_{current}_v": 4e-7,
                  f"rowreqb_min_{current}_v": 1.79}
    return state | changed


def test_handshake_readings_cover_every_check():
    assert set(handshake_state()) == set(HANDSHAKE_READINGS)


@pytest.mark.parametrize("slow, fast", [("1pa", "10na"), ("10na", "1pa")])
def test_t_off_is_the_slower_current(slow, fast):
    figures, failures = handshake_figures(handshake_state(**{f"t_gate_off_{slow}": 4.7e-9, f"t_gate_off_{fast}": 3.0e-9}))
    assert failures == []
    assert figures["t_off_ns"] == pytest.approx(4.7)
    assert figures[f"t_off_{fast}_ns"] == pytest.approx(3.0)
    assert figures["state_ok"] == 1


@pytest.mark.parametrize("name, passing, failing, what", [
    ("rowreqb_open_{}_v", 0.899, 0.901, "ROWREQB low as the AER opens"),
    ("pc_after_{}_v", 1.621, 1.619, "PC above 0.9 VDD"),
    ("vp_after_{}_v", 0.099, 0.101, "VP below 0.1 V"),
    ("rowreqb_min_{}_v", 1.621, 1.619, "no second row request"),
    ("t_gate_off_{}", 1e-12, -1e-12, "PC crossed 0.9 VDD after ROWACK rose"),
])
@pytest.mark.parametrize("current", ["1pa", "10na"])
def test_handshake_limits(current, name, passing, failing, what):
    assert handshake_figures(handshake_state(**{name.format(current): passing}))[1] == []
    figures, failures = handshake_figures(handshake_state(**{name.format(current): failing}))
    assert len(failures) == 1
    assert failures[0].startswith(f"state_ok fails: {what}") and failures[0].endswith(f"at {current}")
    assert figures["t_off_ns"] == 1000 and figures["state_ok"] == 0
    assert figures[f"state_{current}"] == 0


@pytest.mark.parametrize("changed", [{"t_acknowledge_10na": -1}, {"t_release_1pa": -1},
                                     {"t_acknowledge_1pa": 1.0003e-3}])
def test_handshake_missing_or_out_of_order_fails(changed):
    figures, failures = handshake_figures(handshake_state(**changed))
    assert figures["t_off_ns"] == 1000
    assert len(failures) == 1 and "ROWACK rose and fell" in failures[0]


def test_missing_gate_off_prints_the_window():
    figures, _ = handshake_figures(handshake_state(t_gate_off_1pa=-1))
    assert figures["t_off_1pa_ns"] == 1000 and figures["t_off_ns"] == 1000


# LOGS OF THE BENCHES

CASES = Path(__file__).parent / "cases"


def test_standby_log_gives_its_figures(capsys):
    assert main(["standby", str(CASES / "standby_tt_run.txt")]) == 0
    printed = readings(capsys.readouterr().out, ["i_gen2_pa", "i_gen1_pa", "state_ok", "ratio", "tolerance_shift"])
    assert printed["state_ok"] == 1
    assert printed["ratio"] == pytest.approx(6.4172, rel=1e-4)
    assert printed["i_gen2_pa"] == pytest.approx(0.070388, rel=1e-4)
    assert printed["tolerance_shift"] < 0.05


def test_handshake_log_gives_its_figures(capsys):
    assert main(["handshake", str(CASES / "handshake_tt_run.txt")]) == 0
    printed = readings(capsys.readouterr().out, ["t_off_1pa_ns", "t_off_10na_ns", "t_off_ns", "state_ok"])
    assert printed["state_ok"] == 1
    assert printed["t_off_ns"] == pytest.approx(max(printed["t_off_1pa_ns"], printed["t_off_10na_ns"]))
    assert printed["t_off_ns"] == pytest.approx(3.7604, rel=1e-4)


@pytest.mark.parametrize("bench, cut", [("standby", "hold_gen1_late_pa"), ("handshake", "vp_after_10na_v")])
def test_bench_log_without_a_reading_fails(bench, cut, tmp_path, capsys):
    text = (CASES / f"{bench}_tt_run.txt").read_text()
    log = tmp_path / "run.log"
    log.write_text("\n".join(line for line in text.splitlines() if line.split()[:1] != [cut]))
    assert main([bench, str(log)]) == 2
    assert capsys.readouterr().out == ""
