# ------------------------------------------------------------------------------
# test_figures.py : datasheet table of rows at three corners
# ------------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import figures  # noqa: E402

LIMITS = """
[[spec]]
name   = "gain"
figure = "ac.gain_db"
min    = 39.0
max    = 40.5
unit   = "dB"

[[spec]]
name   = "noise"
figure = "noise.vin_uv"
max    = 5
unit   = "uVrms"
"""

OWN = """
include = "{limits}"

[[spec]]
name   = "margin"
figure = "margin.least_mv"
min    = 50
unit   = "mV"

[[spec]]
name    = "sense"
figure  = "dda.ratio"
min     = 0.33
stretch = true

[[spec]]
name   = "slack"
figure = "flow.slack_ns"
min    = 0
unit   = "ns"
"""


def make_run(tmp_path, values, items=None, notes=()):
    (tmp_path / "limits.toml").write_text(LIMITS)
    config = tmp_path / "own.toml"
    config.write_text(OWN.format(limits=tmp_path / "limits.toml"))
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},u,schematic" for row, where, value in values]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    if items is None:
        items = [{"name": name, "status": "pass"} for name in ("gain", "noise", "margin", "slack")]
    report = {"checks": {"spec": {"items": items, "notes": list(notes)}}}
    (folder / "report.json").write_text(json.dumps(report))
    return config, folder


def full_values(**changes):
    values = {("gain", "tt"): 39.9, ("gain", "ss_cold"): 39.8, ("gain", "ff_hot"): 40.0,
              ("noise", "tt"): 2.5, ("noise", "ss_cold"): 2.6, ("noise", "ff_hot"): 2.7,
              ("margin", "tt temp=0 vdd=1.62"): 90.0, ("margin", "ss_cold temp=0 vdd=1.62"): 80.0,
              ("margin", "ff_hot temp=0 vdd=1.62"): 70.0,
              ("sense", "tt"): 0.4, ("sense", "ss_cold"): 0.3, ("sense", "ff_hot"): 0.5,
              ("slack", "tt"): 8.9}
    values.update(changes)
    return [(row, where, value) for (row, where), value in values.items()]


def by_name(lines):
    return {cells[0]: cells for cells in lines}


# ------------------------------------------------------------------------------
# Worst figure
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[39.2, 40.4], [40.4, 39.2]])
def test_range_row_takes_least_margin_in_either_order(values):
    entry = {"name": "gain", "min": 39.0, "max": 40.5}
    assert figures.worst(values, entry) == 40.4


@pytest.mark.parametrize("values", [[2.0, 4.0], [4.0, 2.0]])
def test_upper_limit_takes_the_largest(values):
    assert figures.worst(values, {"name": "noise", "max": 5}) == 4.0


@pytest.mark.parametrize("values", [[60.0, 90.0], [90.0, 60.0]])
def test_lower_limit_takes_the_smallest(values):
    assert figures.worst(values, {"name": "margin", "min": 50}) == 60.0


def test_row_without_limit_fails():
    with pytest.raises(figures.FiguresError):
        figures.worst([1.0], {"name": "bare"})


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def test_each_corner_has_its_own_worst(tmp_path):
    values = full_values() + [("gain", "tt temp=70", 40.3), ("noise", "ff_hot temp=0", 2.2)]
    config, folder = make_run(tmp_path, values, notes=["stretch row sense, missed: 0.3 (at least 0.33)"])
    rows = by_name(figures.table_rows(config, folder))
    assert list(rows) == ["gain", "noise", "margin", "sense", "slack"]
    assert rows["gain"][1:5] == ["39 to 40.5 dB", "40.3", "39.8", "40"]
    assert rows["noise"][2:5] == ["2.5", "2.6", "2.7"]
    assert rows["margin"][2:5] == ["90", "80", "70"]


def test_one_run_bench_and_sources(tmp_path):
    config, folder = make_run(tmp_path, full_values(), notes=["stretch row sense, met: 0.4"])
    rows = by_name(figures.table_rows(config, folder))
    assert rows["slack"][2:5] == ["8.9 (one run)", "", ""]
    assert rows["slack"][5] == "routed"
    assert rows["gain"][5] == "extracted core"


def test_statuses_from_items_notes_and_pending(tmp_path):
    items = [{"name": "gain", "status": "fail"}, {"name": "noise", "status": "pass"},
             {"name": "margin", "status": "fail"}, {"name": "slack", "status": "pass"}]
    config, folder = make_run(tmp_path, full_values(), items=items,
                              notes=["stretch row sense, missed: 0.3 (at least 0.33)"])
    rows = by_name(figures.table_rows(config, folder, pending={"gain"}))
    assert rows["gain"][6] == "unmet, listed in signoff/pending"
    assert rows["margin"][6] == "unmet"
    assert rows["noise"][6] == "met"
    assert rows["sense"][6] == "stretch, unmet"


def test_pending_file_keys(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open rows\nmaplead:spec:restore_full_gain   unmet after three attempts\n"
                    "maplead:spec:restore_early_thd   unmet\nlead_off   not built\n")
    assert figures.pending_rows(path) == {"restore_full_gain", "restore_early_thd"}


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_missing_report_fails(tmp_path):
    config, folder = make_run(tmp_path, full_values())
    (folder / "report.json").unlink()
    with pytest.raises(figures.FiguresError):
        figures.table_rows(config, folder)


def test_garbled_value_fails(tmp_path):
    config, folder = make_run(tmp_path, full_values())
    path = folder / "spec" / "values.csv"
    path.write_text(path.read_text().replace("2.6", "two point six"))
    with pytest.raises(figures.FiguresError):
        figures.table_rows(config, folder)


def test_row_without_figure_fails(tmp_path):
    values = [value for value in full_values() if value[0] != "noise"]
    config, folder = make_run(tmp_path, values, notes=["stretch row sense, met: 0.4"])
    with pytest.raises(figures.FiguresError):
        figures.table_rows(config, folder)


def test_row_without_status_fails(tmp_path):
    config, folder = make_run(tmp_path, full_values())
    with pytest.raises(figures.FiguresError):
        figures.table_rows(config, folder)


def test_unknown_corner_fails(tmp_path):
    config, folder = make_run(tmp_path, full_values() + [("noise", "fs_warm", 2.0)],
                              notes=["stretch row sense, met: 0.4"])
    with pytest.raises(figures.FiguresError):
        figures.table_rows(config, folder)


def test_command_line_fails_on_bad_pair(tmp_path):
    config, folder = make_run(tmp_path, full_values(), notes=["stretch row sense, met: 0.4"])
    pending = tmp_path / "pending"
    pending.write_text("")
    out = tmp_path / "table.rst"
    assert figures.main(["--run", "a run", "--out", str(out), "--pending", str(pending), str(config)]) == 1
    assert figures.main(["--run", "a run", "--out", str(out), "--pending", str(pending),
                         f"{config}={folder}"]) == 0
    assert "Generated by doc/figures.py from a run" in out.read_text()


def test_number_format():
    assert figures.number(286779.67) == "286,780"
    assert figures.number(0.0608) == "0.0608"
    assert figures.number(-82.153) == "-82.15"
