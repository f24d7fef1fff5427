#!/usr/bin/env python3
"""Make docs/mc1000.csv, docs/mc1000.md and docs/wnm_normal_probability.png from 1000 cell samples a corner.

By default the draw is signoff's own, seeds 1-1000, so the 100 samples that CI runs
(seeds 1-100) are the first tenth of it.
"""
import argparse
import datetime
import json
import math
import os
import shutil
import subprocess
import sys
import tempfile
import time

import numpy as np
from scipy.stats import norm

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from yansa.stats import ml_mean_sigma, p_wf  # noqa: E402

CONFIG = "signoff/yansa.toml"
CORNERS = ["tt", "sf"]
SAMPLES = 1000
OUT = os.path.join("build", "mc1000")
RECORD = os.path.join(OUT, "run.json")
CSV = os.path.join("docs", "mc1000.csv")
SUMMARY = os.path.join("docs", "mc1000.md")
PLOT = os.path.join("docs", "wnm_normal_probability.png")
FIGURES = ["awnm_mv", "wnm_vdd_mv", "rsnm_q1_mv", "rsnm_q0_mv"]
COLUMNS = ["corner", "seed", "status"] + FIGURES

# A tail is called when an empirical low quantile lies more than this many of
# its own standard errors below the fitted line. At two, the four comparisons
# (two quantiles, two corners) would call one in about ten Gaussian draws.
TAIL_ERRORS = 3.0
TAIL_PROBABILITIES = [0.001, 0.01]


def seeds(samples, draw):
    base = 10000 * draw if draw else 0
    return list(range(base + 1, base + samples + 1))


def command(corner, samples, jobs, draw):
    words = ["signoff", "sim", CONFIG, "cell_margin", "--corner", corner,
             "--samples", str(samples), "-j", str(jobs), "--out", f"{OUT}/{corner}"]
    if draw:
        words += ["--seed", str(draw)]
    return words


def utc_now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC")


