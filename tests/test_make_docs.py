"""tools/make_docs.py: tables from a small run with known values, and runs it must refuse."""
import importlib.util
import os

import pytest

SPEC = importlib.util.spec_from_file_location(
    "make_docs", os.path.join(os.path.dirname(__file__), "..", "tools", "make_docs.py"))
docs = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(docs)

CONFIG = """
[[spec]]
name = "split"
about = "Bitline split at sense enable"
min = 60
unit = "mV"

[[spec]]
name = "budget"
about = "Bitline split against the read budget"
min = 120
unit = "mV"

[[spec]]
name = "awnm"
about = "AWNM sigma/mean"
statistic = "sigma/mean"
max = 0.16666
samples = 100

[[spec]]
name = "window"
about = "Fit window inside each sample's range"
min = 0
unit = "mV"
samples = 100

[[spec]]
name = "lean"
about = "Offset mean"
statistic = "mean"
min = -2
max = 2
unit = "mV"
samples = 40

[[spec]]
name = "energy"
about = "Energy per access"
max = 0.25
unit = "pJ"
corners = ["tt"]

[[spec]]
name = "rsnm"
about = "Read SNM sigma/mean"
statistic = "sigma/mean"
max = 0.2
samples = 100

[[spec]]
name = "sigma"
about = "AWNM sigma"
statistic = "sigma"
unit = "mV"
samples = 100
corners = ["tt"]
stretch = true

[[spec]]
name = "errors"
about = "Wrong bits"
max = 0

[[spec]]
name = "macro"
about = "Macro write failures"
max = 32.3
unit = "ppm"

[[spec]]
name = "leak"
about = "Standby leakage"
max = 30
unit = "nA"
stretch = true
"""

HEADER = """# command: signoff run signoff/small.toml
# date: 2026-12-24
# tree: a clean clone
# extracted: yansa_sense
"""

VALUES = """row,where,value,unit,netlist
split,ss temp=-40,157.193,mV,schematic
split,ss temp=85,151.509,mV,schematic
budget,ss temp=-40,157.193,mV,schematic
budget,ss temp=85,151.509,mV,schematic
awnm,"tt, sigma/mean of 100 samples",0.04,,schematic
awnm,"sf, sigma/mean of 100 samples",0.0625,,schematic
window,tt sample 1,15.0,mV,schematic
window,tt sample 2,10.0,mV,schematic
window,sf sample 1,25.0,mV,schematic
lean,"tt, mean of 40 samples",-0.3,mV,configured
lean,"sf, mean of 40 samples",-0.45,mV,configured
energy,tt,0.207113,pJ,schematic
sigma,"tt, sigma of 100 samples",39.43,mV,schematic
errors,tt,0.0,,schematic
errors,sf,0.0,,schematic
macro,tt,6.911e-111,ppm,schematic
macro,sf,3.499e-44,ppm,schematic
leak,ff,165.2,nA,schematic
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bitline split at sense enable | at least 60 | 151.51 | mV | ss temp=85 | 151.51 | 157.19 | met on the schematic |
| Bitline split against the read budget | at least 120 | 151.51 | mV | ss temp=85 | 151.51 | 157.19 | met on the schematic |
| AWNM sigma/mean | at most 0.16666 | 0.0625 |  | sf, sigma/mean of 100 samples | 0.04 | 0.0625 | met on the schematic |
| Fit window inside each sample's range | at least 0 | 10 | mV | tt sample 2 | 10 | 25 | met on the schematic |
| Offset mean | at least -2, at most 2 | -0.45 | mV | sf, mean of 40 samples | -0.45 | -0.3 | met |
| Energy per access | at most 0.25 | 0.20711 | pJ | tt | 0.20711 | 0.20711 | met on the schematic |
| AWNM sigma | no limit | 39.43 | mV | tt, sigma of 100 samples | 39.43 | 39.43 | measured on the schematic (stretch) |
| Wrong bits | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Macro write failures | at most 32.3 | 6.911e-111 | ppm | tt | 6.911e-111 | 3.499e-44 | met on the schematic |
| Read SNM sigma/mean | at most 0.2 |  |  |  |  |  | not measured |
| Standby leakage | at most 30 | 165.2 | nA | ff | 165.2 | 165.2 | missed on the schematic (stretch) |
"""

SPLIT = docs.Line("Bitline split", ("split", "budget"), ".0f", docs.CORE)
AWNM = docs.Line("AWNM mean/sigma", ("awnm",), ".1f", docs.CELL, "mu_sigma")
WINDOW = docs.Line("Fit window, least", ("window",), ".0f", docs.CELL)
LEAN = docs.Line("Offset mean", ("lean",), ".2f", docs.CORE)
LEAK = docs.Line("Standby leakage", ("leak",), ".0f", docs.CORE)
CAPTION = ("From `signoff run signoff/small.toml` of 2026-12-24 on a clean clone; yansa_sense "
           "extracted, the other cells as schematics. Values in {path}.")


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setattr(docs, "ROOT", str(tmp_path))
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "small.toml").write_text(CONFIG)
    runs = tmp_path / "runs"
    runs.mkdir()
    (runs / "small.csv").write_text(HEADER + VALUES)
    (runs / "small.md").write_text(TABLE)
    return runs


