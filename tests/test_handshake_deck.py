import re
from pathlib import Path

import pytest

from aralia.blocks import TfsPixel
from aralia.state import HANDSHAKE_READINGS, handshake_figures, readings
from spice_run import run_ngspice

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = ".include $ROOT/benches/aer.cir"

# HANDSHAKE DECK ON THE SCHEMATIC
# The handshake bench runs here at tt on the schematic of tfs_pixel, as built and with the row request
# cut. A run whose ROWREQB is still high as the AER opens is repeated once with finer corners, so the
# cut pixel takes two runs at each current and still fails, and the built pixel takes one.


def run_deck(kit, directory: Path, netlist: str) -> str:
    deck = (ROOT / "benches/handshake.sp").read_text()
    assert INCLUDE in deck
    title, body = deck.split("\n", 1)
    body = body.replace(INCLUDE, f".include {ROOT / 'benches/aer.cir'}")
    header = f".lib {kit.models} tt\n.param vdd=1.8\n.temp 27\n{netlist}\n"
    return run_ngspice(directory, f"{title}\n{header}{body}", timeout=600)


def attempts(log: str) -> dict[str, float]:
    return readings(log, ["attempts_1pa", "attempts_10na"])


@pytest.fixture(scope="module")
def netlist(kit) -> str:
    return TfsPixel().spice(kit)


def test_built_pixel_hands_over_in_one_run(kit, netlist, tmp_path):
    log = run_deck(kit, tmp_path, netlist)
    figures, failures = handshake_figures(readings(log, HANDSHAKE_READINGS))
    assert failures == []
    assert figures["state_ok"] == 1
    assert 2 < figures["t_off_ns"] < 6
    assert attempts(log) == {"attempts_1pa": 1, "attempts_10na": 1}


def test_cut_row_request_is_repeated_and_still_fails(kit, netlist, tmp_path):
    # Deliberate test bug: M11 drains to a node of its own, so the pixel never pulls ROWREQB low.
    cut = re.sub(r"^(XM11) ROWREQB ", r"\1 cut ", netlist, flags=re.MULTILINE)
    assert cut != netlist
    log = run_deck(kit, tmp_path, cut)
    figures, failures = handshake_figures(readings(log, HANDSHAKE_READINGS))
    assert figures["state_ok"] == 0
    assert figures["t_off_ns"] == 1000
    assert any("ROWREQB low as the AER opens" in failure for failure in failures)
    assert attempts(log) == {"attempts_1pa": 2, "attempts_10na": 2}
