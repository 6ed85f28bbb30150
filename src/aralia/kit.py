import os
import re
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path


class KitError(ValueError):
    pass


class RuleError(ValueError):
    pass


# SKY130 RULES
# Values in nanometres, as Magic's sky130A technology checks them. Contacts
# (licon, mcon) are drawn at cut size, via1 and via2 at cut size plus the
# lower metal's enclosure, which is how Magic's contact types are defined.
SKY130_RULES = {
    "grid": 5,
    "diff_width": 150,
    "diff_space": 270,
    "poly_width": 150,
    "poly_space": 210,
    "poly_endcap": 130,
    "poly_diff_space": 75,
    "diff_gate_overhang": 250,
    "licon": 170,
    "licon_space": 170,
    "licon_gate_space": 55,
    "diff_licon_enclosure": 40,
    "diff_licon_enclosure_end": 60,
    "tap_licon_enclosure_end": 120,
    "poly_licon_enclosure": 50,
    "poly_licon_enclosure_end": 80,
    "polycont_diff_space": 235,
    "polycont_ndiff_space": 190,
    "li_width": 170,
    "li_space": 170,
    "li_licon_enclosure_end": 80,
    "li_area": 56100,
    "mcon": 170,
    "m1_width": 140,
    "m1_space": 140,
    "m1_mcon_enclosure": 30,
    "m1_mcon_enclosure_end": 60,
    "m1_area": 83000,
    "via1": 260,
    "via1_enclosure_end": 30,
    "m2_width": 140,
    "m2_space": 140,
    "via2": 280,
    "via2_enclosure_end": 50,
    "m3_via2_enclosure": 60,
    "m3_width": 300,
    "m3_space": 300,
    "nwell_width": 840,
    "nwell_space": 1270,
    "nwell_pdiff_enclosure": 180,
    "nwell_ndiff_space": 340,
    "nwell_ntap_enclosure": 180,
    "nwell_ptap_space": 130,
}

MOS_DEVICES = {
    "nfet_01v8": {"subckt": "sky130_fd_pr__nfet_01v8", "model": "nshort_model", "diff": "ndiff", "contact": "ndiffc", "gate": "nmos"},
    "pfet_01v8": {"subckt": "sky130_fd_pr__pfet_01v8", "model": "pshort_model", "diff": "pdiff", "contact": "pdiffc", "gate": "pmos"},
}
DIODE_DEVICES = {
    "diode_pw2nd_05v5": {"subckt": "sky130_fd_pr__diode_pw2nd_05v5", "diff": "ndiode", "contact": "ndiodec"},
}
KITS = {"sky130A": SKY130_RULES}

# GDS LAYERS
# Layer and datatype of what Magic writes for sky130A. Labels sit on each metal's datatype 5.
SKY130_GDS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "diode": (81, 23),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "m1": (68, 20),
    "via1": (68, 44),
    "m2": (69, 20),
    "via2": (69, 44),
    "m3": (70, 20),
    "via3": (70, 44),
    "m4": (71, 20),
    "via4": (71, 44),
    "m5": (72, 20),
}
METALS = ("li", "m1", "m2", "m3", "m4", "m5")
LABEL_DATATYPE = 5

BIN_PATTERN = re.compile(
    r"\.model\s+(\w+)\.\d+\s+\w+\s*\n\+\s*level\s*=\s*\d+\s+lmin\s*=\s*(\S+)\s+lmax\s*=\s*(\S+)\s+"
    r"wmin\s*=\s*(\S+)\s*\n\+\s*wmax\s*=\s*(\S+)")


def ring_width(rules: dict) -> int:
    """Narrowest tap ring that carries a row of contacts all round, in nm."""
    return rules["licon"] + 2 * rules["diff_licon_enclosure_end"]


def nm(um: float) -> int:
    value = round(um * 1000)
    if abs(um * 1000 - value) > 1e-6:
        raise RuleError(f"{um:g} um is not a whole number of nanometres")
    return int(value)


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    rules: dict = field(repr=False)

    @property
    def models(self) -> Path:
        return self.root / self.name / "libs.tech/combined/sky130.lib.spice"

    @property
    def magicrc(self) -> Path:
        return self.root / self.name / "libs.tech/magic/sky130A.magicrc"

    @cached_property
    def bins(self) -> dict:
        source = self.models.parent / "continuous/models_fet.spice"
        if not source.is_file():
            raise KitError(f"kit {self.name}: model file {source} not found")
        found = {}
        for model, lmin, lmax, wmin, wmax in BIN_PATTERN.findall(source.read_text()):
            found.setdefault(model, []).append(tuple(round(float(v) * 1e9) for v in (lmin, lmax, wmin, wmax)))
        missing = [spec["model"] for spec in MOS_DEVICES.values() if spec["model"] not in found]
        if missing:
            raise KitError(f"kit {self.name}: no model bins for {', '.join(missing)} in {source}")
        return found

    def on_grid(self, um: float, what: str) -> int:
        grid = self.rules["grid"]
        steps = um * 1000 / grid
        if abs(steps - round(steps)) > 1e-6:
            raise RuleError(f"{what} = {um:g} um is off the {grid} nm grid")
        return round(steps) * grid

    def check_mos(self, device: str, width: float, length: float) -> tuple[int, int]:
        if device not in MOS_DEVICES:
            raise KitError(f"unknown device {device!r}; this kit draws {', '.join(sorted(MOS_DEVICES))}")
        w, l = self.on_grid(width, f"{device} W"), self.on_grid(length, f"{device} L")
        if l < self.rules["poly_width"]:
            raise RuleError(f"{device} L = {length:g} um is under the poly width rule of 0.15 um")
        if w < self.rules["diff_width"]:
            raise RuleError(f"{device} W = {width:g} um is under the diffusion width rule of 0.15 um")
        model = MOS_DEVICES[device]["model"]
        if not any(lmin <= l < lmax and wmin <= w < wmax for lmin, lmax, wmin, wmax in self.bins.get(model, [])):
            raise RuleError(f"{device} W = {width:g} um L = {length:g} um has no model bin in {self.name}")
        return w, l


def load_kit(name: str = "sky130A", pdk_root: str | os.PathLike | None = None) -> Kit:
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; known kits: {', '.join(sorted(KITS))}")
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(f"kit {name}: PDK_ROOT is not set")
    root = Path(root)
    if not (root / name).is_dir():
        raise KitError(f"kit {name} not found under PDK_ROOT={root}")
    return Kit(name, root, KITS[name])