def load(folder):
    return docs.load_run("small", str(folder))


def caption(folder):
    return CAPTION.format(path="runs/small.csv")


def test_worst_table_from_signoffs_own_table(folder):
    table = docs.Table("small", (AWNM, SPLIT, LEAN, LEAK), missed=True)
    assert docs.render(table, load(folder)).splitlines() == [
        caption(folder),
        "",
        "| Figure | Limit | Result, worst case | Netlist |",
        "|---|---|---|---|",
        "| AWNM mean/sigma | >= 6.0 | 16.0 (sf) | cell, schematic |",
        "| Bitline split | >= 60 mV, >= 120 mV | 152 mV (ss, 85 C) | core extracted |",
        "| Offset mean | +-2 mV | -0.45 mV (sf) | core extracted |",
        "| Standby leakage | <= 30 nA (stretch) | 165 nA (ff), missed | core extracted |",
        "",
        "Rows missed in this run: leak (stretch).",
        "Rows this run did not measure: rsnm.",
    ]


def test_corner_table_takes_the_least_sample_of_a_minimum_row(folder):
    table = docs.Table("small", (AWNM, WINDOW, LEAN), cases=(("tt", ()), ("sf", ())))
    assert docs.render(table, load(folder)).splitlines()[2:] == [
        "| Figure | Limit | tt | sf | Netlist |",
        "|---|---|---|---|---|",
        "| AWNM mean/sigma | >= 6.0 | 25.0 | 16.0 | cell, schematic |",
        "| Fit window, least | >= 0 mV | 10 | 25 | cell, schematic |",
        "| Offset mean | +-2 mV | -0.30 | -0.45 | core extracted |",
    ]


def test_row_set_at_fewer_corners_shows_a_dash_only_there(folder):
    energy = docs.Line("Energy", ("energy",), ".3f", docs.CORE)
    table = docs.Table("small", (energy,), cases=(("tt", ()), ("sf", ())))
    assert docs.render(table, load(folder)).splitlines()[-1] == \
        "| Energy | <= 0.25 pJ | 0.207 | - | core extracted |"
    table = docs.Table("small", (WINDOW,), cases=(("tt", ()), ("ff", ())))
    with pytest.raises(docs.DocsError, match="no value of window at ff"):
        docs.render(table, load(folder))


def test_row_without_a_limit_names_its_unit(folder):
    sigma = docs.Line("AWNM sigma", ("sigma",), ".1f", docs.CELL)
    errors = docs.Line("Wrong bits", ("errors",), ".0f", docs.CORE)
    assert docs.render(docs.Table("small", (sigma, errors), cases=(("tt", ()), ("sf", ()))),
                       load(folder)).splitlines()[4:] == [
        "| AWNM sigma (mV) | - | 39.4 | - | cell, schematic |",
        "| Wrong bits | 0 | 0 | 0 | core extracted |",
    ]
    assert docs.render(docs.Table("small", (errors,)), load(folder)).splitlines()[-1] == \
        "| Wrong bits | 0 | 0 (every corner) | core extracted |"


def test_worst_is_nearest_the_limit_where_signoffs_margins_tie(folder):
    macro = docs.Line("Macro write failure", ("macro",), ".0e", docs.MODEL)
    assert docs.render(docs.Table("small", (macro,)), load(folder)).splitlines()[-1] == \
        "| Macro write failure | <= 32.3 ppm | 3e-44 ppm (sf) | model of the schematic cell and the extracted core |"


def test_row_the_run_did_not_measure_fails(folder):
    rsnm = docs.Line("Read SNM mean/sigma", ("rsnm",), ".1f", docs.CELL, "mu_sigma")
    with pytest.raises(docs.DocsError, match="did not measure rsnm"):
        docs.render(docs.Table("small", (rsnm,)), load(folder))


def test_missed_row_is_bold_where_signoff_puts_its_worst(folder):
    table = docs.Table("small", (LEAK,), cases=(("ff", ()),))
    assert docs.render(table, load(folder)).splitlines()[-1] == \
        "| Standby leakage | <= 30 nA (stretch) | **165** | core extracted |"


def test_rows_of_one_line_must_agree(folder):
    (folder / "small.csv").write_text(HEADER + VALUES.replace("budget,ss temp=85,151.509", "budget,ss temp=85,149.0"))
    table = docs.Table("small", (SPLIT,), cases=(("ss", (("temp", "85"),)),))
    with pytest.raises(docs.DocsError, match="differ"):
        docs.render(table, load(folder))


