import cmath
import math
from pathlib import Path

import numpy
import pytest

from asaku import benches, crosscheck, design as design_module, netlist, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
# sine.dat of benches/sine.sp at tt, common mode (amp_cm=10m, amp_dm=0), step=2u
FIXED = CASES / "crosscheck_sine_cm.dat"
OMEGA = 2 * math.pi * crosscheck.FREQUENCY
# smallsig at tt
HELD = {"adm_db": 16.60, "adm_phase_deg": 0.04, "acm_db": -47.72, "acm_phase_deg": -133.57}


def sine_wave(mode, gain, amplitude=0.01, periods=2, points=400):
    """Columns of a sine run with the given complex gain, a drift on both outputs and a sine start at 5 us."""
    time = 105e-6 + numpy.arange(periods * points + 1) / (points * crosscheck.FREQUENCY)
    phase = OMEGA * (time - 5e-6)
    signal = amplitude * numpy.sin(phase)
    response = amplitude * abs(gain) * numpy.sin(phase + cmath.phase(gain))
    drift = 0.7686 + 20.0 * (time - time[0])
    if mode == "dm":
        return {"time": time, "v(inp)": 0.625 + signal / 2, "v(inn)": 0.625 - signal / 2,
                "v(outp)": drift + response / 2, "v(outn)": drift - response / 2}
    return {"time": time, "v(inp)": 0.625 + signal, "v(inn)": 0.625 + signal,
            "v(outp)": drift + response, "v(outn)": drift + response}


def gain_of(figures, name):
    return 10 ** (figures[f"{name}_db"] / 20) * cmath.exp(1j * math.radians(figures[f"{name}_phase_deg"]))


# fit

def test_fit_recovers_amplitude_and_phase_with_drift():
    time = 105e-6 + numpy.arange(2001) * 100e-9
    values = 0.77 + 300.0 * (time - 200e-6) + 41e-6 * numpy.cos(OMEGA * time - math.radians(133.6))
    found = crosscheck.phasor(time, values)
    assert abs(found) == pytest.approx(41e-6, rel=1e-6)
    assert math.degrees(cmath.phase(found)) == pytest.approx(-133.6, abs=1e-4)


def test_fit_of_a_sine_lags_its_cosine():
    time = numpy.arange(1001) * 200e-9
    assert crosscheck.phasor(time, 1e-3 * numpy.sin(OMEGA * time)) == pytest.approx(-1e-3j, abs=1e-12)


@pytest.mark.parametrize("mode, name", [("dm", "adm"), ("cm", "acm")])
def test_gain_from_a_synthetic_run(mode, name):
    gain = gain_of(HELD, name)
    found = crosscheck.sine_figures(sine_wave(mode, gain), mode)
    assert found[f"{name}_db"] == pytest.approx(HELD[f"{name}_db"], abs=1e-6)
    assert found[f"{name}_phase_deg"] == pytest.approx(HELD[f"{name}_phase_deg"], abs=1e-5)


def test_gain_from_the_fixed_file():
    found = crosscheck.sine_figures(crosscheck.read_wave(FIXED), "cm")
    # smallsig reads -47.72 dB and -133.58 degrees at tt; the 2 us step costs a few hundredths
    assert found["acm_db"] == pytest.approx(-47.683, abs=1e-3)
    assert found["acm_phase_deg"] == pytest.approx(-133.44, abs=0.01)


def test_no_input_is_an_error():
    with pytest.raises(crosscheck.CrosscheckError, match="no differential input"):
        crosscheck.sine_figures(sine_wave("cm", gain_of(HELD, "acm")), "dm")


# comparison

@pytest.mark.parametrize("mode, name", [("dm", "adm"), ("cm", "acm")])
@pytest.mark.parametrize("factor, misses", [(1, set()), (2, {"db"}), (-1, {"phase_deg"}), (0.5j, {"db", "phase_deg"})])
def test_factor_of_two_and_sign_flip_are_caught(mode, name, factor, misses):
    found = crosscheck.sine_figures(sine_wave(mode, factor * gain_of(HELD, name)), mode)
    other = {"dm": "cm", "cm": "dm"}[mode]
    fitted = {mode: found, other: HELD}
    rows = crosscheck.transient_rows("tt", HELD, fitted["dm"], fitted["cm"])
    failed = {row.figure.removeprefix(f"{name}_") for row in rows if not row.holds}
    assert failed == misses


