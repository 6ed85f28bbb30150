import pytest

from aralia.state import (POWER_OFF_READINGS, RESET_READINGS, ReadingError, main, power_off_failures, readings,
                          reset_failures)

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
