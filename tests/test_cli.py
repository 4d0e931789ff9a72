import subprocess
import sys
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parent.parent


def build(design, out):
    return subprocess.run(
        [sys.executable, "-m", "asaku", "build", design, "--out", str(out)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


def test_broken_point_fails(tmp_path):
    result = build("tests/cases/design_missing_key.toml", tmp_path)
    assert result.returncode != 0
    assert "tests/cases/design_missing_key.toml [device.M2]: missing key 'l'" in result.stderr
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "gds" / "fgquad.gds").exists()


def test_committed_point_builds(tmp_path):
    result = build("designs/fgamp.toml", tmp_path)
    assert result.returncode == 0, result.stderr
    assert ".subckt fgquad" in (tmp_path / "spice" / "fgquad.spice").read_text()
    assert ".subckt fgamp " in (tmp_path / "spice" / "fgamp.spice").read_text()
    assert (tmp_path / "xschem" / "fgamp.svg").is_file()
    layout = kdb.Layout()
    layout.read(str(tmp_path / "gds" / "fgquad.gds"))
    assert layout.top_cell().name == "fgquad"


def test_narrow_unit_finger_fails_cleanly(tmp_path):
    # loads, but leaves no room for the five met2 tracks over a row
    point = (ROOT / "designs" / "fgamp.toml").read_text().replace("w = 3.5", "w = 1.0")
    path = tmp_path / "narrow.toml"
    path.write_text(point)
    result = build(str(path), tmp_path / "out")
    assert result.returncode != 0
    assert "too narrow for the five tracks" in result.stderr
    assert "Traceback" not in result.stderr
