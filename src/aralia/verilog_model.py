import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .spike import SWEEP_READINGS, sweep_figures
from .state import readings

# VERILOG MODEL
# The behavioural model views/tfs_pixel.v runs under Icarus with the testbench tests/cases/tfs_pixel_tb.v,
# and its spike times and constants are held to the TT figures of the sweep bench.

SPIKE_FIGURES = ("t_1pa_us", "t_100pa_us", "t_10na_us")
TOLERANCE = 0.10
PARAMETERS = {"C_N_FF": "c_n_ff", "SWING_V": "swing_v", "I_DARK_PA": "i_dark_pa"}
PREFIX = "tfs_pixel_tb: "
VERDICT = re.compile(r"^tfs_pixel_tb: (PASS|FAIL \S.*)$")
SPIKE = re.compile(r"^tfs_pixel_tb: (t_\w+_us) = (\S+)$")
TIMEOUT_S = 60.0


class ModelError(RuntimeError):
    pass


@dataclass
class Run:
    verdict: str
    spike_us: dict[str, float]

    @property
    def passed(self) -> bool:
        return self.verdict == "PASS"


def parse(output: str) -> Run:
    """The verdict and the spike times that the testbench printed. Every line of the testbench must
    parse, and a pass must carry the spike time of each frame."""
    verdicts: list[str] = []
    spikes: dict[str, float] = {}
    for line in output.splitlines():
        if not line.startswith(PREFIX):
            continue
        verdict, spike = VERDICT.match(line), SPIKE.match(line)
        if verdict:
            verdicts.append(verdict.group(1))
            continue
        try:
            value = float(spike.group(2)) if spike else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value <= 0:
            raise ModelError(f"garbled testbench line: {line}")
        spikes[spike.group(1)] = value
    if len(verdicts) != 1:
        raise ModelError(f"the testbench printed {len(verdicts)} verdict lines, not one")
    missing = [name for name in SPIKE_FIGURES if name not in spikes]
    if verdicts[0] == "PASS" and missing:
        raise ModelError(f"the testbench passed without the spike times {', '.join(missing)}")
    return Run(verdicts[0], spikes)


def run_testbench(model: Path, testbench: Path, folder: Path, timeout: float = TIMEOUT_S) -> Run:
    """Compile the model with the testbench in folder, run it and parse what it printed."""
    tools = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    for name, path in tools.items():
        if path is None:
            raise ModelError(f"{name} is not on PATH")
    compiled = folder / "tfs_pixel_tb.vvp"
    sources = [str(testbench.resolve()), str(model.resolve())]
    steps = {"iverilog": [tools["iverilog"], "-g2005", "-o", str(compiled)] + sources,
             "vvp": [tools["vvp"], "-n", str(compiled)]}
    for name, command in steps.items():
        try:
            done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                  timeout=timeout)
        except subprocess.TimeoutExpired:
            raise ModelError(f"{name} ran past its time-out of {timeout:g} s") from None
        if done.returncode != 0:
            raise ModelError(f"{name} exited with {done.returncode}: {(done.stdout + done.stderr)[-2000:]}")
    return parse(done.stdout)


def bench_figures(log: Path) -> dict[str, float]:
    figures, failures = sweep_figures(readings(log.read_text(), SWEEP_READINGS))
    if failures:
        raise ModelError(f"{log.name}: the sweep bench failed: {'; '.join(failures)}")
    return figures


def spike_errors(model_us: dict[str, float], bench_us: dict[str, float]) -> dict[str, float]:
    missing = [name for name in SPIKE_FIGURES if name not in model_us or name not in bench_us]
    if missing:
        raise ModelError(f"no spike time {', '.join(missing)} to compare")
    return {name: model_us[name] / bench_us[name] - 1 for name in SPIKE_FIGURES}


def spike_failures(model_us: dict[str, float], bench_us: dict[str, float]) -> list[str]:
    return [f"{name}: the model's {model_us[name]:.6g} us is {error:+.1%} off the bench's {bench_us[name]:.6g} us, "
            f"more than {TOLERANCE:.0%}"
            for name, error in spike_errors(model_us, bench_us).items() if abs(error) > TOLERANCE]


def parameter_failures(text: str, figures: dict[str, float]) -> list[str]:
    """Each constant of the model must equal its sweep figure to the digits written in the model."""
    failures = []
    for parameter, figure in PARAMETERS.items():
        found = re.search(rf"^\s*parameter real {parameter} = (\d+(?:\.(\d+))?);", text, re.MULTILINE)
        if not found:
            failures.append(f"the model has no parameter real {parameter}")
            continue
        written, decimals = found.group(1), len(found.group(2) or "")
        if abs(float(written) - figures[figure]) > 0.5 * 10 ** -decimals * (1 + 1e-9):
            failures.append(f"{parameter} = {written} is not {figure} = {figures[figure]:.10g} to its digits")
    return failures
