#!/usr/bin/env python3
"""model: the column's linear error model at one corner, from its own sensitivity runs.

Two ngspice runs. The cell run measures, at nominal and with each of the six
cell devices' delvto, factuo, w and l moved by +-K sigma (ngspice alter on the
kit device inside the subcircuit): WNM at the corner's WLm, both read SNM
lobes and the read current, and the nominal cell's WNM once more with its
low bitline at BL_BUDGET. The amplifier run repeats the sa_offset trim
search for the nominal core and with the latch pairs' and isolation pair's
delvto (and the latch NMOS's factuo) moved by +-K sigma. yansa.model turns
the slopes into sigmas, failure probabilities and yields.

Every case's result goes to model_cases.txt in $SIGNOFF_DIR, which the model
reads back. Exits non-zero if ngspice fails, a case is missing or a figure
is not linear in a parameter.
"""
import csv
import math
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from yansa.rawfile import read_raw  # noqa: E402
from yansa.margins import write_neck, snm_lobes  # noqa: E402
from yansa.awnm import awnm  # noqa: E402
from yansa import model  # noqa: E402
from benches import sa_offset  # noqa: E402

K = 1.0
TABLE = os.path.join(ROOT, "benches", "cell_margin_wlm.csv")
ALPHA_TOL = 0.10

# Systematic losses of the real write, taken off the AWNM mean. Benches share
# no results, so both are budgets. The low bitline's budget covers the 13.5 mV
# that the column reaches at ff (row write_bl holds 10 mV and is not yet met
# there). Its cost is measured here at WLm, about 2.3 mV of WNM a mV against
# 1.0 at WL = VDD, because the raised source takes gate drive from a
# saturated access device. The transient trip's budget is the 30 mV of row
# write_trip_flip_gap (9.5 to 13.5 mV measured), times alpha. That bench
# writes through the real path, so part of the low bitline is counted twice,
# which errs safe.
BL_BUDGET = 0.015
TRIP_GAP_BUDGET = 0.030

# Kit mismatch, $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib,
# section "ngspice mismatch parameters"; applied as in sg13g2_moslv_mod_mismatch.lib
# (subckt sg13_lv_nmos, sg13_lv_pmos):
#   sigma(delvto) = delvto_mm / sqrt(m w l 1e12), sigma(factuo) = factuo_mm / sqrt(m w l 1e12)
#   sigma(w) = dw_mm, sigma(l) = dl_mm (w, l in metres)
MISMATCH = {
    "nmos": {"delvto": 0.0039, "factuo": 0.005, "w": 4e-9, "l": 2e-9},
    "pmos": {"delvto": 0.0022, "factuo": 0.0033, "w": 4e-9, "l": 2e-9},
}
NOMINAL = {"delvto": 0.0, "factuo": 1.0}
CELL_PARAMS = ("delvto", "factuo", "w", "l")

# forced sweeps, in shares of VDD (2 mV steps at 1.2 V)
STEP = 1 / 600
QB_FROM = -0.35

# amplifier trim search: the nominal core first, then each case about it
SEARCH_SPAN = 0.015
SEARCH_STEPS = 9
CASE_SPAN = 0.010
CASE_STEPS = 8

# amplifier devices by their nets in the core: (kind, gate, {drain, source})
AMP_DEVICES = {
    "mn_sal": ("nmos", "salb", {"sal", "tail"}),
    "mn_salb": ("nmos", "sal", {"salb", "tail"}),
    "mp_sal": ("pmos", "salb", {"sal", "vdd"}),
    "mp_salb": ("pmos", "sal", {"salb", "vdd"}),
    "iso_bl": ("pmos", "iso", {"bl", "sal"}),
    "iso_blb": ("pmos", "iso", {"blb", "salb"}),
}
AMP_PARAMS = {name: ("delvto",) for name in AMP_DEVICES}
AMP_PARAMS["mn_sal"] = AMP_PARAMS["mn_salb"] = ("delvto", "factuo")

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class BenchError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def subckt_devices(netlist_text, cell):
    """[(name, kind, pins, w, l)] of the kit MOS devices in one subcircuit of the netlist."""
    lines, inside = [], False
    for line in netlist_text.splitlines():
        if line.startswith("+") and lines and inside:
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = True
        elif words[0].lower() == ".ends" and inside:
            break
        elif inside:
            lines.append(line)
    devices = []
    for line in lines:
        words = line.split()
        kind = next((w for w in words[1:] if w.lower() in ("sg13_lv_nmos", "sg13_lv_pmos")), None)
        if not words[0].lower().startswith("x") or kind is None:
            continue
        params = dict(w.lower().split("=", 1) for w in words if "=" in w)
        if "m" in params and spice_number(params["m"]) != 1:
            raise BenchError(f"{cell}: {words[0]} has m = {params['m']}, which the sigmas here leave out")
        devices.append((words[0].lower(), kind.lower()[-4:], [p.lower() for p in words[1:5]],
                        spice_number(params["w"]), spice_number(params["l"])))
    if not devices:
        raise BenchError(f"no subcircuit {cell} with kit devices in the netlist")
    return devices


