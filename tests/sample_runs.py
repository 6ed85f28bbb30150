from pathlib import Path

from aralia.spike import SWEEP_CURRENTS, figure_name

# Run folders as signoff sim leaves them: the deck's raw readings in run.log and the figures of the
# post script in post.log. A point that failed prints the window as its time.
WINDOW_S = 2.0012e-3
WINDOW_US = WINDOW_S * 1e6
PROJECT_CONFIG = Path(__file__).resolve().parents[1] / "signoff/tfs_pixel.toml"


def write_run(folder: Path, deck: str, post: str | None) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(deck)
    if post is not None:
        (folder / "post.log").write_text(post)


def spike_run(folder: Path, t_spike_us) -> None:
    write_run(folder, f"t_spike_100pa       =  1.221000e-03\nwindow_100pa        =  {WINDOW_S:e}\n",
              f"t_spike_us = {t_spike_us}\n")


def sweep_run(folder: Path, swing: float = 1.14, sensitivity_n: float = 0.8, sensitivity_p: float = 0.3,
              failed: tuple[str, ...] = ()) -> None:
    deck = "v_trip              =  6.600000e-01\n" + "".join(
        f"window_{current}a = {WINDOW_S:e}\n" for current in SWEEP_CURRENTS)
    post = f"v_trip_v = {1.8 - swing}\nswing_v = {swing}\nsensitivity_n = {sensitivity_n}\nsensitivity_p = {sensitivity_p}\n"
    for index, current in enumerate(SWEEP_CURRENTS):
        time = WINDOW_US if current in failed else 1000.0 / (index + 1)
        post += f"{figure_name(current)} = {time:.10g}\n"
    write_run(folder, deck, post)