def test_markers_are_rewritten_and_the_prose_kept(folder):
    text = "We write.\n<!-- begin make docs: t -->\nold\n<!-- end make docs: t -->\nWe read.\n"
    new = docs.rewrite(text, {"t": docs.Table("small", (LEAK,))}, {"small": load(folder)}, "doc.md")
    assert new.startswith("We write.\n<!-- begin make docs: t -->\n" + caption(folder))
    assert new.endswith("| Standby leakage | <= 30 nA (stretch) | 165 nA (ff), missed | core extracted |\n"
                        "<!-- end make docs: t -->\nWe read.\n")
    assert docs.rewrite(new, {"t": docs.Table("small", (LEAK,))}, {"small": load(folder)}, "doc.md") == new


@pytest.mark.parametrize("text", ["no markers\n",
                                  "<!-- begin make docs: t -->\n<!-- end make docs: u -->\n",
                                  "<!-- begin make docs: u -->\n<!-- end make docs: u -->\n"])
def test_missing_or_unknown_markers_fail(folder, text):
    with pytest.raises(docs.DocsError):
        docs.rewrite(text, {"t": docs.Table("small", (LEAK,))}, {"small": load(folder)}, "doc.md")


@pytest.mark.parametrize("name", ["small.csv", "small.md"])
def test_missing_file_fails(folder, name):
    os.remove(folder / name)
    with pytest.raises(docs.DocsError, match="no such file"):
        load(folder)


@pytest.mark.parametrize("old, new", [
    ("leak,ff,165.2,nA,schematic", "leak,ff,,nA,schematic"),           # blank value
    ("leak,ff,165.2,nA,schematic", "leak,ff,nan,nA,schematic"),
    ("leak,ff,165.2,nA,schematic", "leak,ff,165.2,nA"),                # a field short
    ("leak,ff,165.2,nA,schematic", "leak,ff at noon,165.2,nA,schematic"),
    ("row,where,value,unit,netlist", "row,value,where,unit,netlist"),
    ("# tree: a clean clone\n", ""),                                   # the run not named
    ("# date: 2026-12-24", "# when: 2026-12-24"),
])
def test_garbled_values_fail(folder, old, new):
    text = HEADER + VALUES
    assert old in text
    (folder / "small.csv").write_text(text.replace(old, new))
    with pytest.raises(docs.DocsError):
        load(folder)


@pytest.mark.parametrize("old, new", [
    ("| 165.2 | nA | ff |", "| - | nA | ff |"),
    ("missed on the schematic (stretch)", "unknown"),
    ("| Row | Limit |", "| Name | Limit |"),
    ("| met |\n", "|\n"),
])
def test_garbled_table_fails(folder, old, new):
    assert old in TABLE
    (folder / "small.md").write_text(TABLE.replace(old, new))
    with pytest.raises(docs.DocsError):
        load(folder)


def test_absent_figure_fails(folder):
    (folder / "small.csv").write_text(HEADER + VALUES.replace("leak,ff,165.2,nA,schematic\n", ""))
    with pytest.raises(docs.DocsError, match="no value of leak"):
        docs.render(docs.Table("small", (LEAK,)), load(folder))
    with pytest.raises(docs.DocsError, match="no value of window at ff"):
        docs.render(docs.Table("small", (WINDOW,), cases=(("ff", ()),)), load(folder))


def test_main_fails_loudly_without_its_runs(folder, capsys):
    assert docs.main([]) == 1
    assert "no such file" in capsys.readouterr().err


def test_take_copies_the_run_with_its_name(tmp_path):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text(VALUES)
    (spec / "table.md").write_text(TABLE)
    runs = tmp_path / "runs"
    info = {"command": "signoff run signoff/small.toml", "date": "2026-12-24",
            "tree": "a clean clone", "extracted": "yansa_sense"}
    docs.take("small", str(spec), info, str(runs))
    assert (runs / "small.csv").read_text() == HEADER + VALUES
    assert (runs / "small.md").read_text() == TABLE
    (spec / "values.csv").write_text(VALUES + "leak,ff,garbled,nA,schematic\n")
    with pytest.raises(docs.DocsError):
        docs.take("small", str(spec), info, str(runs))
    assert (runs / "small.csv").read_text() == HEADER + VALUES


@pytest.mark.parametrize("text, corner, at", [
    ("ss temp=-40, 3sigma of 40 samples", "ss", (("temp", "-40"),)),
    ("tt, sigma/mean of 100 samples", "tt", ()),
    ("ff temp=-40 vdd=1.32", "ff", (("temp", "-40"), ("vdd", "1.32"))),
])
def test_places_with_each_statistic_parse(text, corner, at):
    assert docs.parse_where(text, "table.md") == (corner, at)


def test_a_garbled_place_fails():
    with pytest.raises(docs.DocsError):
        docs.parse_where("ss temp=-40, 3 sigma of 40", "table.md")