def sigma_of(kind, param, area_um2):
    mm = MISMATCH[kind][param]
    return mm / math.sqrt(area_um2) if param in ("delvto", "factuo") else mm


def kit_device(path, kind):
    return f"@n.{path}.nsg13_lv_{kind}"


# ---- cell ----
def cell_cases(devices):
    """[(case, [(instance, param, value)])]: nominal, then each parameter at +-K sigma."""
    cases = [("nominal", [])]
    for name, kind, _, w, l in devices:
        nominal = {"delvto": 0.0, "factuo": 1.0, "w": w, "l": l}
        for param in CELL_PARAMS:
            step = K * sigma_of(kind, param, w * l * 1e12)
            instance = kit_device(f"xcell.{name}", kind)
            for sign, value in (("+", nominal[param] + step), ("-", nominal[param] - step)):
                cases.append((f"{name}.{param}{sign}", [(instance, param, value, nominal[param])]))
    return cases


def alter_lines(changes, restore=False):
    return [f"alter {inst}[{param}] = {(nominal if restore else value):.6g}"
            for inst, param, value, nominal in changes]


def write_sweeps(tag, wl, bl=0.0):
    """Both write curves at one wordline; Q's forcing is left on."""
    return [
        f"alter vbl dc={bl:.6g}",
        f"alter vwl dc={wl:.6g}",
        "alter rfa 1e-3",
        f"dc vnfa {QB_FROM} 1.0001 {STEP:.9f}",
        f"write {tag}_wa.raw v(xcell.q) v(xcell.qb)",
        "alter rfa 1e15",
        "alter rfb 1e-3",
        f"dc vnfb 0 1.0001 {STEP:.9f}",
        f"write {tag}_wb.raw v(xcell.q) v(xcell.qb)",
    ]


