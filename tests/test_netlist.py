import re
from collections import Counter

import pytest

from asaku import netlist
from asaku.design import QUAD_DEVICES

PORTS = ["d1", "d2", "vsp", "x", "inp", "inn", "vbc", "rst", "vss"]
MIM = "sky130_fd_pr__cap_mim_m3_1"


def instances(text):
    """Instance lines as (name, nodes, model, parameters, line)."""
    found = []
    for line in text.splitlines():
        if line[:1].upper() != "X":
            continue
        words = [token for token in line.split() if "=" not in token]
        parameters = dict(token.split("=", 1) for token in line.split() if "=" in token)
        found.append((words[0][1:], words[1:-1], words[-1], parameters, line))
    return found


def device_of(instance):
    return instance.split("_")[0]


@pytest.fixture(params=["design", "resized"])
def point(request):
    return request.getfixturevalue(request.param)


@pytest.fixture
def rendered(point):
    return netlist.render(point, "fgquad")


def test_resized_point_differs(design, resized):
    for name in QUAD_DEVICES:
        assert (resized[name].w, resized[name].l) != (design[name].w, design[name].l), name
    assert resized["M1"].fingers != design["M1"].fingers


def test_subcircuit_ports(rendered):
    headers = [line.split() for line in rendered.splitlines() if line.lower().startswith(".subckt")]
    assert headers == [[".subckt", "fgquad", *PORTS]]


def test_instance_sizes(point, rendered):
    for name, nodes, model, parameters, line in instances(rendered):
        device = point[device_of(name)]
        assert model == device.model, line
        assert float(parameters["W"]) == device.w, line
        assert float(parameters["L"]) == device.l, line


def test_instance_counts(point, rendered):
    counts = Counter(device_of(name) for name, *_ in instances(rendered))
    assert counts == {name: point[name].fingers for name in QUAD_DEVICES}


def test_no_multiplier(rendered):
    for *_, line in instances(rendered):
        assert not re.search(r"\bm\s*=", line, re.IGNORECASE), line


def test_mim_floating_gate_first(rendered):
    mims = [(name, nodes) for name, nodes, model, *_ in instances(rendered) if model == MIM]
    assert len(mims) == 4
    for name, nodes in mims:
        assert nodes[0] == "fg" + name[-1], name
