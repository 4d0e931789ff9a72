import math

import pytest

from asaku import compare, pending
from asaku.compare import Row

from test_equations import figure


# tolerances at and just past their limits

@pytest.mark.parametrize("kind, hand, simulated, holds", [
    ("gm", 104.99, 100.0, True),
    ("gm", 105.01, 100.0, False),
    ("gm", 94.99, 100.0, False),
    ("current", 28.279, 28.0, True),
    ("current", 28.281, 28.0, False),
    ("cmrr", 61.49, 60.0, True),
    ("cmrr", 58.49, 60.0, False),
    ("gain", 20.49, 20.0, True),
    ("gain", 19.49, 20.0, False),
    ("vbc", 0.2099, 0.2, True),
    ("vbc", 0.2101, 0.2, False),
    ("headroom", 0.7699, 0.76, True),
    ("headroom", 0.7501, 0.76, True),
    ("headroom", 0.7499, 0.76, False),
    # small errors: the absolute 0.3 point holds where 15% would not
    ("mirror_error", 0.3, 0.0, True),
    ("mirror_error", 0.31, 0.0, False),
    ("mirror_error", 11.49, 10.0, True),
    ("mirror_error", 11.51, 10.0, False),
])
def test_tolerance_edges(kind, hand, simulated, holds):
    assert Row(kind, "tt", hand, simulated, "").holds is holds


@pytest.mark.parametrize("simulated, holds", [(6.5, True), (1e-9, True), (-6.5, False), (0.0, False)])
def test_sign_holds_only_for_the_same_sense(simulated, holds):
    assert Row("sign", "tt", 1.0, simulated, "").holds is holds


def test_every_kind_has_a_unit():
    assert set(compare.TOLERANCE) == set(compare.UNITS)


@pytest.mark.parametrize("hand, simulated", [(math.nan, 1.0), (1.0, math.nan), (math.inf, 1.0)])
def test_not_a_number_never_holds(hand, simulated):
    assert not Row("gm", "tt", hand, simulated, "").holds


def test_key_names_kind_and_point():
    assert Row("bandwidth", "ff_hot", 1, 1, "").key == "asaku:compare:bandwidth:ff_hot"


# worst corners, both orders

def simulated(values, field):
    return {name: {field: value} for name, value in values.items()}


@pytest.mark.parametrize("order", [("ss_hot", "ff_hot"), ("ff_hot", "ss_hot")])
def test_worst_bandwidth_same_corner(order):
    hand = {name: figure(name, bw_mhz={"ss_hot": 25.0, "ff_hot": 30.0}[name], adm_db=14.0) for name in order}
    bench = {name: {"bw_mhz": {"ss_hot": 27.0, "ff_hot": 33.0}[name], "adm_db": 20.0} for name in order}
    row = [r for r in compare.worst_rows(hand, bench) if r.kind == "worst_bandwidth"][0]
    assert row.holds and row.note == "equations ss_hot, ngspice ss_hot"


@pytest.mark.parametrize("order", [("ss_hot", "ff_hot"), ("ff_hot", "ss_hot")])
def test_worst_bandwidth_other_corner_misses(order):
    # the equations pick ss_hot, where ngspice reads 10% above its own worst at ff_hot
    hand = {name: figure(name, bw_mhz={"ss_hot": 25.0, "ff_hot": 30.0}[name], adm_db=14.0) for name in order}
    bench = {name: {"bw_mhz": {"ss_hot": 33.0, "ff_hot": 30.0}[name], "adm_db": 20.0} for name in order}
    row = [r for r in compare.worst_rows(hand, bench) if r.kind == "worst_bandwidth"][0]
    assert not row.holds and "ngspice ff_hot" in row.note


