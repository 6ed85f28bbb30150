import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

# Reruns a run folder of signoff sim with every wiring capacitor of the extracted cells scaled by one
# factor, and runs the bench's own post script on the result.

POSTS = {"power_off": "aralia.state power_off", "spike": "aralia.spike spike"}
CAPACITOR = re.compile(r"^(C\S+\s+\S+\s+\S+\s+)(\S+)(\s*)$")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(ValueError):
    pass


def farads(word: str) -> float:
    match = re.fullmatch(r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([fpnum]?)", word)
    if not match:
        raise NetlistError(f"'{word}' is not a capacitance")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def scaled(netlist: str, factor: float) -> tuple[str, int]:
    """The netlist with each capacitor line of each subcircuit scaled, and how many there were."""
    lines, count, inside = [], 0, False
    for line in netlist.splitlines():
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            inside = True
        elif lowered.startswith(".ends"):
            inside = False
        elif inside and lowered.startswith("c"):
            match = CAPACITOR.match(line)
            if not match:
                raise NetlistError(f"capacitor line not of the form 'C node node value': {line}")
            # ngspice reads its own numbers, and the same value written with other digits can differ in
            # its last bit and move the spike bench's steps, so the factor 1 leaves the text as it is
            value = farads(match[2]) * factor
            if factor != 1:
                line = f"{match[1]}{value:.6e}{match[3]}"
            count += 1
        lines.append(line)
    if count == 0:
        raise NetlistError("no capacitor inside a subcircuit")
    return "\n".join(lines) + "\n", count


def rerun(source: Path, target: Path, factor: float, bench: str, root: Path, init: Path) -> int:
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    shutil.copy(source / "run.sp", target / "run.sp")
    netlist, count = scaled((source / "cells.spice").read_text(), factor)
    (target / "cells.spice").write_text(netlist)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(init)}
    with open(target / "run.log", "w") as log:
        subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=target, env=environment, stdout=log,
                       stderr=subprocess.STDOUT, check=False)
    text = (target / "run.log").read_text()
    if "Timestep too small" in text or "simulation(s) aborted" in text:
        raise NetlistError(f"{target}: ngspice stopped")
    python = root / "build/venv/bin/python"
    with open(target / "post.log", "w") as post:
        done = subprocess.run([str(python), "-m", *POSTS[bench].split()], cwd=root,
                              env=os.environ | {"SIGNOFF_DIR": str(target.resolve())}, stdout=post,
                              stderr=subprocess.STDOUT, check=False)
    if done.returncode != 0:
        raise NetlistError(f"{target}: the post script exited with {done.returncode}")
    return count


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 6 or argv[3] not in POSTS:
        print("usage: passives.py RUN_FOLDER TARGET FACTOR BENCH ROOT SPICE_INIT_FOLDER", file=sys.stderr)
        return 2
    source, target, factor, bench, root, init = argv
    try:
        count = rerun(Path(source), Path(target), float(factor), bench, Path(root).resolve(), Path(init).resolve())
    except (OSError, NetlistError, ValueError) as error:
        print(f"passives.py: {error}", file=sys.stderr)
        return 1
    print(f"{target}: {count} capacitors scaled by {float(factor):g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