def cell_deck(header, netlist, vdd, wlm, cases, devices, slope_wl=()):
    lines = [
        "* model: bit cell at nominal and each mismatch parameter at +-K sigma",
        f".include {header}",
        f".include {netlist}",
        "xcell bl blb wl vdd 0 vdd 0 yansa_bitcell",
        "vdd vdd 0 {vdd}",
        "vbl bl 0 0",
        "vblb blb 0 {vdd}",
        f"vwl wl 0 {wlm}",
        "* forcing sources as in cell_margin: node = vdd * v(nf.), through 1 mohm when on",
        "efa fa 0 nfa 0 {vdd}",
        "vnfa nfa 0 0",
        "rfa fa xcell.qb 1e15",
        "efb fb 0 nfb 0 {vdd}",
        "vnfb nfb 0 0",
        "rfb fb xcell.q 1e15",
        ".nodeset v(xcell.q)=0 v(xcell.qb)={vdd}",
        ".control",
        "set num_threads=1",
    ]
    # nominal device values, read back to show that mismatch is off
    for name, kind, _, _, _ in devices:
        inst = kit_device(f"xcell.{name}", kind)
        for param in CELL_PARAMS:
            lines += [f"let nom = {inst}[{param}]", f"echo model_nominal {name}.{param} $&nom"]
    for index, (case, changes) in enumerate(cases):
        tag = f"c{index:02d}"
        lines += alter_lines(changes)
        lines += write_sweeps(tag, wlm)
        lines += [
            f"alter vbl dc={vdd}",
            f"alter vwl dc={vdd}",
            f"dc vnfb 0 1.0001 {STEP:.9f}",
            f"write {tag}_rb.raw v(xcell.q) v(xcell.qb)",
            "alter rfb 1e15",
            "alter rfa 1e-3",
            f"dc vnfa 0 1.0001 {STEP:.9f}",
            f"write {tag}_ra.raw v(xcell.q) v(xcell.qb)",
            "alter rfa 1e15",
            "op",
            "let iread = -i(vbl)",
            "let qop = v(xcell.q)",
            f"echo model_cell {tag} $&iread $&qop",
            "destroy all",
        ]
        lines += alter_lines(changes, restore=True)

    # the nominal cell's own slope over the fit window
    for index, wl in enumerate(slope_wl):
        lines += write_sweeps(f"w{index}", wl) + ["alter rfb 1e15", "destroy all"]

    # the nominal cell with the low bitline at its budget
    lines += write_sweeps("bl", wlm, BL_BUDGET) + ["alter rfb 1e15", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def write_margin(run, tag):
    wa = read_raw(os.path.join(run, f"{tag}_wa.raw"))
    wb = read_raw(os.path.join(run, f"{tag}_wb.raw"))
    wnm, _, enclosed = write_neck((wa["v(xcell.q)"], wa["v(xcell.qb)"]), (wb["v(xcell.q)"], wb["v(xcell.qb)"]))
    if not enclosed:
        raise BenchError(f"case {tag}: the write neck lies on the end of the forced sweep")
    return wnm


def cell_figures(run, tag, vdd):
    wnm = write_margin(run, tag)
    ra = read_raw(os.path.join(run, f"{tag}_ra.raw"))
    rb = read_raw(os.path.join(run, f"{tag}_rb.raw"))
    q1, q0 = snm_lobes((ra["v(xcell.q)"], ra["v(xcell.qb)"]), (rb["v(xcell.q)"], rb["v(xcell.qb)"]))
    return {"wnm_v": wnm, "rsnm_q1_v": q1, "rsnm_q0_v": q0}


# ---- amplifier ----
AMP_DECK = ("* model: sense core offset at nominal and each mismatch parameter at +-K sigma\n"
            + sa_offset.BENCH + ".control\nset num_threads=1\nsave dout vdd\n{body}\n.endc\n.end\n")

# one decision at split = $&mid; the search state lives in the const plot,
# and alters are made again after each reset, which reloads the circuit
DECIDE = """alterparam split = $&mid
reset
{alters}
tran 5p {t_end}n 0 20p
let dd = v(dout)[length(v(dout)) - 1] gt 0.5 * v(vdd)[length(v(vdd)) - 1]
set dv = $&dd
setplot const
destroy all
if $dv
  let hi = mid
else
  let lo = mid
end"""


def search(tag, alters, centre, span, steps):
    body = [f"let lo = {centre} - {span}", f"let hi = {centre} + {span}", "let k = 0",
            f"while k lt {steps}", "let mid = (lo + hi) / 2",
            DECIDE.format(alters="\n".join(alters), t_end=sa_offset.T_END), "let k = k + 1", "end",
            "let off = (lo + hi) / 2", f"echo model_amp {tag} $&off"]
    return body


def amp_groups(devices):
    groups = {}
    for name, (kind, gate, channel) in AMP_DEVICES.items():
        found = [(d, w, l) for d, k, pins, w, l in devices
                 if k == kind and pins[1] == gate and {pins[0], pins[2]} == channel]
        if not found:
            raise BenchError(f"yansa_sense: no {kind} with gate {gate} between {sorted(channel)}")
        groups[name] = (kind, found)
    return groups


def amp_cases(groups):
    cases = []
    for name, (kind, fingers) in groups.items():
        area = sum(w * l for _, w, l in fingers) * 1e12
        for param in AMP_PARAMS[name]:
            step = K * sigma_of(kind, param, area)
            for sign, value in (("+", NOMINAL[param] + step), ("-", NOMINAL[param] - step)):
                changes = [(kit_device(f"xsa.{d}", kind), param, value, NOMINAL[param]) for d, _, _ in fingers]
                cases.append((f"{name}.{param}{sign}", changes))
    return cases


def amp_deck(header, netlist, cases):
    body = search("a00", [], 0, SEARCH_SPAN, SEARCH_STEPS)
    body.append("let centre = off")
    for index, (_, changes) in enumerate(cases, 1):
        alters = alter_lines(changes)
        body += search(f"a{index:02d}", alters, "centre", CASE_SPAN, CASE_STEPS)
    return AMP_DECK.format(header=header, netlist=netlist, **sa_offset.included(), body="\n".join(body))


# ---- runs ----
def ngspice(run, name, deck):
    with open(os.path.join(run, f"{name}.sp"), "w") as f:
        f.write(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(run, f"{name}.log"), "w") as f:
        f.write(log)
    if done.returncode != 0 or re.search(r"error|too small|singular|no such", log, re.I):
        raise BenchError(f"ngspice failed in {name}.sp (see {name}.log)")
    return log


def wlm_of(corner):
    with open(TABLE, newline="") as f:
        for row in csv.DictReader(line for line in f if not line.startswith("#")):
            if row["corner"] == corner:
                return float(row["wlm_v"]), float(row["alpha"]), float(row["fit_half_v"])
    raise BenchError(f"corner {corner} is not in {TABLE}")


def measure():
    run = os.environ.get("SIGNOFF_DIR", ".")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    wlm, alpha, half = wlm_of(os.environ["SIGNOFF_CORNER"])
    with open(netlist) as f:
        netlist_text = f.read()
    started = time.time()

    # cell
    cell = subckt_devices(netlist_text, "yansa_bitcell")
    cases = cell_cases(cell)
    log = ngspice(run, "model_cell", cell_deck(header, netlist, vdd, wlm, cases, cell, (wlm - half, wlm + half)))
    alpha_own = (write_margin(run, "w1") - write_margin(run, "w0")) / (2 * half)
    for name, value in re.findall(r"^model_nominal (\S+) (\S+)", log, re.M):
        param = name.split(".")[1]
        expected = NOMINAL.get(param)
        if expected is not None and abs(float(value) - expected) > 1e-12:
            raise BenchError(f"mismatch is on in the cell run: {name} = {value}")
    rows = dict((tag, (float(i), float(q))) for tag, i, q in re.findall(r"^model_cell (\S+) (\S+) (\S+)", log, re.M))
    lines = []
    for index, (case, _) in enumerate(cases):
        tag = f"c{index:02d}"
        if tag not in rows:
            raise BenchError(f"the cell run printed nothing for case {case}")
        iread, q = rows[tag]
        if q > 0.3 * vdd:
            raise BenchError(f"case {case}: the cell read with Q = {q:.3f} V, not in its 0 state")
        figures = cell_figures(run, tag, vdd)
        figures["iread_a"] = iread
        lines += [f"{fig}/{case} = {value:.9g}" for fig, value in figures.items()]
    lines.append(f"wnm_low_bl_v/nominal = {write_margin(run, 'bl'):.9g}")

    # amplifier
    groups = amp_groups(subckt_devices(netlist_text, "yansa_sense"))
    acases = amp_cases(groups)
    log = ngspice(run, "model_amp", amp_deck(header, netlist, acases))
    offsets = dict(re.findall(r"^model_amp (\S+) (\S+)", log, re.M))
    for index, (case, _) in enumerate([("nominal", [])] + acases):
        tag = f"a{index:02d}"
        if tag not in offsets:
            raise BenchError(f"the amplifier run printed nothing for case {case}")
        value = float(offsets[tag])
        span = SEARCH_SPAN if index == 0 else CASE_SPAN
        centre = 0.0 if index == 0 else float(offsets["a00"])
        if abs(value - centre) > span * (1 - 2 ** (1 - (SEARCH_STEPS if index == 0 else CASE_STEPS))):
            raise BenchError(f"case {case}: the offset search ran to the end of its +-{span * 1e3:g} mV window")
        lines.append(f"offset_v/{case} = {value:.9g}")
    with open(os.path.join(run, "model_cases.txt"), "w") as f:
        f.write("\n".join(lines) + "\n")

    cell_params = [f"{d[0]}.{p}" for d in cell for p in CELL_PARAMS]
    amp_params = [f"{name}.{p}" for name in groups for p in AMP_PARAMS[name]]
    return {"run": run, "vdd": vdd, "wlm": wlm, "alpha": alpha, "alpha_own": alpha_own, "cell_params": cell_params,
            "amp_params": amp_params, "seconds": time.time() - started}


def calibrated(alpha, alpha_own):
    """True while the nominal cell keeps to the table's line (its samples spread by 1.3-2.9%).

    WLm and alpha belong to the designed cell. A nominal cell whose own slope
    over the fit window is more than ALPHA_TOL away is another cell: on the
    table's line a pull-up ten times too wide still reads 300 mV of AWNM at
    sf (13 mV of WNM at VDD, own slope 1.08 against 2.24). Its yield cannot
    be stated until its own table is made, so the bench reports its macro
    write yield as failed.
    """
    return abs(alpha_own / alpha - 1) <= ALPHA_TOL


def judge(text, vdd, wlm, alpha, cell_params, amp_params):
    """The model's figures from the bench's case results (text of model_cases.txt)."""
    values = model.parse_results(text)
    slopes = {}
    nominal = {}
    for figure, params, resolution in (
            ("wnm_v", cell_params, 0.0), ("rsnm_q1_v", cell_params, 0.0), ("rsnm_q0_v", cell_params, 0.0),
            ("iread_a", cell_params, 0.0), ("offset_v", amp_params, CASE_SPAN / 2 ** CASE_STEPS)):
        f0, plus, minus = model.block(values, figure, params)
        nominal[figure] = f0
        slopes[figure] = model.sensitivities(figure, f0, plus, minus, K, resolution)

    # systematic write losses
    if "wnm_low_bl_v/nominal" not in values:
        raise model.SensitivityError("no result for wnm_low_bl_v/nominal")
    bl_loss = nominal["wnm_v"] - values["wnm_low_bl_v/nominal"]
    if bl_loss < 0:
        raise model.SensitivityError(f"a low bitline of {BL_BUDGET * 1e3:g} mV raised WNM by {-bl_loss * 1e3:.2f} mV")
    trip_loss = alpha * TRIP_GAP_BUDGET

    out = model.evaluate(
        awnm(nominal["wnm_v"], alpha, vdd, wlm), slopes["wnm_v"],
        {"rsnm_q1": (nominal["rsnm_q1_v"], slopes["rsnm_q1_v"]),
         "rsnm_q0": (nominal["rsnm_q0_v"], slopes["rsnm_q0_v"])},
        nominal["iread_a"], slopes["iread_a"], nominal["offset_v"], slopes["offset_v"],
        write_loss=bl_loss + trip_loss)
    out["bl_loss"], out["trip_loss"] = bl_loss, trip_loss
    return out


def main():
    try:
        bench = measure()
        with open(os.path.join(bench["run"], "model_cases.txt")) as f:
            text = f.read()
        inside = calibrated(bench["alpha"], bench["alpha_own"])
        alpha = bench["alpha"] if inside else bench["alpha_own"]
        try:
            out = judge(text, bench["vdd"], bench["wlm"], alpha, bench["cell_params"], bench["amp_params"])
        except model.SensitivityError as err:
            if inside:
                raise
            sys.stderr.write(f"model: {err}\n")
            out = None
    except (BenchError, model.SensitivityError, ValueError) as err:
        sys.stderr.write(f"model: {err}\n")
        return 1
    mv, ua = 1e3, 1e6
    print(f"alpha_own = {bench['alpha_own']:.4f}")
    print(f"alpha_dev_pct = {(bench['alpha_own'] / bench['alpha'] - 1) * 100:.2f}")
    print(f"alpha_used = {alpha:.4f}")
    if not inside:
        sys.stderr.write("model: the nominal cell has left the table's line (alpha %.3f against %.3f); "
                         "its macro write yield is reported as failed\n" % (bench["alpha_own"], bench["alpha"]))
        print("column_yield = 0")
        print("macro_yield = 0")
        print("macro_write_fail_ppm = 1e6")
        if out is None:
            print(f"runtime_s = {bench['seconds']:.1f}")
            return 0
        for name in ("column_yield", "macro_yield", "macro_write_fail_ppm"):
            out.pop(name)
    print(f"awnm_mean_mv = {out['awnm_mean'] * mv:.3f}")
    print(f"awnm_sigma_mv = {out['awnm_sigma'] * mv:.3f}")
    print(f"awnm_mu_sigma = {out['awnm_mu_sigma']:.3f}")
    print(f"write_bl_loss_mv = {out['bl_loss'] * mv:.3f}")
    print(f"write_trip_loss_mv = {out['trip_loss'] * mv:.3f}")
    print(f"write_mean_mv = {out['write_mean'] * mv:.3f}")
    print(f"macro_mu_sigma = {out['macro_mu_sigma']:.3f}")
    print(f"z_checked = {model.Z_CHECKED:g}")
    print(f"z_trusted = {model.Z_TRUSTED:g}")
    print(f"p_wf = {out['p_wf']:.4g}")
    for lobe in ("rsnm_q1", "rsnm_q0"):
        print(f"{lobe}_mean_mv = {out[lobe + '_mean'] * mv:.3f}")
        print(f"{lobe}_sigma_mv = {out[lobe + '_sigma'] * mv:.3f}")
    print(f"p_read_fail = {out['p_read_fail']:.4g}")
    print(f"iread_ua = {out['iread'] * ua:.3f}")
    print(f"iread_sigma_ua = {out['iread_sigma'] * ua:.3f}")
    print(f"offset_mv = {out['offset'] * mv:.3f}")
    print(f"offset_sigma_mv = {out['offset_sigma'] * mv:.3f}")
    print(f"split_mv = {out['split'] * mv:.2f}")
    print(f"split_sigma_mv = {out['split_sigma'] * mv:.2f}")
    print(f"p_sense_fail = {out['p_sense_fail']:.4g}")
    if "column_yield" in out:
        print(f"column_yield = {out['column_yield']:.9f}")
    if "macro_yield" in out:
        print(f"macro_yield = {out['macro_yield']:.9f}")
    if "macro_write_fail_ppm" in out:
        print(f"macro_write_fail_ppm = {out['macro_write_fail_ppm']:.4g}")
    print(f"runtime_s = {bench['seconds']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
