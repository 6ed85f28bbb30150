import math
import sys

from aralia.state import RESET_READINGS, flag, main as state_main, reset_failures

# SPIKE TIMES
# A point counts only when ROWREQB fell after RST and before the AER opened, and the AER then
# acknowledged and released it. Otherwise its time is printed as the window (design review, R6).

SWEEP_CURRENTS = ("1p", "2p", "5p", "10p", "20p", "50p", "100p", "200p", "500p", "1n", "2n", "5n", "10n")
SPIKE_CURRENT = "100p"
DARK = "0"
POINT_READINGS = ("window_{}a", "t_crossing_{}a", "t_opening_{}a", "t_reset_end_{}a", "t_spike_{}a",
                  "t_acknowledge_{}a", "t_release_{}a", "attempts_{}a")
SCALE = {"p": 1e-12, "n": 1e-9}
TRANSFER_FAILING = 1.0
TOLERANCE_FAILING = 1.0


def amps(current: str) -> float:
    return 0.0 if current == DARK else float(current[:-1]) * SCALE[current[-1]]


def point_names(current: str) -> list[str]:
    return [name.format(current) for name in POINT_READINGS]


def point_failures(r: dict[str, float], current: str) -> list[str]:
    reset, spike = r[f"t_reset_end_{current}a"], r[f"t_spike_{current}a"]
    opening = r[f"t_opening_{current}a"]
    acknowledged, released = r[f"t_acknowledge_{current}a"], r[f"t_release_{current}a"]
    held = {
        "N crossed the threshold": r[f"t_crossing_{current}a"] > 0,
        "RST fell": reset > 0,
        "ROWREQB fell after RST and before the AER opened": reset < spike < opening,
        "ROWACK rose and fell after ROWREQB fell": spike < acknowledged < released,
    }
    return [f"{what} at {current}A" for what, ok in held.items() if not ok]


def spike_time(r: dict[str, float], current: str) -> tuple[float, bool]:
    """Spike time in seconds from RST falling, and whether the point fired and was answered."""
    if point_failures(r, current):
        return r[f"window_{current}a"], False
    return r[f"t_spike_{current}a"] - r[f"t_reset_end_{current}a"], True


# SPIKE BENCH

# The pixel starts in standby with N discharged and requests during reset (design review, H2), so the
# bench also checks its reset state as RST falls.

# The event delay runs from N crossing the threshold of the fine sweep to ROWREQB falling, measured
# by the deck as one interval. It must equal the difference of the two crossing times to within the
# seven digits that a measure keeps of each, and span at least four of the deck's steps, as the deck
# asks before it stops repeating the run. event_ok says whether it did. A delay that fails prints
# the window and leaves the spike time standing, but N must cross that threshold between the fall of
# RST and the fall of ROWREQB for either to count.
SPIKE_READINGS = (RESET_READINGS + point_names(SPIKE_CURRENT)
                  + ["v_threshold", f"t_threshold_{SPIKE_CURRENT}a", f"event_delay_{SPIKE_CURRENT}a",
                     f"event_step_{SPIKE_CURRENT}a"])
MEASURE_DIGITS = 7
EVENT_STEPS = 4


def rounding(seconds: float) -> float:
    """The largest rounding error of a time that a measure keeps to seven digits."""
    return 0.5 * 10 ** (math.floor(math.log10(abs(seconds))) - MEASURE_DIGITS + 1)


def threshold_failures(r: dict[str, float], current: str = SPIKE_CURRENT, threshold: str = "v_threshold") -> list[str]:
    """Near 0.1 s a measure's seven digits are 100 ns, so the two crossings of a shorter event delay
    may print as one time. The delay itself is one interval, checked in event_failures."""
    crossing, spike = r[f"t_threshold_{current}a"], r[f"t_spike_{current}a"]
    if r[threshold] > 0 and r[f"t_reset_end_{current}a"] < crossing <= spike:
        return []
    return [f"N crossed the fine threshold after RST fell and before ROWREQB fell at {current}A"]


def event_failures(r: dict[str, float], current: str = SPIKE_CURRENT) -> list[str]:
    crossing, spike = r[f"t_threshold_{current}a"], r[f"t_spike_{current}a"]
    delay, step = r[f"event_delay_{current}a"], r[f"event_step_{current}a"]
    held = {
        "the event delay is positive": delay > 0,
        "the event delay equals ROWREQB falling less the threshold crossing, to the digits of the measures":
            abs(delay - (spike - crossing)) <= rounding(spike) + rounding(crossing),
        f"the widest step across the event is positive and at most 1/{EVENT_STEPS} of the event delay":
            0 < step <= delay / EVENT_STEPS,
    }
    return [f"{what} at {current}A" for what, ok in held.items() if not ok]


def spike_figures(r: dict[str, float]) -> tuple[dict[str, float], list[str]]:
    failures = reset_failures(r) + point_failures(r, SPIKE_CURRENT) + threshold_failures(r)
    window = r[f"window_{SPIKE_CURRENT}a"]
    failing = {"event_delay_ns": window * 1e9, "event_step_ns": window * 1e9, "event_ok": 0}
    if failures:
        return {"t_spike_us": window * 1e6} | failing, failures
    figures = {"t_spike_us": spike_time(r, SPIKE_CURRENT)[0] * 1e6}
    event = event_failures(r)
    if event:
        return figures | failing, event
    return figures | {"event_delay_ns": r[f"event_delay_{SPIKE_CURRENT}a"] * 1e9,
                      "event_step_ns": r[f"event_step_{SPIKE_CURRENT}a"] * 1e9, "event_ok": flag(event)}, event