@pytest.mark.parametrize("figure, difference, holds", [
    ("adm_db", 0.49, True), ("adm_db", -0.51, False),
    ("acm_db", -0.49, True), ("acm_db", 0.51, False),
    ("acm_phase_deg", 3.3, True), ("acm_phase_deg", -3.5, False),
    ("adm_phase_deg", -3.3, True), ("adm_phase_deg", 3.5, False),
    ("acm_phase_deg", 360 - 3.3, True), ("acm_phase_deg", 180, False),
])
def test_transient_limits(figure, difference, holds):
    fitted = dict(HELD, **{figure: HELD[figure] + difference})
    rows = {row.figure: row for row in crosscheck.transient_rows("tt", HELD, fitted, fitted)}
    assert rows[figure].holds is holds
    assert all(row.holds for name, row in rows.items() if name != figure)


@pytest.mark.parametrize("figure, change, holds", [
    ("ipair_lo_ua", 0.055, True), ("ipair_lo_ua", 0.057, False),
    ("ipair_hi_ua", -0.055, True), ("ipair_hi_ua", -0.057, False),
    ("ipair_dev_pct", 0.19, True), ("ipair_dev_pct", 0.21, False),
])
def test_ramp_limits_are_a_share_of_the_nominal(figure, change, holds):
    default = {"ipair_dev_pct": 0.74, "ipair_lo_ua": 27.93, "ipair_hi_ua": 28.21}
    slow = dict(default, **{figure: default[figure] + change})
    rows = {row.figure: row for row in crosscheck.ramp_rows("tt", default, slow, 28.0)}
    assert rows[figure].holds is holds
    assert all(row.holds for name, row in rows.items() if name != figure)


def test_failed_run_and_missing_figure_never_hold():
    failed = spice.SpiceError("run.log: exit status 1")
    rows = crosscheck.transient_rows("tt", HELD, failed, {"acm_db": -47.72})
    assert [row.holds for row in rows] == [False, False, True, False]
    assert rows[0].error == "run.log: exit status 1"
    assert rows[3].error == "no figure acm_phase_deg"
    report = crosscheck.table(rows, "held reset", "transient")
    assert "| error |" in report and "tt: no figure acm_phase_deg" in report


# data files

@pytest.mark.parametrize("name, message", [
    ("crosscheck_sine_garbled.dat", "line 4: not 5 numbers"),
    ("crosscheck_sine_short_row.dat", "line 7: not 5 numbers"),
    ("crosscheck_sine_no_names.dat", "not the column names"),
])
def test_garbled_data_refused(name, message):
    with pytest.raises(crosscheck.CrosscheckError, match=message):
        crosscheck.read_wave(CASES / name)


def test_missing_data_refused(tmp_path):
    with pytest.raises(crosscheck.CrosscheckError, match="no data file"):
        crosscheck.read_wave(tmp_path / "sine.dat")


def test_lost_lines_refused(tmp_path):
    lines = FIXED.read_text().splitlines()
    path = tmp_path / "sine.dat"
    path.write_text("\n".join(lines[:40] + lines[42:]) + "\n")
    with pytest.raises(crosscheck.CrosscheckError, match="uneven"):
        crosscheck.read_wave(path)


def test_part_of_a_period_refused(tmp_path):
    path = tmp_path / "sine.dat"
    path.write_text("\n".join(FIXED.read_text().splitlines()[:-10]) + "\n")
    with pytest.raises(crosscheck.CrosscheckError, match="not a whole number"):
        crosscheck.sine_figures(crosscheck.read_wave(path), "cm")


def test_missing_netlist_stops_before_any_run(tmp_path, capsys):
    code = crosscheck.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "out")])
    assert code == 2
    assert "none.spice: no such file" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


# against ngspice at tt

@pytest.mark.ngspice
def test_sine_against_smallsig_at_tt(tmp_path):
    point = design_module.load(ROOT / "designs" / "fgamp.toml")
    path = tmp_path / "fgamp.spice"
    netlist.write(point, "fgamp", path)
    point_path = tmp_path / benches.POINT
    netlist.write_point(point, point_path)
    corner = spice.corner("tt", ROOT / spice.LIMITS)
    rows, _ = crosscheck.run_all([corner], path, point_path, tmp_path / "runs", jobs=2, ramp=False)
    print(crosscheck.table(rows, "held reset", "transient"))
    assert all(row.holds for row in rows), [row for row in rows if not row.holds]

    # a factor of 2 or a sign error in acm would miss
    held = {row.figure: row.reference for row in rows}
    fitted = {row.figure: row.value for row in rows}
    doubled = dict(fitted, acm_db=fitted["acm_db"] + 20 * math.log10(2))
    flipped = dict(fitted, acm_phase_deg=fitted["acm_phase_deg"] + 180)
    assert not crosscheck.compare("tt", "acm_db", held, doubled, crosscheck.MAGNITUDE_DB).holds
    assert not crosscheck.compare("tt", "acm_phase_deg", held, flipped, crosscheck.PHASE_DEG, phase=True).holds
