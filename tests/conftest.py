import tomllib
from pathlib import Path

import pytest

from asaku import design as design_module

DESIGN = Path(__file__).resolve().parent.parent / "designs" / "fgamp.toml"

# Every size and count differs from the committed point, and no two capacitors
# or switches match, so that a swap or a fixed value shows.
RESIZED = {
    "design": {"dummies": 2},
    "device": {
        "M1": {"w": 3.0, "l": 0.5, "fingers": 4},
        "M2": {"w": 3.0, "l": 0.5, "fingers": 4},
        "M1r": {"w": 3.0, "l": 0.5, "fingers": 2},
        "M2r": {"w": 3.0, "l": 0.5, "fingers": 2},
        "S1": {"w": 0.6, "l": 0.4},
        "S2": {"w": 0.65, "l": 0.35},
        "Cin1": {"w": 10.0, "l": 12.0},
        "Cin2": {"w": 10.5, "l": 12.5},
        "Cbc1": {"w": 8.0, "l": 9.5},
        "Cbc2": {"w": 8.5, "l": 9.0},
    },
}


def _merge(base, changes):
    for key, value in changes.items():
        if isinstance(value, dict):
            _merge(base.setdefault(key, {}), value)
        else:
            base[key] = value


def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return '"' + value + '"'
    return repr(value)


def _dump(data):
    lines = []

    def table(name, entries):
        lines.append(f"[{name}]")
        nested = {}
        for key, value in entries.items():
            if isinstance(value, dict):
                nested[key] = value
            else:
                lines.append(f"{key} = {_value(value)}")
        lines.append("")
        for key, value in nested.items():
            table(f"{name}.{key}", value)

    for name, entries in data.items():
        table(name, entries)
    return "\n".join(lines)


@pytest.fixture(autouse=True)
def empty_home(tmp_path_factory, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path_factory.mktemp("home")))


@pytest.fixture
def write_variant(tmp_path):
    """Writes the committed point with some entries changed, returns its path."""
    def write(changes, name="variant.toml"):
        data = tomllib.loads(DESIGN.read_text())
        _merge(data, changes)
        path = tmp_path / name
        path.write_text(_dump(data))
        return path
    return write


@pytest.fixture
def design():
    return design_module.load(DESIGN)


@pytest.fixture
def resized(write_variant):
    return design_module.load(write_variant(RESIZED, "resized.toml"))
