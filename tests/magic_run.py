import re
import shutil
import subprocess

DRC = """
select top cell
drc style drc(full)
drc check
drc catchup
puts "drc [cellname list self]: [drc listall count]"
"""


def run_magic(kit, directory, script: str) -> str:
    magic = shutil.which("magic")
    assert magic, "magic is not on PATH"
    path = directory / "run.tcl"
    path.write_text(script + "quit -noprompt\n")
    run = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), str(path)], cwd=directory,
                         stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr[-2000:]
    return run.stdout


def drc_counts(stdout: str) -> dict[str, str]:
    return dict(re.findall(r"^drc (\w+): (.*)$", stdout, re.MULTILINE))