# SWEEP BENCH

EVENT_READINGS = ("t_threshold_{}a", "event_delay_{}a", "event_step_{}a")
SWEEP_READINGS = (["supply_v", "v_trip", "shift_v", "v_trip_vdd", "v_trip_vss", "c_n_ff", "t_crossing_low_1pa"]
                  + [name for current in SWEEP_CURRENTS + (DARK,) for name in point_names(current)]
                  + [name.format(current) for current in SWEEP_CURRENTS for name in EVENT_READINGS])


def figure_name(current: str) -> str:
    return f"t_{current}a_us"


def steps(times: list[float]) -> list[float]:
    """Each spike time over that of the next lower current."""
    return [later / earlier for earlier, later in zip(times, times[1:])]


def dark_current(r: dict[str, float], charge: float) -> tuple[float, float, bool]:
    """Bounds of the dark current in amperes, and whether the dark point fired.

    A dark point that fired gives the current that spends the charge in its spike time. One that
    did not fire in its window has at most the current that spends the charge in the window.
    """
    seconds, fired = spike_time(r, DARK)
    if fired:
        return charge / seconds, charge / seconds, True
    return 0.0, charge / seconds, False


def transfer_errors(times: dict[str, float], charge: float, dark: tuple[float, float]) -> dict[str, float]:
    """Relative error of each spike time against charge / (photocurrent + dark current), at the worse
    end of the dark current's bounds."""
    errors = {}
    for current, seconds in times.items():
        ends = [seconds * (amps(current) + leak) / charge - 1 for leak in dark]
        errors[current] = max(ends, key=abs)
    return errors


def event_delay_name(current: str) -> str:
    return f"event_delay_{current}a_ns"


def sweep_figures(r: dict[str, float]) -> tuple[dict[str, float], list[str]]:
    failures: list[str] = []
    times: dict[str, float] = {}
    delays: dict[str, float] = {}
    fired_all = True
    for current in SWEEP_CURRENTS:
        times[current], fired = spike_time(r, current)
        fired_all &= fired
        failures += point_failures(r, current)
        # As in the spike bench, a delay that fails prints the window and leaves the spike time standing
        event = (threshold_failures(r, current, "v_trip") or event_failures(r, current)) if fired else ["no event"]
        failures += [f"event delay: {what}" for what in event if fired]
        delays[current] = r[f"window_{current}a"] if event else r[f"event_delay_{current}a"]
    figures: dict[str, float] = {figure_name(current): seconds * 1e6 for current, seconds in times.items()}
    figures |= {event_delay_name(current): seconds * 1e9 for current, seconds in delays.items()}
    ratios = steps(list(times.values()))
    falling = fired_all and all(ratio < 1 for ratio in ratios)
    if fired_all and not falling:
        failures.append("spike times fall strictly as the photocurrent rises")
    figures["monotonic"] = flag([] if falling else ["not monotonic"])
    figures["worst_step"] = max(ratios) if fired_all else 1.0

    # Inverter threshold and its sensitivities
    swing = r["supply_v"] - r["v_trip"]
    shift = r["shift_v"]
    threshold_found = 0 < r["v_trip"] < r["supply_v"] and shift > 0
    if not threshold_found:
        failures.append("the event inverter's threshold lies between 0 V and VDD")
    figures["v_trip_v"] = r["v_trip"]
    figures["swing_v"] = swing
    figures["sensitivity_p"] = (r["v_trip_vdd"] - r["v_trip"]) / shift if threshold_found else 0.0
    figures["sensitivity_n"] = (r["v_trip_vss"] - r["v_trip"]) / shift if threshold_found else 0.0
    figures["c_n_ff"] = r["c_n_ff"]

    # Transfer cross-check
    charge = r["c_n_ff"] * 1e-15 * swing
    if threshold_found and charge > 0 and fired_all:
        low, high, dark_fired = dark_current(r, charge)
        errors = transfer_errors(times, charge, (low, high))
        worst = max(errors, key=lambda current: abs(errors[current]))
        figures["i_dark_pa"] = high * 1e12
        figures["dark_fired"] = 1 if dark_fired else 0
        figures["transfer_error"] = abs(errors[worst])
        figures["transfer_worst_pa"] = amps(worst) * 1e12
    else:
        failures.append("transfer cross-check needs every point, the threshold and a positive charge")
        figures["transfer_error"] = TRANSFER_FAILING

    # Tolerance rerun
    nominal, low_tolerance = r["t_crossing_1pa"], r["t_crossing_low_1pa"]
    if nominal > 0 and low_tolerance > 0:
        figures["tolerance_shift"] = abs(low_tolerance / nominal - 1)
    else:
        failures.append("N crossed the threshold at 1 pA with gmin and abstol at 1e-16 and at 1e-17")
        figures["tolerance_shift"] = TOLERANCE_FAILING
    return figures, failures


BENCHES = {
    "spike": (SPIKE_READINGS, spike_figures),
    "sweep": (SWEEP_READINGS, sweep_figures),
}


def main(argv: list[str] | None = None) -> int:
    return state_main(argv, BENCHES, "aralia.spike")


if __name__ == "__main__":
    sys.exit(main())
