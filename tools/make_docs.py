#!/usr/bin/env python3
"""Writes the result tables of README.md and docs/datasheet.md from the runs in docs/runs/."""
import argparse
import csv
import math
import os
import re
import shutil
import sys
import tomllib
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUNS = "docs/runs"
FIELDS = ("command", "date", "tree", "extracted")
NOTE = "note"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATES = ("met", "missed", "measured", "not measured")
WHERE = re.compile(r"^(?P<corner>[a-z]+)(?P<at>(?: [a-z_]+=-?[0-9.]+)*)"
                   r"(?: sample \d+)?(?:, [0-9a-z/]+ of \d+ samples)?$")
BLOCK = re.compile(r"<!-- begin make docs: (?P<name>[\w-]+) -->\n(?P<body>.*?)"
                   r"<!-- end make docs: (?P=name) -->", re.S)
CORNERS = ("tt", "ss", "ff", "sf", "fs")


class DocsError(Exception):
    pass


@dataclass(frozen=True)
class Line:
    label: str
    rows: tuple
    fmt: str
    netlist: str
    show: str = "value"        # or "mu_sigma": the row holds sigma/mean, the table mean/sigma


@dataclass(frozen=True)
class Table:
    run: str
    lines: tuple
    cases: tuple = ()          # empty: the worst case of each line, from signoff's own table
    missed: bool = False       # name the rows the run missed under the table


# tables
CELL, CORE, MODEL, ARRAY = "cell", "core", "model", "array"

README_CELL = (
    Line("AWNM mean/sigma, 100 samples", ("awnm_mu_sigma",), ".1f", CELL, "mu_sigma"),
    Line("Read SNM mean/sigma, smaller lobe, 100 samples", ("rsnm_mu_sigma",), ".1f", CELL, "mu_sigma"),
)

README_COLUMN = (
    Line("Sense-amplifier offset sigma, 40 samples", ("sa_offset_sigma",), ".2f", CORE),
    Line("Bitline split at SAE, against the limit and the read budget",
         ("bitline_split", "split_budget"), ".0f", CORE),
    Line("Read access, WL 50% to DOUT 50%", ("read_access",), ".3f", CORE),
    Line("Wrong bits over the 0101/1010 pattern", ("pattern",), ".0f", CORE),
    Line("Energy per access (VDD and VWLM), against the limit and 15% under it",
         ("energy", "energy_margin"), ".3f", CORE),
    Line("Energy per access in the self-timed mode", ("energy_self",), ".3f", CORE),
    Line("16 kbit macro write failure, error model", ("macro_write_yield",), ".3g", MODEL),
    Line("Standby leakage, VWLM at VDD", ("standby_leakage",), ".0f", CORE),
    Line("Amplifier input noise, .noise estimate", ("sa_noise",), ".2g", CORE),
)

CELL_LINES = (
    Line("AWNM mean/sigma", ("awnm_mu_sigma",), ".1f", CELL, "mu_sigma"),
    Line("AWNM sigma", ("awnm_sigma_tt",), ".1f", CELL),
    Line("Read SNM mean/sigma, smaller lobe", ("rsnm_mu_sigma",), ".1f", CELL, "mu_sigma"),
    Line("Read SNM mean/sigma, Q = 1 lobe", ("rsnm_q1_mu_sigma",), ".1f", CELL, "mu_sigma"),
    Line("Read SNM mean/sigma, Q = 0 lobe", ("rsnm_q0_mu_sigma",), ".1f", CELL, "mu_sigma"),
    Line("Fit window inside each sample's linear range, least", ("awnm_fit_window",), ".0f", CELL),
    Line("Linear range to the WL grid's ends, least", ("awnm_range_end",), ".0f", CELL),
    Line("Linear range to a write neck on the sweep's end, least", ("awnm_neck_clear",), ".0f", CELL),
    Line("Samples' alpha against the table, mean", ("awnm_alpha_track",), ".2f", CELL),
)