# runs
def run(corners, samples, jobs, draw):
    os.makedirs(os.path.join(ROOT, OUT), exist_ok=True)
    record = {"samples": samples, "draw": draw, "jobs": jobs, "corners": {}}
    for corner in corners:
        words = command(corner, samples, jobs, draw)
        shutil.rmtree(os.path.join(ROOT, OUT, corner), ignore_errors=True)
        print(" ".join(words), flush=True)
        start, clock = utc_now(), time.monotonic()

        # The sim's verdict is not ours: rows such as awnm_alpha_track judge the
        # corner's samples against limits, and a miss there is no failed sample.
        # Each sample's own output is checked in collect() instead.
        with open(os.path.join(ROOT, OUT, f"{corner}.log"), "w") as log:
            result = subprocess.run(words, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        seconds = time.monotonic() - clock
        record["corners"][corner] = {"command": " ".join(words), "start": start, "end": utc_now(),
                                     "seconds": round(seconds, 1), "returncode": result.returncode}
        print(f"{corner}: {seconds:.0f} s, signoff sim exit {result.returncode}", flush=True)
        with open(os.path.join(ROOT, RECORD), "w") as f:
            json.dump(record, f, indent=1)
    return record


# per-sample figures
def read_figures(path):
    figures = {}
    if not os.path.exists(path):
        return figures
    with open(path) as f:
        for line in f:
            name, sep, value = line.partition("=")
            if sep:
                try:
                    figures[name.strip()] = float(value)
                except ValueError:
                    pass
    return figures


def sample_row(corner, seed, folder):
    row = {"corner": corner, "seed": seed}
    figures = read_figures(os.path.join(folder, "post.log"))
    if read_figures(os.path.join(folder, "run.log")).get("cell_margin_sweeps") != 4:
        row["status"] = "sim_failed"
    elif not all(name in figures and math.isfinite(figures[name]) for name in FIGURES):
        row["status"] = "post_failed"
    else:
        row["status"] = "ok"
    for name in FIGURES:
        row[name] = figures.get(name)
    return row


def collect(corner, samples, draw):
    folder = os.path.join(ROOT, OUT, corner, "spec", "cell_margin")
    rows, missing = [], []
    for index, seed in enumerate(seeds(samples, draw), 1):
        sample = os.path.join(folder, f"{corner}_sample_{seed}")
        if not os.path.isdir(sample):
            missing.append(seed)
            continue
        rows.append(sample_row(corner, seed, sample))
    if missing:
        sys.exit(f"mc_1000: {corner}: {len(missing)} of {samples} samples have no run folder "
                 f"in {folder} (first seed {missing[0]})")
    return rows


# statistics
def fit(values):
    mean, sigma = ml_mean_sigma(values)
    return {"mean": mean, "sigma": sigma, "ratio": mean / sigma, "p_wf": p_wf(mean / sigma)}


def low_tail(values, mean, sigma):
    """Empirical low quantiles against the fitted Gaussian, each with its sampling error."""
    n = len(values)
    points = []
    for p in TAIL_PROBABILITIES:
        z = norm.ppf(p)
        empirical = float(np.quantile(values, p))
        line = mean + z * sigma
        error = sigma * math.sqrt(p * (1 - p) / n) / norm.pdf(z)
        points.append({"p": p, "z": z, "empirical": empirical, "line": line,
                       "short": (line - empirical) / sigma, "errors": (line - empirical) / error})
    return points


def summarise(rows, corners):
    summary = {}
    for corner in corners:
        ok = [r for r in rows if r["corner"] == corner and r["status"] == "ok"]
        failed = sum(1 for r in rows if r["corner"] == corner and r["status"] != "ok")
        entry = {"n": len(ok), "failed": failed}
        for name in ("awnm_mv", "wnm_vdd_mv"):
            values = np.array([r[name] for r in ok])
            entry[name] = fit(values)
            entry[name]["tail"] = low_tail(values, entry[name]["mean"], entry[name]["sigma"])
        summary[corner] = entry
    return summary


def tail_sentence(corner, stats):
    tail = stats["wnm_vdd_mv"]["tail"]
    parts = []
    for t in tail:
        side = "below" if t["short"] > 0 else "above"
        parts.append(f"the {t['p'] * 100:g}% quantile is {t['empirical']:.1f} mV against "
                     f"{t['line']:.1f} mV on the line (mean - {-t['z']:.2f} sigma), "
                     f"{abs(t['short']):.2f} sigma {side} it ({abs(t['errors']):.1f} standard errors)")
    text = f"At {corner}, {parts[0]}, and {parts[1]}. "
    worst = max(tail, key=lambda t: t["errors"])
    if worst["errors"] > TAIL_ERRORS:
        return text + (f"Conventional WNM shows a tail on its small side at {corner}, which the "
                       f"Gaussian fit understates at the {worst['p'] * 100:g}% point.")
    if worst["errors"] > 2:
        return text + (f"The {worst['p'] * 100:g}% point leans toward a tail, but within "
                       f"{TAIL_ERRORS:g} standard errors, so we call no small-side tail of "
                       f"conventional WNM at {corner}.")
    return text + f"Conventional WNM shows no tail on its small side at {corner}."


def probability(p):
    return "below 1e-300" if p == 0 else f"{p:.1e}"


# outputs
def record_lines(record, draw):
    lines = []
    for corner, entry in record["corners"].items():
        lines.append(f"{corner}: {entry['command']}")
        lines.append(f"    started {entry['start']}, {entry['seconds']:.0f} s, signoff sim exit {entry['returncode']}")
    first, last = seeds(record["samples"], draw)[0], seeds(record["samples"], draw)[-1]
    note = (f"seeds {first}-{last} (signoff's default draw; CI's seeds 1-100 are its first tenth)"
            if not draw else f"seeds {first}-{last} (signoff sim --seed {draw})")
    return lines, note


def write_csv(rows, record, draw, path=CSV):
    lines, note = record_lines(record, draw)
    with open(os.path.join(ROOT, path), "w") as f:
        f.write("# generated by tools/mc_1000.py (make mc-1000); do not edit.\n")
        f.write(f"# {record['samples']} mismatch samples a corner of the schematic cell yansa_bitcell "
                f"(bench cell_margin), {note}.\n")
        f.write("# awnm_mv and wnm_vdd_mv at WL = VDD, rsnm_q1_mv and rsnm_q0_mv each read lobe;\n")
        f.write("# status ok, sim_failed (no sweeps in run.log) or post_failed (a figure missing).\n")
        for line in lines:
            f.write(f"# {line.strip()}\n")
        f.write(",".join(COLUMNS) + "\n")
        for row in rows:
            cells = [row["corner"], str(row["seed"]), row["status"]]
            cells += ["" if row[name] is None else f"{row[name]:.3f}" for name in FIGURES]
            f.write(",".join(cells) + "\n")


def parse_model(text):
    model = {}
    for item in text.split(","):
        corner, mean, sigma = item.split(":")
        model[corner] = (float(mean), float(sigma))
    return model


def write_summary(summary, record, draw, model, path=SUMMARY):
    lines, note = record_lines(record, draw)
    date = min(entry["start"] for entry in record["corners"].values())[:10]
    out = [f"# Write margin of the bit cell, {record['samples']} samples a corner", "",
           "Generated by tools/mc_1000.py (`make mc-1000`); do not edit.", "",
           f"The schematic bit cell (yansa_bitcell) was run through the cell_margin bench in "
           f"{record['samples']} fixed-seed mismatch samples at each corner, {note}. "
           f"The run was made on {date}. AWNM is taken at the corner's WLm and extrapolated to VDD "
           f"with the committed alpha (benches/cell_margin_wlm.csv), and conventional WNM is taken "
           f"at WL = VDD. Mean and sigma are maximum-likelihood estimates over the samples that "
           f"ran, and P_WF = Phi(-mean/sigma). Every sample is listed in docs/mc1000.csv.", "",
           "| Corner | N | Failed | AWNM mean (mV) | AWNM sigma (mV) | AWNM mean/sigma | AWNM P_WF "
           "| WNM mean (mV) | WNM sigma (mV) | WNM mean/sigma | WNM P_WF |",
           "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, s in summary.items():
        a, w = s["awnm_mv"], s["wnm_vdd_mv"]
        out.append(f"| {corner} | {s['n']} | {s['failed']} | {a['mean']:.1f} | {a['sigma']:.2f} | "
                   f"{a['ratio']:.2f} | {probability(a['p_wf'])} | {w['mean']:.1f} | {w['sigma']:.2f} | "
                   f"{w['ratio']:.1f} | {probability(w['p_wf'])} |")
    out += ["", "## Small-side tail of conventional WNM", "",
            "![WNM and AWNM on normal-probability axes](wnm_normal_probability.png)", "",
            "The plot shows each sample against its standard normal quantile, so a Gaussian "
            "margin lies on a straight line. We compare the empirical 1% and 0.1% quantiles of "
            "conventional WNM with the fitted line at mean - 2.33 sigma and mean - 3.09 sigma, and "
            "count the distance in the quantile's own standard error, sqrt(p (1 - p) / N) / phi(z) "
            "sigma (0.12 sigma at 1% and 0.30 sigma at 0.1% for 1000 samples). A tail is called "
            f"beyond {TAIL_ERRORS:g} standard errors. Note that with 1000 samples the 0.1% quantile "
            "rests on the two lowest samples.", ""]
    for corner, s in summary.items():
        out += [tail_sentence(corner, s), ""]

    out += ["## Model AWNM sigma against the Monte Carlo (D9)", ""]
    if model:
        out += ["The model's AWNM figures were given to the generator (`--model`); they come "
                "from the model, not from a simulation. The sigma error is model sigma over Monte "
                "Carlo sigma, less one (the goal model_awnm_sigma_error_pct holds its magnitude to "
                "15% against the 100 samples of CI). The Monte Carlo sigma has a relative standard "
                "error of about 1/sqrt(2N), 2.2% for 1000 samples.", "",
                "| Corner | Model mean (mV) | Model sigma (mV) | Monte Carlo sigma (mV) | "
                "Sigma error (%) | Monte Carlo standard error (%) |",
                "|---|---|---|---|---|---|"]
        for corner, s in summary.items():
            if corner not in model:
                continue
            mean, sigma = model[corner]
            mc = s["awnm_mv"]["sigma"]
            out.append(f"| {corner} | {mean:.1f} | {sigma:.2f} | {mc:.2f} | "
                       f"{(sigma / mc - 1) * 100:+.1f} | {100 / math.sqrt(2 * s['n']):.1f} |")
        out.append("")
    else:
        out += ["Not filled: the model's AWNM mean and sigma were not given to this run. "
                "`python3 tools/mc_1000.py --from-existing --model tt:MEAN_MV:SIGMA_MV,sf:MEAN_MV:SIGMA_MV` "
                "adds them here and draws the model's line on the plot without rerunning.", ""]

    out += ["## Run", "", "```"] + lines + ["```", ""]
    with open(os.path.join(ROOT, path), "w") as f:
        f.write("\n".join(out))


def plot(rows, summary, model, title, path=PLOT):
    os.environ["MPLCONFIGDIR"] = tempfile.mkdtemp(prefix="mpl-")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = list(summary)
    names = [("wnm_vdd_mv", "WNM at WL = VDD (mV)"), ("awnm_mv", "AWNM (mV)")]
    fig, axes = plt.subplots(2, len(corners), figsize=(11.25, 6.25), squeeze=False)
    for column, corner in enumerate(corners):
        ok = [r for r in rows if r["corner"] == corner and r["status"] == "ok"]
        for line, (name, label) in enumerate(names):
            ax = axes[line][column]
            values = np.sort([r[name] for r in ok])
            n = len(values)

            # Blom plotting positions
            z = norm.ppf((np.arange(1, n + 1) - 0.375) / (n + 0.25))
            stats = summary[corner][name]
            ax.plot(z, values, ".", ms=2.5, color="C0", label=f"{n} samples")
            ends = np.array([z[0], z[-1]])
            ax.plot(ends, stats["mean"] + stats["sigma"] * ends, color="C3", lw=1,
                    label=f"ML Gaussian: {stats['mean']:.1f} mV, sigma {stats['sigma']:.2f} mV")
            if name == "awnm_mv" and corner in model:
                mean, sigma = model[corner]
                ax.plot(ends, mean + sigma * ends, color="k", lw=1, ls="--",
                        label=f"model: {mean:.1f} mV, sigma {sigma:.2f} mV")
            for tail in stats["tail"]:
                ax.axvline(tail["z"], color="0.6", lw=0.6, ls=":")
            ax.set_ylabel(label)
            ax.grid(alpha=0.3)
            if line == 0:
                top = ax.secondary_xaxis("top", functions=(norm.cdf, norm.ppf))
                top.set_xticks([0.001, 0.01, 0.1, 0.5, 0.9, 0.99, 0.999])
                top.set_xticklabels(["0.1%", "1%", "10%", "50%", "90%", "99%", "99.9%"], fontsize=7)
            ax.legend(fontsize=7, loc="upper left")
            if line == 0:
                ax.set_title(f"{corner} (cumulative probability above)", fontsize=9)
            else:
                ax.set_xlabel("standard normal quantile z (sigma)")
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, path), dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-j", dest="jobs", type=int, default=4, help="cores for signoff sim")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=0, help="signoff sim --seed (0: the default draw)")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--from-existing", action="store_true",
                        help=f"rebuild the outputs from {OUT} and {RECORD} without running")
    parser.add_argument("--model", help="the model's AWNM per corner, tt:MEAN_MV:SIGMA_MV,sf:...")
    args = parser.parse_args()
    model = parse_model(args.model) if args.model else {}

    if args.from_existing:
        path = os.path.join(ROOT, RECORD)
        if not os.path.exists(path):
            sys.exit(f"mc_1000: {path} is missing; run 'make mc-1000' first")
        with open(path) as f:
            record = json.load(f)
    else:
        record = run(args.corners.split(","), args.samples, args.jobs, args.seed)
    corners = list(record["corners"])
    draw = record["draw"]

    rows = []
    for corner in corners:
        rows += collect(corner, record["samples"], draw)
    summary = summarise(rows, corners)

    write_csv(rows, record, draw)
    write_summary(summary, record, draw, model)
    _, note = record_lines(record, draw)
    date = min(entry["start"] for entry in record["corners"].values())[:10]
    plot(rows, summary, model, f"Schematic bit cell, Monte Carlo of {date} (make mc-1000), "
         f"{note.split(' (')[0]}; dotted: the 1% and 0.1% points")

    print(f"{'corner':6} {'N':>5} {'failed':>6} {'AWNM mean':>10} {'sigma':>7} {'m/s':>6} "
          f"{'P_WF':>9} {'WNM mean':>9} {'sigma':>7} {'m/s':>6}")
    for corner, s in summary.items():
        a, w = s["awnm_mv"], s["wnm_vdd_mv"]
        print(f"{corner:6} {s['n']:5d} {s['failed']:6d} {a['mean']:10.1f} {a['sigma']:7.2f} "
              f"{a['ratio']:6.2f} {a['p_wf']:9.2e} {w['mean']:9.1f} {w['sigma']:7.2f} {w['ratio']:6.1f}")
        print("  " + tail_sentence(corner, s))


if __name__ == "__main__":
    main()
