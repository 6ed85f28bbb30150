import re

import pytest

from aralia.kit import KitError, RuleError, load_kit

# LOADING


def test_load_kit_finds_models_and_magicrc(kit):
    assert kit.name == "sky130A"
    assert kit.models.is_file()
    assert kit.magicrc.is_file()
    assert "pshort_model" in kit.bins and "nshort_model" in kit.bins


def test_unknown_kit_is_named():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        load_kit("nokit")


def test_unknown_kit_fails_before_looking_at_pdk_root(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        load_kit("nokit", tmp_path / "absent")


def test_pdk_root_without_the_kit(tmp_path):
    with pytest.raises(KitError, match=f"sky130A not found under PDK_ROOT={re.escape(str(tmp_path))}"):
        load_kit("sky130A", tmp_path)


def test_pdk_root_from_the_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=re.escape(str(tmp_path))):
        load_kit()


def test_unset_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        load_kit()


def test_kit_without_model_file(tmp_path):
    (tmp_path / "sky130A").mkdir()
    kit = load_kit("sky130A", tmp_path)
    with pytest.raises(KitError, match="models_fet.spice not found"):
        kit.check_mos("nfet_01v8", 0.42, 0.15)


def test_kit_with_garbled_model_file(tmp_path):
    source = tmp_path / "sky130A/libs.tech/combined/continuous/models_fet.spice"
    source.parent.mkdir(parents=True)
    source.write_text(".model pshort_model.0 pmos\n+ lmin = garbled\n")
    kit = load_kit("sky130A", tmp_path)
    with pytest.raises(KitError, match="models_fet.spice"):
        kit.check_mos("pfet_01v8", 0.42, 0.15)


# DEVICE SIZES


@pytest.mark.parametrize("device, width, length, expected", [
    ("nfet_01v8", 0.42, 0.15, (420, 150)),
    ("pfet_01v8", 0.42, 0.15, (420, 150)),
    ("pfet_01v8", 0.84, 0.5, (840, 500)),
    ("nfet_01v8", 0.545, 0.175, (545, 175)),
    ("nfet_01v8", 0.55, 0.18, (550, 180)),
    ("pfet_01v8", 1.0, 20.195, (1000, 20195)),
])
def test_sizes_inside_a_bin_pass(kit, device, width, length, expected):
    assert kit.check_mos(device, width, length) == expected


@pytest.mark.parametrize("device, width, length, error, message", [
    ("nfet_01v8", 0.1, 0.15, RuleError, r"W = 0.1 um is under the diffusion width rule"),
    ("nfet_01v8", 0.145, 0.15, RuleError, r"W = 0.145 um is under the diffusion width rule"),
    ("pfet_01v8", 0.42, 0.1, RuleError, r"L = 0.1 um is under the poly width rule"),
    ("pfet_01v8", 0.42, 0.145, RuleError, r"L = 0.145 um is under the poly width rule"),
    ("nfet_01v8", 0.15, 0.15, RuleError, r"W = 0.15 um L = 0.15 um has no model bin"),
    ("pfet_01v8", 0.36, 0.15, RuleError, r"W = 0.36 um L = 0.15 um has no model bin"),
    ("pfet_01v8", 0.415, 0.15, RuleError, r"W = 0.415 um L = 0.15 um has no model bin"),
    ("nfet_01v8", 0.42, 20.2, RuleError, r"W = 0.42 um L = 20.2 um has no model bin"),
    ("nfet_01v8", 0.4213, 0.15, RuleError, r"W = 0.4213 um is off the 5 nm grid"),
    ("nfet_01v8", 0.42, 0.1513, RuleError, r"L = 0.1513 um is off the 5 nm grid"),
    ("nodevice", 0.42, 0.15, KitError, r"unknown device 'nodevice'"),
])
def test_sizes_outside_the_rules_fail(kit, device, width, length, error, message):
    with pytest.raises(error, match=message):
        kit.check_mos(device, width, length)


def test_bins_start_at_the_smallest_device(kit):
    pfet = kit.bins["pshort_model"]
    assert min(w0 for _, _, w0, _ in pfet) == 420
    assert min(l0 for l0, _, _, _ in pfet) == 150