COLUMN_LINES = (
    Line("Offset sigma, 40 samples", ("sa_offset_sigma",), ".2f", CORE),
    Line("Offset mean, 40 samples", ("sa_offset_mean",), ".2f", CORE),
    Line("Wrong bits over the pattern", ("pattern",), ".0f", CORE),
    Line("Energy per access, against the limit and 15% under it", ("energy", "energy_margin"), ".3f", CORE),
    Line("WE falling to CLK falling at the core (D2)", ("we_clk_gap",), ".2f", CORE),
    Line("Low bitline while the wordline writes (D3)", ("write_bl",), ".1f", CORE),
    Line("Highest bitline in a write over VDD, mV (R14)", ("bl_peak",), ".0f", CORE),
    Line("Devices past one of the kit's operating limits (R14)", ("soa_clear",), ".0f", CORE),
    Line("Writes that disturb DOUT (R5)", ("write_dout_hold",), ".0f", CORE),
    Line("Isolation off before the tail conducts, ps (D10)", ("iso_before_tail",), ".0f", CORE),
    Line("WL against VWLM at mid-pulse, floor and VDD (D6)", ("wl_underdrive",), ".2g", CORE),
    Line("WL over VWLM after a TM or VWLM change (R3)", ("wl_peak_over",), ".1f", CORE),
    Line("WL over VWLM in the trip staircase (R3)", ("wl_peak_over_steps",), ".1f", CORE),
    Line("WL over VDD in normal writes and reads (R3)", ("wl_peak_vdd",), ".1f", CORE),
    Line("WL rise, 10-90%", ("wl_rise",), ".0f", CORE),
    Line("Trip search: every step 30 mV above the DC trip flips (R1)", ("write_trip_flips",), ".0f", CORE),
    Line("Trip search: no step below the DC trip flips (R1)", ("write_trip_fails",), ".0f", CORE),
    Line("Lowest step that flipped, above the DC trip", ("write_trip_flip_gap",), ".1f", CORE),
    Line("Highest step that held, below the DC trip", ("write_trip_hold_gap",), ".1f", CORE),
    Line("Standby leakage, VWLM at VDD", ("standby_leakage",), ".0f", CORE),
    Line("Amplifier input noise, .noise estimate", ("sa_noise",), ".2g", CORE),
    Line("Noise bench: VDD less iso at the operating point, over VDD", ("sa_noise_iso_on",), ".2f", CORE),
    Line("Noise bench: latch node capacitance from the tracking noise", ("sa_noise_csal",), ".1f", CORE),
    Line("16 kbit macro write failure, error model", ("macro_write_yield",), ".3g", MODEL),
)

READ_LINES = (
    Line("Bitline split at SAE, against the limit and the read budget",
         ("bitline_split", "split_budget"), ".0f", CORE),
    Line("Read access, WL 50% to DOUT 50%", ("read_access",), ".3f", CORE),
    Line("DOUT at the opposite rail before the timed read (D1)", ("dout_pre",), ".0f", CORE),
    Line("Lean: half the read-0 split less the read-1 split (R11)", ("read_lean",), ".2f", CORE),
)

SELF_LINES = (
    Line("Split at the replica's enable, TRIM low", ("self_split",), ".0f", CORE),
    Line("Read row's wordline rise, 10-90% (R27)", ("self_wl_rise",), ".0f", CORE),
    Line("CLK falling to KILL falling (R28)", ("kill_reset",), ".3f", CORE),
    Line("Wrong bits over the pattern, self-timed, RWLB with every WLB (R29)", ("pattern_self",), ".0f", CORE),
    Line("Writes that disturb DOUT, self-timed", ("write_hold_self",), ".0f", CORE),
    Line("Energy per access, self-timed (R26)", ("energy_self",), ".3f", CORE),
)

