# window comparator post script: trip points, preset levels and supply current

from pathlib import Path

import numpy as np
import pytest

from benches import vwin_post
from benches.measure import read_table

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
STEP = 0.5e-3
SLOPE = 5e-3


def step_up(x, trip):
    """0 to VDD through VDD/2 at trip, over SLOPE volts of sweep."""
    return VDD * np.clip((x - trip) / SLOPE + 0.5, 0, 1)


def table(under_trip=0.3, over_trip=0.9, vmid=0.6, vlow=0.4, stop=1.26, vdd=VDD):
    x = np.arange(0, stop + STEP / 2, STEP)
    return {
        "v-sweep": x,
        "v(under)": vdd - step_up(x, under_trip) * vdd / VDD,
        "v(over)": step_up(x, over_trip) * vdd / VDD,
        "v(vmid)": np.full_like(x, vmid),
        "v(vlow)": np.full_like(x, vlow),
        "i(vdd)": -(40e-6 + 10e-6 * x),
    }


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" " + " ".join(names)] + [" " + " ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_trip_points_and_levels():
    result = vwin_post.figures(table(), VDD)
    assert result["under_trip_frac"] == pytest.approx(0.25, abs=1e-4)
    assert result["over_trip_frac"] == pytest.approx(0.75, abs=1e-4)
    assert result["vmid_frac"] == pytest.approx(0.5, abs=1e-6)
    assert result["vlow_frac"] == pytest.approx(0.4 / 1.2, abs=1e-6)


def test_supply_current_is_taken_at_mid_supply_and_positive():
    result = vwin_post.figures(table(), VDD)
    assert result["vwin_idd_ua"] == pytest.approx(46.0, abs=1e-3)
    assert result["vwin_power_uw"] == pytest.approx(46.0 * 1.2, abs=1e-3)


def test_fractions_follow_the_supply():
    vdd = 1.14
    result = vwin_post.figures(table(under_trip=0.285, over_trip=0.855, vmid=0.57, vdd=vdd), vdd)
    assert result["under_trip_frac"] == pytest.approx(0.25, abs=1e-4)
    assert result["over_trip_frac"] == pytest.approx(0.75, abs=1e-4)
    assert result["vmid_frac"] == pytest.approx(0.5, abs=1e-6)
    assert result["vwin_idd_ua"] == pytest.approx(45.7, abs=1e-3)


def test_sweep_beyond_the_supply_is_left_out():
    columns = table()
    columns["v(vmid)"] = np.where(columns["v-sweep"] > VDD + 1e-6, 1.2, 0.6)
    columns["v(over)"] = np.where(columns["v-sweep"] > 1.23, 0.0, columns["v(over)"])
    result = vwin_post.figures(columns, VDD)
    assert result["vmid_frac"] == pytest.approx(0.5, abs=1e-6)
    assert result["over_trip_frac"] == pytest.approx(0.75, abs=1e-4)


@pytest.mark.parametrize(
    "change",
    [
        lambda c: c.update({"v(under)": VDD - c["v(under)"]}),
        lambda c: c.update({"v(over)": VDD - c["v(over)"]}),
        lambda c: c.update({"v(under)": c["v(over)"], "v(over)": c["v(under)"]}),
        lambda c: c.update({"v(under)": np.full_like(c["v-sweep"], VDD)}),
        lambda c: c.update({"v(over)": step_up(c["v-sweep"], 1.23)}),
        lambda c: c.update({"v(over)": np.maximum(c["v(over)"], step_up(c["v-sweep"], 0.5) - step_up(c["v-sweep"], 0.6))}),
    ],
    ids=["under rises", "over falls", "outputs swapped", "under never trips", "over trips above vdd",
         "over trips twice"],
)
def test_wrong_comparator_fails(change):
    columns = table()
    change(columns)
    with pytest.raises(vwin_post.MeasureError):
        vwin_post.figures(columns, VDD)


@pytest.mark.parametrize("name", ["v(under)", "v(over)", "v(vmid)", "v(vlow)", "i(vdd)"])
def test_missing_column_fails(name):
    columns = table()
    del columns[name]
    with pytest.raises(vwin_post.MeasureError, match="no column"):
        vwin_post.figures(columns, VDD)


def test_sweep_short_of_mid_supply_fails():
    with pytest.raises(vwin_post.MeasureError):
        vwin_post.figures(table(under_trip=0.2, over_trip=0.4, stop=0.5), VDD)


def test_falling_sweep_fails():
    columns = {name: values[::-1] for name, values in table().items()}
    with pytest.raises(vwin_post.MeasureError):
        vwin_post.figures(columns, VDD)


def test_recorded_sweep():
    # every fifth point of the vwin bench's sweep, schematic at tt, 1.2 V and 27 C
    result = vwin_post.figures(read_table(CASES / "vwin_dc_tt.txt"), VDD)
    assert result["under_trip_frac"] == pytest.approx(0.2594, abs=1e-4)
    assert result["over_trip_frac"] == pytest.approx(0.7406, abs=1e-4)
    assert result["vmid_frac"] == pytest.approx(0.5011, abs=1e-4)
    assert result["vlow_frac"] == pytest.approx(0.3303, abs=1e-4)
    assert result["vwin_idd_ua"] == pytest.approx(41.408, abs=1e-3)


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "vwin_dc.txt", table())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert vwin_post.main() == 0
    assert capsys.readouterr().out.splitlines() == [
        "under_trip_frac = 0.2500",
        "over_trip_frac = 0.7500",
        "vmid_frac = 0.5000",
        "vlow_frac = 0.3333",
        "vwin_idd_ua = 46.000",
        "vwin_power_uw = 55.20",
    ]


@pytest.mark.parametrize(
    "text",
    ["", " v-sweep v(under) v(over) v(vmid) v(vlow) i(vdd)\n", " v-sweep v(under)\n 0 one\n"],
    ids=["empty", "header only", "non-numeric"],
)
def test_main_fails_on_a_garbled_file(tmp_path, monkeypatch, text):
    (tmp_path / "vwin_dc.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert vwin_post.main() == 1


def test_main_fails_without_the_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert vwin_post.main() == 1


@pytest.mark.parametrize("vdd", [None, "", "1.2 V", "0"])
def test_main_fails_without_a_supply(tmp_path, monkeypatch, vdd):
    write(tmp_path / "vwin_dc.txt", table())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    assert vwin_post.main() == 1
