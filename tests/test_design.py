from pathlib import Path

import pytest

from asaku import design as design_module
from asaku.design import DesignError

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases"
DESIGN = HERE.parent / "designs" / "fgamp.toml"


def failure(path, **options):
    with pytest.raises(DesignError) as caught:
        design_module.load(path, **options)
    return str(caught.value)


def test_committed_point_loads(design):
    assert design.kit == "sky130A"
    assert set(design_module.QUAD_DEVICES) <= set(design.devices)


def case(name, *fragments, marks=()):
    return pytest.param(name, fragments, id=name.removesuffix(".toml"), marks=marks)


# broken points and what each message must name
BROKEN = [
    case("design_missing_key.toml", "[device.M2]", "missing key 'l'"),
    case("design_missing_design_key.toml", "[design]", "missing key 'dummies'"),
    case("design_missing_type.toml", "[device.S1]", "missing key 'type'"),
    case("design_missing_entry.toml", "missing device entry [device.S2]"),
    case("design_garbled_value.toml", "[device.M1]", "'w' must be a number", "2.5 um"),
    case("design_negative_size.toml", "[device.Cin1]", "'w' must be a positive number", "-14.0"),
    case("design_zero_size.toml", "[device.Cbc2]", "'l' must be a positive number"),
    case("design_off_grid.toml", "[device.S2]", "'l' = 0.502", "5 nm grid"),
    case("design_width_under.toml", "[device.S1]", "'w' = 0.415", "under 0.42 um for nfet_01v8"),
    case("design_length_under.toml", "[device.M1]", "'l' = 0.345", "under 0.35 um for nfet_01v8_lvt"),
    case("design_fingers_six.toml", "multiple of 4 fingers", "not 6"),
    case("design_ea_missing_key.toml", "[ea]", "missing key 'gbw_mhz'"),
    case("design_ea_swing_reversed.toml", "[ea]", "'out_low_v' must lie below 'out_high_v'"),
    case("design_bias_unknown_mirror.toml", "[bias]", "'mirror' must be one of plain, vds_matched", "'wilson'"),
    case("design_resistor_width.toml", "[device.RCM1]", "fixed at 0.35 um", "not 0.5"),
]


@pytest.mark.parametrize("name, fragments", BROKEN)
def test_broken_point_names_file_and_key(name, fragments):
    path = CASES / name
    message = failure(path)
    assert str(path) in message
    for fragment in fragments:
        assert fragment in message


def test_least_sizes_pass():
    design = design_module.load(CASES / "design_least_sizes.toml")
    assert (design["S1"].type, design["S1"].w) == ("nfet_01v8", 0.42)
    assert (design["M1"].type, design["M1"].l) == ("nfet_01v8_lvt", 0.35)


def test_not_toml():
    path = CASES / "design_not_toml.toml"
    message = failure(path)
    assert str(path) in message
    assert "not valid TOML" in message


def test_missing_file(tmp_path):
    path = tmp_path / "absent.toml"
    message = failure(path)
    assert str(path) in message
    assert "cannot read" in message


def test_binary_file(tmp_path):
    path = tmp_path / "binary.toml"
    path.write_bytes(b"\x00\x06\x00\x02\xff\xfe")
    assert "is not UTF-8 text" in failure(path)


# kit checks

def test_nokit_refused():
    path = CASES / "design_nokit.toml"
    message = failure(path)
    assert str(path) in message
    assert "kit 'nokit' is not a SKY130 kit" in message


def test_nokit_refused_when_installed(tmp_path, monkeypatch):
    # Give the kit a folder under PDK_ROOT so that only the SKY130 check can refuse it.
    (tmp_path / "nokit" / "libs.tech").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    message = failure(CASES / "design_nokit.toml")
    assert "kit 'nokit' is not a SKY130 kit" in message


def test_nokit_refused_without_kit_check():
    message = failure(CASES / "design_nokit.toml", check_kit=False)
    assert "'nokit'" in message


def test_kit_absent_from_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    message = failure(DESIGN)
    assert "kit 'sky130A' is not installed" in message
    assert str(tmp_path) in message


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert "PDK_ROOT is not set" in failure(DESIGN)
