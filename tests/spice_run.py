import shutil
import subprocess


def run_ngspice(directory, deck: str, timeout: int = 300) -> str:
    """Run one deck in batch in its own folder, on one thread, and return what ngspice printed."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    (directory / "deck.sp").write_text(deck)
    (directory / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run([ngspice, "-b", "deck.sp"], cwd=directory, stdin=subprocess.DEVNULL, capture_output=True,
                         text=True, timeout=timeout)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return run.stdout
