import re
from pathlib import Path

import pytest

from asaku import design as design_module
from asaku import benches, netlist, spice
from asaku.layout import junctions

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "fgquad.spice"


def extracted_devices():
    """(model, terminals, {parameter: value}) of every transistor Magic extracted from fgquad."""
    assert EXTRACTED.is_file(), "build/extracted/fgquad.spice is missing: run make extract"
    found = []
    for line in EXTRACTED.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X") and len(words) > 5 and "fet" in words[5]:
            nets = {word.split("__")[0] for word in words[1:5]}
            values = {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", line)}
            found.append((words[5].removeprefix("sky130_fd_pr__"), nets, values))
    return found


def test_quad_unit_and_switch_as_magic_extracts_them(design):
    found = extracted_devices()
    for name in ("M1", "S1"):
        device, drawn = design[name], junctions.of(design[name])
        matched = [values for kind, nets, values in found if kind == device.type and nets != {"vss"}
                   and (values["w"], values["l"]) == pytest.approx((device.w, device.l))]
        assert matched, f"no {device.type} {device.w}/{device.l} in the extraction"
        for values in matched:
            assert (values["ad"], values["as"], values["pd"], values["ps"]) == pytest.approx(
                (drawn["ad"], drawn["as"], drawn["pd"], drawn["ps"]), abs=1e-6)


def test_finger_rule():
    # end diffusion of 0.29 um, and 0.33 um where the strips pass the gate pad
    assert junctions.finger(3.5, 1.0) == {"ad": 1.015, "as": 1.015, "pd": 7.58, "ps": 7.58}
    assert junctions.finger(0.42, 0.5, strips_pass_gate=True) == {"ad": 0.1386, "as": 0.1386, "pd": 1.5, "ps": 1.5}
    assert junctions.finger(8.0, 1.0)["ad"] == pytest.approx(2 * junctions.finger(4.0, 1.0)["ad"])


def test_every_transistor_of_the_netlists_carries_its_junctions(design):
    for cell in ("fgquad", "fgamp"):
        text = netlist.render(design, cell)
        lines = [line for line in text.splitlines() if netlist.FET_LINE.match(line)]
        assert lines
        for line in lines:
            name = re.sub(r"_\d+$", "", line.split()[0][1:])
            assert junctions.text(junctions.of(design[name])) in line


def test_bench_copy_of_the_switch_carries_the_switch_junctions(design):
    point = netlist.render_point(design)
    drawn = junctions.of(design["S1"])
    for name, value in drawn.items():
        assert f"sw_{name}={value:g}" in point


@pytest.mark.parametrize("line, named", [
    ("XM1_1 d g s b sky130_fd_pr__nfet_01v8_lvt W=3.5 L=1", "XM1_1 (ad, as, pd, ps)"),
    ("XM1_1 d g s b sky130_fd_pr__nfet_01v8_lvt W=3.5 L=1 ad=0 as=1 pd=7 ps=7", "XM1_1 (ad)"),
    ("XM3_1 d g s b sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1 as=1 pd=8 ps=0.0", "XM3_1 (ps)"),
    ("Xsw d g s b sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=garbled as=1 pd=1 ps=1", "Xsw (ad)"),
    ("XMIP_1 d g s b sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.1 AS=0.1 PD=1 PS=-1", "XMIP_1 (ps)"),
])
def test_zero_or_missing_junctions_refused_by_name(line, named):
    with pytest.raises(design_module.DesignError, match=re.escape(named)):
        netlist.check_junctions(f"* deck\n{line}\n.end\n", "deck")


def test_junctions_given_pass():
    text = ("XM1_1 d g s b sky130_fd_pr__nfet_01v8_lvt W=3.5 L=1 ad=1.015 as=1.015 pd=7.58 ps=7.58\n"
            "Xsw sw g sw vss sky130_fd_pr__nfet_01v8 W={sw_w} L={sw_l} ad={sw_ad} as={sw_as} pd={sw_pd} ps={sw_ps}\n"
            "XRX x vref vss sky130_fd_pr__res_xhigh_po_0p35 l=13.5\n")
    assert netlist.check_junctions(text, "deck") == text


def test_rendered_transistor_without_junctions_refused(design, monkeypatch):
    monkeypatch.setattr(junctions, "of", lambda device: {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
    with pytest.raises(design_module.DesignError, match=r"fgquad.spice.j2: no drawn junctions on XM1_1 .*XS2"):
        netlist.render(design, "fgquad")


def test_bench_deck_with_a_bare_transistor_refused(tmp_path):
    deck = (benches.BENCHES / "smallsig.sp").read_text()
    bare = re.sub(r" ad=\{sw_ad\} as=\{sw_as\} pd=\{sw_pd\} ps=\{sw_ps\}", "", deck)
    assert bare != deck
    (tmp_path / "smallsig.sp").write_text(bare)
    point = ROOT / "build" / "spice" / "fgamp_point.spice"
    netlist_path = ROOT / "build" / "spice" / "fgamp.spice"
    with pytest.raises(design_module.DesignError, match=r"smallsig.sp: no drawn junctions on Xsw \(ad, as, pd, ps\)"):
        benches.render("smallsig", spice.corner("tt"), netlist_path, point, folder=tmp_path)
    assert "Xsw" in benches.render("smallsig", spice.corner("tt"), netlist_path, point)