SELF_POINT_LINES = (
    Line("Split at the replica's enable, TRIM low, ss at both ends", ("self_split_ends",), ".0f", CORE),
    Line("Split at the replica's enable, TRIM low, ff, 1.32 V, -40 C", ("self_split_fast",), ".0f", CORE),
    Line("Split at the replica's enable, TRIM high, ss, 1.08 V, 85 C", ("self_split_trim_slow",), ".0f", CORE),
    Line("Split at the replica's enable, TRIM high, ff, 1.32 V, -40 C", ("self_split_trim_fast",), ".0f", CORE),
    Line("Split after a write and the least CLK-low time, ss and ff at both ends (R28)",
         ("self_short_split",), ".0f", CORE),
    Line("Read access, self-timed, WLB at the pin to DOUT (R30)", ("self_access",), ".3f", CORE),
    Line("Read row's wordline rise, ss at both ends (R27)", ("self_wl_rise_ends",), ".0f", CORE),
    Line("CLK falling to KILL falling, ss at both ends (R28)", ("kill_reset_ends",), ".3f", CORE),
    Line("Split reading 0, 40 mismatch samples, sigma (R30)", ("replica_mc_sigma_0",), ".1f", CORE),
    Line("Split reading 1, 40 mismatch samples, sigma (R30)", ("replica_mc_sigma_1",), ".1f", CORE),
    Line("Split reading 0, 40 mismatch samples, mean less 3 sigma (R30)", ("replica_mc_3sigma_0",), ".0f", CORE),
    Line("Split reading 1, 40 mismatch samples, mean less 3 sigma (R30)", ("replica_mc_3sigma_1",), ".0f", CORE),
    Line("Trip search with STE high and RWLB with every WLB: steps 30 mV above flip (R29)",
         ("write_trip_flips_self",), ".0f", CORE),
    Line("Trip search with STE high and RWLB with every WLB: no step below flips (R29)",
         ("write_trip_fails_self",), ".0f", CORE),
    Line("Idle column with its replica, STE low (R31)", ("standby_idle",), ".1f", CORE),
)

CORE_LINES = (
    Line("Extracted wiring of sal against salb", ("latch_cap_match",), ".2f", CORE),
    Line("Wiring between sal and salb (R12)", ("latch_cross_cap",), ".2f", CORE),
    Line("A clocked net's coupling to BL against BLB, or sal against salb, largest (R11)",
         ("clock_coupling_match",), ".2f", CORE),
)

ARRAY_LINES = (
    Line("AWNM mean/sigma, 100 samples, on the drawn cell", ("awnm_mu_sigma_drawn",), ".1f", ARRAY, "mu_sigma"),
    Line("Extracted wiring of BL against BLB at the array's pins", ("bitline_cap_match",), ".2f", ARRAY),
    Line("A wordline's coupling to BL against BLB, largest", ("wl_coupling_match",), ".4f", ARRAY),
)

BY_CORNER = tuple((corner, ()) for corner in CORNERS)
SLOW_ENDS = (("ss", (("temp", "-40"),)), ("ss", (("temp", "85"),)))

TABLES = {
    "README.md": {
        "results-cell": Table("yansa_cell", README_CELL),
        "results": Table("yansa", README_COLUMN, missed=True),
    },
    "docs/datasheet.md": {
        "cell": Table("yansa_cell", CELL_LINES, cases=BY_CORNER),
        "column": Table("yansa", COLUMN_LINES, cases=BY_CORNER),
        "read": Table("yansa", READ_LINES, cases=SLOW_ENDS),
        "self": Table("yansa", SELF_LINES, cases=BY_CORNER),
        "self-points": Table("yansa", SELF_POINT_LINES),
        "core": Table("yansa_sense", CORE_LINES),
        "array": Table("yansa_array", ARRAY_LINES),
    },
}


# the run's files
def parse_where(text, origin):
    m = WHERE.match(text)
    if not m:
        raise DocsError(f"{origin}: cannot read the place '{text}'")
    at = tuple(tuple(item.split("=")) for item in m.group("at").split())
    return m.group("corner"), at