def test_worst_gain_near_tie_holds():
    # ngspice puts fs_hot 0.4 dB under ff_hot once each corner's w_in is added: a tie within 0.5 dB
    hand = {"ff_hot": figure("ff_hot", adm_db=12.5, w_in_dm=0.5), "fs_hot": figure("fs_hot", adm_db=12.9, w_in_dm=0.5)}
    bench = {"ff_hot": {"adm_db": 19.0, "bw_mhz": 30.0}, "fs_hot": {"adm_db": 18.6, "bw_mhz": 30.0}}
    row = [r for r in compare.worst_rows(hand, bench) if r.kind == "worst_gain"][0]
    assert row.holds
    assert row.simulated == pytest.approx(18.6 + 20 * math.log10(0.5))


# pending rows

def test_key_holds_only_when_every_row_does():
    rows = [Row("vbc", "tt:0.35", 1.0, 1.0, ""), Row("vbc", "tt:0.35", 1.0, 2.0, "")]
    assert compare.results(rows) == {"asaku:compare:vbc:tt:0.35": False}


def test_verdict_sorts_misses_and_stale_rows():
    results = {"asaku:compare:gm:tt": False, "asaku:compare:gm:ff_hot": False, "asaku:compare:rout:tt": True}
    listed = {"asaku:compare:gm:ff_hot", "asaku:compare:rout:tt", "asaku:compare:gone:tt", "fgamp:spec:cmrr"}
    unlisted, stale = pending.verdict(results, listed, "asaku:compare:")
    assert unlisted == ["asaku:compare:gm:tt"]
    assert stale == ["asaku:compare:gone:tt", "asaku:compare:rout:tt"]


def test_pending_keys(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# a heading\n\nasaku:compare:gm:tt   reason words\n  fgamp:spec:cmrr  more\n")
    assert pending.keys(path) == {"asaku:compare:gm:tt", "fgamp:spec:cmrr"}


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="cannot read"):
        pending.keys(tmp_path / "pending")


def test_garbled_pending_list_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_bytes(b"\xff\xfe\x00garbled")
    with pytest.raises(pending.PendingError, match="not UTF-8"):
        pending.keys(path)


def test_command_without_design_fails(tmp_path, capsys):
    assert compare.main(["--design", str(tmp_path / "none.toml"), "--out", str(tmp_path)]) == 2
    assert "cannot read the design point" in capsys.readouterr().err


def test_table_marks_misses():
    text = compare.table([Row("gm", "tt", 100.0, 100.0, "block1/tt"), Row("gm", "ff_hot", 150.0, 100.0, "block1/ff_hot")])
    assert "| gm | tt | 100 | 100 | +0 | 5% | holds | block1/tt |" in text
    assert "| miss |" in text.splitlines()[-1]


# worst corners of the loop, both orders

@pytest.mark.parametrize("order", [("sf_hot", "ff_hot"), ("ff_hot", "sf_hot")])
def test_worst_vbc_low_and_high(order):
    low = {"sf_hot": 0.16, "ff_hot": 0.17}
    high = {"sf_hot": 0.85, "ff_hot": 0.84}
    hand = {name: figure(name, vbc_v={(0.625, 0.8): low[name], (0.625, 0.35): high[name]}) for name in order}
    bench = {name: {"cmrr_db": 60.0, "vbc_cm080_v": low[name] + 0.001, "vbc_cm035_v": high[name]} for name in order}
    cmrr, bottom, top = compare.worst_loop_rows(hand, bench)
    assert bottom.note == "equations sf_hot, ngspice sf_hot" and bottom.holds
    assert top.note == "equations sf_hot, ngspice sf_hot" and top.holds
    assert bottom.key != top.key


def test_worst_rows_need_the_same_corners():
    hand = {"tt": figure("tt"), "ff_hot": figure("ff_hot")}
    with pytest.raises(compare.CompareError, match="different corners"):
        compare.worst_row("worst_cmrr", hand, {"tt": 60.0}, lambda f: f.cmrr_db)


@pytest.mark.parametrize("text", ["0", "4", "-1"])
def test_jobs_outside_the_machine_rule_fail(text, capsys):
    with pytest.raises(SystemExit) as caught:
        compare.main(["--jobs", text])
    assert caught.value.code == 2
    assert "between 1 and 3" in capsys.readouterr().err