def parse_number(text, origin):
    try:
        value = float(text)
    except ValueError:
        raise DocsError(f"{origin}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DocsError(f"{origin}: '{text}' is not a finite number")
    return value


def read_values(path):
    if not os.path.isfile(path):
        raise DocsError(f"{path}: no such file")
    info, values, header = {}, [], None
    with open(path, newline="") as f:
        for number, line in enumerate(f, 1):
            origin = f"{path}:{number}"
            if not line.strip():
                continue
            if line.startswith("#"):
                key, colon, text = line[1:].partition(":")
                if not colon or key.strip() not in FIELDS + (NOTE,) or not text.strip():
                    raise DocsError(f"{origin}: a header line must be '# FIELD: text', "
                                    f"FIELD one of {', '.join(FIELDS + (NOTE,))}")
                info[key.strip()] = text.strip()
                continue
            fields = next(csv.reader([line]))
            if header is None:
                if fields != VALUES_HEADER:
                    raise DocsError(f"{origin}: expected the header {','.join(VALUES_HEADER)}")
                header = fields
                continue
            if len(fields) != len(VALUES_HEADER) or not fields[0] or not fields[4]:
                raise DocsError(f"{origin}: cannot read '{line.strip()}'")
            row, where, value, unit, netlist = fields
            values.append({"row": row, "case": parse_where(where, origin),
                           "value": parse_number(value, origin), "unit": unit, "netlist": netlist})
    missing = [key for key in FIELDS if key not in info]
    if missing:
        raise DocsError(f"{path}: the header does not say {', '.join(missing)}")
    if not values:
        raise DocsError(f"{path}: no values")
    return info, values


def read_table(path):
    if not os.path.isfile(path):
        raise DocsError(f"{path}: no such file")
    rows = {}
    with open(path) as f:
        lines = [(n, line.rstrip("\n")) for n, line in enumerate(f, 1) if line.strip()]
    if len(lines) < 2 or cells(lines[0][1]) != TABLE_HEADER or set(lines[1][1]) - set("|-"):
        raise DocsError(f"{path}: expected signoff's table header, | {' | '.join(TABLE_HEADER)} |")
    for number, line in lines[2:]:
        origin = f"{path}:{number}"
        fields = cells(line)
        if len(fields) != len(TABLE_HEADER):
            raise DocsError(f"{origin}: cannot read '{line}'")
        entry = dict(zip(TABLE_HEADER, fields))
        if not entry["Status"].startswith(STATES):
            raise DocsError(f"{origin}: unknown status '{entry['Status']}'")
        if not entry["Status"].startswith("not measured"):
            parse_number(entry["Worst"], origin)
            parse_where(entry["Where"], origin)
        if entry["Row"] in rows:
            raise DocsError(f"{origin}: the row '{entry['Row']}' is there twice")
        rows[entry["Row"]] = entry
    return rows


def cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return []
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_config(path):
    if not os.path.isfile(path):
        raise DocsError(f"{path}: no such file")
    with open(path, "rb") as f:
        config = tomllib.load(f)
    specs = {spec["name"]: spec for spec in config.get("spec", [])}
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        specs.update(read_config(os.path.join(ROOT, include)))
    return specs


@dataclass
class Run:
    name: str
    path: str
    info: dict
    values: list
    table: dict
    specs: dict

    def spec(self, row):
        if row not in self.specs:
            raise DocsError(f"{self.path}: the configuration has no row {row}")
        return self.specs[row]

    def entry(self, row):
        about = self.spec(row).get("about", row)
        if about not in self.table:
            raise DocsError(f"{self.path}: signoff's table of the run has no row {row} ('{about}')")
        if self.table[about]["Status"].startswith("not measured"):
            raise DocsError(f"{self.path}: the run did not measure {row}")
        return self.table[about]

    def states(self, state):
        names = []
        for name, spec in sorted(self.specs.items()):
            entry = self.table.get(spec.get("about", name))
            if entry and entry["Status"].startswith(state):
                names.append(name + (" (stretch)" if spec.get("stretch") else ""))
        return names

    def found(self, row, case=None):
        found = [v for v in self.values if v["row"] == row and (case is None or v["case"] == case)]
        if not found:
            place = f" at {place_text(case)}" if case else ""
            raise DocsError(f"{self.path}: the run has no value of {row}{place}")
        return found


def load_run(name, folder):
    path = os.path.join(folder, name + ".csv")
    info, values = read_values(path)
    table = read_table(os.path.join(folder, name + ".md"))
    configs = [word for word in info["command"].split() if word.endswith(".toml")]
    if len(configs) != 1:
        raise DocsError(f"{path}: the command does not name one configuration")
    return Run(name, os.path.relpath(path, ROOT), info, values, table,
               read_config(os.path.join(ROOT, configs[0])))


# rendering
def number(value):
    return f"{value:g}"


def limit_text(spec, show):
    low, high, unit = spec.get("min"), spec.get("max"), spec.get("unit", "")
    if show == "mu_sigma":
        if low is not None or high is None:
            raise DocsError(f"row {spec['name']}: mean/sigma needs a row with a maximum of sigma/mean")
        return f">= {1 / high:.1f}"
    if low is not None and high is not None:
        text = f"+-{number(high)}" if low == -high else f"{number(low)} to {number(high)}"
    elif low is not None:
        text = f">= {number(low)}"
    elif high == 0:
        text = "0"
    elif high is not None:
        text = f"<= {number(high)}"
    else:
        return "-"
    return f"{text} {unit}".strip()


def line_limit(run, line):
    text = ", ".join(limit_text(run.spec(row), line.show) for row in line.rows)
    return text + (" (stretch)" if text != "-" and run.spec(line.rows[0]).get("stretch") else "")


def value_text(value, line, unit=""):
    if line.show == "mu_sigma":
        value, unit = 1 / value, ""
    return f"{value:{line.fmt}} {unit}".strip()


def place_text(case):
    corner, at = case
    words = [corner] + [f"{v} C" if k == "temp" else f"{v} V" if k == "vdd" else f"{k} {v}" for k, v in at]
    return ", ".join(words)


def netlist_text(run, kind):
    extracted = run.info["extracted"] != "none"
    core = "core extracted" if extracted else "schematic"
    model = "model of the schematic cell and the extracted core" if extracted else "model of the schematics"
    array = "cell and array extracted" if extracted else "schematic"
    return {CELL: "cell, schematic", CORE: core, MODEL: model, ARRAY: array}[kind]


def agreed(texts, line, where):
    if len(set(texts)) != 1:
        raise DocsError(f"{line.label}: the rows {', '.join(line.rows)} differ {where} ({', '.join(texts)})")
    return texts[0]


def missed(entry):
    return entry["Status"].startswith("missed")


# The worst value is taken here, not from signoff's table: that keeps the first
# of values whose margins round equal (7e-111 and 3e-44 ppm under 32.3 ppm).
def worst(run, row, found):
    spec = run.spec(row)
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return max(found, key=lambda v: abs(v["value"] - (low + high) / 2))
    if low is not None:
        return min(found, key=lambda v: v["value"])
    if high is not None:
        return max(found, key=lambda v: v["value"])
    if len(found) > 1:
        raise DocsError(f"{run.path}: {row} has no limit to pick the worst of {len(found)} values")
    return found[0]


def worst_cell(run, line):
    texts, notes = [], set()
    for row in line.rows:
        entry, found = run.entry(row), run.found(row)
        pick = worst(run, row, found)
        cases = {v["case"] for v in found}
        flat = len(cases) > 1 and len({v["value"] for v in found}) == 1 and not any(at for _, at in cases)
        place = "every corner" if flat else place_text(pick["case"])
        texts.append(f"{value_text(pick['value'], line, pick['unit'])} ({place})")
        if missed(entry):
            notes.add("missed")
    return agreed(texts, line, "at their worst") + (", missed" if notes else "")


def case_value(run, row, case):
    spec, found = run.spec(row), [v for v in run.values if v["row"] == row and v["case"] == case]
    if not found and "corners" in spec and case[0] not in spec["corners"]:
        return None, ""
    found = run.found(row, case)
    if len(found) == 1:
        return found[0]["value"], found[0]["unit"]

    if "samples" not in spec:
        raise DocsError(f"{run.path}: {row} has {len(found)} values at {place_text(case)}")
    pick = worst(run, row, found)
    return pick["value"], pick["unit"]


def case_cell(run, line, case):
    texts = []
    for row in line.rows:
        value, _ = case_value(run, row, case)
        texts.append("-" if value is None else value_text(value, line))
    text = agreed(texts, line, f"at {place_text(case)}")
    if any(missed(run.entry(row)) and worst(run, row, run.found(row))["case"] == case for row in line.rows):
        text = f"**{text}**"
    return text


def line_unit(run, line):
    units = {v["unit"] for row in line.rows for v in run.found(row)}
    if len(units) != 1:
        raise DocsError(f"{line.label}: the rows {', '.join(line.rows)} have units {', '.join(sorted(units))}")
    return "" if line.show == "mu_sigma" else units.pop()


def caption(run):
    info = run.info
    cells = {"none": "every cell as a schematic", "all": "every cell extracted"}.get(
        info["extracted"], f"{info['extracted']} extracted, the other cells as schematics")
    note = f" {info[NOTE]}" if NOTE in info else ""
    return (f"From `{info['command']}` of {info['date']} on {info['tree']}; {cells}.{note} "
            f"Values in {run.path}.")


def render(table, run):
    out = [caption(run), ""]
    if table.cases:
        heads = [place_text(case) for case in table.cases]
        out += ["| Figure | Limit | " + " | ".join(heads) + " | Netlist |",
                "|---|---|" + "---|" * len(heads) + "---|"]
        for line in table.lines:
            unit = line_unit(run, line)
            bare = all(run.spec(row).get("min") is None and run.spec(row).get("max") is None for row in line.rows)
            label = f"{line.label} ({unit})" if unit and bare else line.label
            row = [label, line_limit(run, line)] + [case_cell(run, line, case) for case in table.cases]
            out.append("| " + " | ".join(row + [netlist_text(run, line.netlist)]) + " |")
    else:
        out += ["| Figure | Limit | Result, worst case | Netlist |", "|---|---|---|---|"]
        for line in table.lines:
            row = [line.label, line_limit(run, line), worst_cell(run, line), netlist_text(run, line.netlist)]
            out.append("| " + " | ".join(row) + " |")
    if table.missed:
        out += ["", "Rows missed in this run: " + (", ".join(run.states("missed")) or "none") + "."]
        if run.states("not measured"):
            out += ["Rows this run did not measure: " + ", ".join(run.states("not measured")) + "."]
    return "\n".join(out) + "\n"


def rewrite(text, tables, runs, origin):
    found = [m.group("name") for m in BLOCK.finditer(text)]
    for name in found:
        if name not in tables or found.count(name) > 1:
            raise DocsError(f"{origin}: table '{name}' is unknown or marked twice")
    for name in tables:
        if name not in found:
            raise DocsError(f"{origin}: no markers for table '{name}'")
    return BLOCK.sub(lambda m: (f"<!-- begin make docs: {m.group('name')} -->\n"
                                + render(tables[m.group("name")], runs[tables[m.group("name")].run])
                                + f"<!-- end make docs: {m.group('name')} -->"), text)


def take(name, spec_dir, info, folder):
    values, table = os.path.join(spec_dir, "values.csv"), os.path.join(spec_dir, "table.md")
    read_table(table)
    if not os.path.isfile(values):
        raise DocsError(f"{values}: no such file")
    os.makedirs(folder, exist_ok=True)
    target = os.path.join(folder, name + ".csv")
    with open(values) as f:
        text = "".join(f"# {key}: {info[key]}\n" for key in FIELDS + (NOTE,) if info.get(key)) + f.read()

    # Check the copy before it replaces the committed one.
    with open(target + ".new", "w") as f:
        f.write(text)
    try:
        read_values(target + ".new")
    except DocsError:
        os.remove(target + ".new")
        raise
    os.replace(target + ".new", target)
    shutil.copyfile(table, os.path.join(folder, name + ".md"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--take", nargs=2, metavar=("NAME", "SPEC_DIR"),
                        help="copy a run's values.csv and table.md (build/signoff/NAME/spec) into docs/runs/ first")
    parser.add_argument("--command", help="with --take: the command that made the run")
    parser.add_argument("--date", help="with --take: the run's date, YYYY-MM-DD")
    parser.add_argument("--tree", help="with --take: what it ran on, a clean clone or not")
    parser.add_argument("--extracted", help="with --take: the cells simulated from their layout, none or all")
    parser.add_argument("--note", help="with --take: anything else a reader must know about the run")
    args = parser.parse_args(argv)
    folder = os.path.join(ROOT, RUNS)
    try:
        if args.take:
            info = {key: getattr(args, key) for key in FIELDS + (NOTE,)}
            missing = [key for key in FIELDS if not info[key] or not info[key].strip()]
            if missing:
                raise DocsError("--take needs " + ", ".join("--" + key for key in missing))
            take(args.take[0], args.take[1], info, folder)
        names = {table.run for tables in TABLES.values() for table in tables.values()}
        runs = {name: load_run(name, folder) for name in sorted(names)}
        texts = {}
        for document, tables in TABLES.items():
            with open(os.path.join(ROOT, document)) as f:
                old = f.read()
            texts[document] = (old, rewrite(old, tables, runs, document))

        # write only once every table has rendered
        for document, (old, new) in texts.items():
            if new != old:
                with open(os.path.join(ROOT, document), "w") as f:
                    f.write(new)
                print(f"make_docs: wrote {document}")
    except DocsError as error:
        print(f"make_docs: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
