#!/usr/bin/env python3
"""Block benches under mismatch, one gate group at a time"""

import argparse
import cmath
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import crossings

ROOT = Path(__file__).resolve().parent.parent
MODELS = crossings.MODELS
PERIOD_PS = 1e12 / 2.45e9

# Gate groups, as the block files and the prefixes of their device names
GROUPS = {
    "all": None,
    "divider_latches": ("divider.spice", r"^XM[NP](I[PN]|A[PN]|[CDYK][MS][PN])\b"),
    "divider_buffers": ("divider.spice", r"^XM[NP][123]LO"),
    "selector": ("phase_selector.spice", None),
    "lo_buffer": ("lo_buffer.spice", None),
    "array": ("dac_array.spice dac_cell.spice data_delay.spice", None),
    "divider_buffer_first": ("divider.spice", r"^XM[NP]1LO"),
    "selector_nand2": ("phase_selector.spice", r"^XM[NP][PST](IP|QP|IN|QN)\d"),
    "selector_nand4": ("phase_selector.spice", r"^XM[NP]4"),
    "lo_buffer_first": ("lo_buffer.spice", r"^XM[NP](IP|QP|IN|QN)1\b"),
    "none": ("", None),  # nominal, no device draws
}
BENCHES = {"quad": "benches/quad.spice", "cell": "benches/cell.spice"}
# Each bench's last figure, which a run that stopped early never prints
LAST = {"quad": "vmax_core_v", "cell": "vmax_cell_v"}
MOS = re.compile(r"^(X\S+\s.*\bsg13_lv_[np]mos\b.*)$", re.IGNORECASE)
FIGURE = crossings.FIGURE


def mask_netlists(group, folder, source):
    """Copy the blocks with every MOS outside the group drawn without mismatch (mm_ok=0)."""
    target = folder / "spice"
    shutil.copytree(source, target)
    if group == "all":
        return
    files, pattern = GROUPS[group]
    files = files.split()
    for path in sorted(target.glob("*.spice")):
        lines = path.read_text().splitlines()
        for index, line in enumerate(lines):
            if not MOS.match(line):
                continue
            body, _, comment = line.partition("$")
            inside = path.name in files and (pattern is None or re.match(pattern, body, re.IGNORECASE))
            if not inside:
                lines[index] = body.rstrip() + " mm_ok=0" + (" $" + comment if comment else "")
        path.write_text("\n".join(lines) + "\n")


def sample_deck(bench, seed, folder, params=()):
    """The bench with the typical corner's mismatch libraries and a fixed seed, as signoff writes a sample."""
    deck = folder / "benches" / Path(BENCHES[bench]).name
    lines = deck.read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(folder))
    header = [
        f".lib {MODELS}/cornerMOSlv.lib mos_tt_mismatch",
        f".lib {MODELS}/cornerMOShv.lib mos_tt_mismatch",
        f".lib {MODELS}/cornerRES.lib res_typ_mismatch",
        f".lib {MODELS}/cornerCAP.lib cap_typ_mismatch",
        f".lib {MODELS}/cornerHBT.lib hbt_typ_mismatch",
        f".lib {MODELS}/cornerDIO.lib dio_tt",
        f".include {MODELS}/sg13g2_bondpad.lib",
        f".option seed={seed} method=trap klu",
        ".temp 27",
        ".param vdd=1.2 vdig=1.2",
    ] + [f".param {param}" for param in params]
    return f"{lines[0]}, mismatch sample {seed}\n" + "\n".join(header) + "\n" + body + "\n"


def run(bench, group, seed, out, source, params=()):
    folder = out / bench / group / f"seed_{seed}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # Lay out the run folder as the project is laid out
    mask_netlists(group, folder, source)
    # Leave out bench files named as blocks, which ngspice would find first for a block's .include
    blocks = {path.name for path in (ROOT / "spice").glob("*.spice")}
    shutil.copytree(ROOT / "benches", folder / "benches", ignore=lambda _, names: [name for name in names if name in blocks])
    deck = folder / "benches" / "run.sp"
    deck.write_text(sample_deck(bench, seed, folder, params))
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")

    # Run from the folder's root, as signoff runs from the project's: ngspice looks for an include there
    # first and then beside the file that names it
    environment = dict(os.environ, PDK="ihp-sg13g2", ROOT=str(folder))
    result = subprocess.run(["ngspice", "-b", "benches/run.sp"], cwd=folder, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "run.log").write_text(result.stdout)

    # Append the post script's figures to the log
    if bench in crossings.POSTS and result.returncode == 0:
        post = subprocess.run([sys.executable, str(ROOT / crossings.POSTS[bench]), "--dir", str(folder)], cwd=ROOT,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        with (folder / "run.log").open("a") as log:
            log.write(post.stdout)
        if post.returncode != 0:
            figures, problems = read_log(folder / "run.log", bench)
            return figures, problems + [f"{crossings.POSTS[bench]} exit code {post.returncode}"]
    figures, problems = read_log(folder / "run.log", bench)
    if result.returncode != 0:
        problems.append(f"ngspice exit code {result.returncode}")
    return figures, problems


def read_log(path, bench):
    """Figures that a run printed, and what makes the run unusable."""
    if not path.exists():
        return {}, ["no run log"]
    text = path.read_text()
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    problems = [] if LAST[bench] in figures else [f"{LAST[bench]} not printed"]
    return figures, problems


def fundamental(start, end):
    """Complex fundamental of a unit pulse from start to end, times in ps modulo the period."""
    width = (end - start) % PERIOD_PS
    centre = start + width / 2
    return 2 / math.pi * math.sin(math.pi * width / PERIOD_PS) * cmath.exp(-2j * math.pi * centre / PERIOD_PS)


def image_ratios(figures):
    """Ideal-switch image of each sign state from the lines' edges, as an amplitude ratio.

    A cell's P side is high for ip.qn (I) and ip.qp (Q), its N side for in.qp (I) and in.qn (Q), so each
    pulse runs from the later rising edge to the earlier falling edge of its two lines.
    """
    ratios = []
    for state in ("00", "10", "01", "11"):
        def edge(line, kind):
            return figures[f"{line}_{kind}_s{state}_ps"]
        i_phasor = fundamental(edge("qn", "rise"), edge("ip", "fall")) - fundamental(edge("qp", "rise"), edge("in", "fall"))
        q_phasor = fundamental(edge("ip", "rise"), edge("qp", "fall")) - fundamental(edge("in", "rise"), edge("qn", "fall"))
        sidebands = sorted((abs(i_phasor + 1j * q_phasor), abs(i_phasor - 1j * q_phasor)))
        ratios.append(sidebands[0] / sidebands[1])
    return ratios


def rms(values):
    return math.sqrt(sum(value * value for value in values) / len(values)) if values else float("nan")


def summary(bench, results, seeds, out):
    lines = [f"# {bench} under mismatch", "",
             "Plain ngspice runs of benches/mismatch.py at typical, schematic, the kit's mismatch libraries with "
             f"seeds {seeds[0]} to {seeds[-1]}. In each group's runs only that group's MOS carry mismatch.", ""]
    figures = ["quad_err_ps", "duty_err_pct", "iq_duty_diff_pct"] if bench == "quad" else \
        ["cimd3_est_dbc", "image_est_dbc", "iq_skew_ps", "delay_spread_ps"]
    header = "| Group | " + " | ".join(f"rms {name}" for name in figures)
    if bench == "quad":
        header += " | rms image, dBc | worst image, dBc | share of the image power"
    header += " |"
    lines += [header, "|---" * (header.count("|") - 1) + "|"]
    total = None
    for group in GROUPS:
        runs = [results[(group, seed)] for seed in seeds if (group, seed) in results]
        good = [run for run, problems in runs if not problems]
        if not runs:
            continue
        if len(good) < len(runs):
            lines.append(f"| {group} | FAILED: {len(runs) - len(good)} of {len(runs)} runs |")
            continue
        cells = [f"{rms([run[name] for run in good]):.3g}" for name in figures]
        if bench == "quad":
            ratios = [ratio for run in good for ratio in image_ratios(run)]
            power = sum(ratio * ratio for ratio in ratios) / len(ratios)
            if group == "all":
                total = power
            share = f"{100 * power / total:.0f} %" if total else ""
            cells += [f"{10 * math.log10(power):.1f}", f"{20 * math.log10(max(ratios)):.1f}", share]
        lines.append(f"| {group} | " + " | ".join(cells) + " |")
    if bench == "quad":
        lines += ["", "The image is that of ideal switches driven by the lines' edges in each sign state (a cell's P "
                  "side high for ip.qn and ip.qp, its N side for in.qp and in.qn), over every state and seed."]
    path = out / bench / "summary.md"
    path.write_text("\n".join(lines) + "\n")
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", default="quad", choices=list(BENCHES))
    parser.add_argument("--groups", nargs="+", default=list(GROUPS), choices=list(GROUPS))
    parser.add_argument("--seeds", type=int, default=8, help="seeds 1 to N, as signoff numbers its samples")
    parser.add_argument("--seed-list", type=int, nargs="+", help="these seeds only, for a study")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/mismatch")
    parser.add_argument("--spice", default=str(ROOT / "spice"), help="folder of the block netlists to run")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE after the kit's libraries, for a study")
    parser.add_argument("--summary-only", action="store_true", help="read the logs of earlier runs, run nothing")
    arguments = parser.parse_args()
    if "PDK_ROOT" not in os.environ or shutil.which("ngspice") is None:
        sys.exit("mismatch: PDK_ROOT and ngspice are needed")

    # Run every group at every seed, a few runs at a time
    out = (ROOT / arguments.out).resolve()
    seeds = arguments.seed_list or list(range(1, arguments.seeds + 1))
    # The nominal group draws nothing, so it runs at the first seed alone
    jobs = [(group, seed) for group in arguments.groups for seed in (seeds[:1] if group == "none" else seeds)]
    results = {}

    def one(job):
        group, seed = job
        if arguments.summary_only:
            figures, problems = read_log(out / arguments.bench / group / f"seed_{seed}" / "run.log", arguments.bench)
        else:
            figures, problems = run(arguments.bench, group, seed, out, Path(arguments.spice).resolve(), arguments.param)
        state = "FAILED: " + "; ".join(problems) if problems else f"{len(figures)} figures"
        print(f"mismatch: {arguments.bench} {group} seed {seed}: {state}", flush=True)
        return job, (figures, problems)

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        for job, result in pool.map(one, jobs):
            results[job] = result

    # Write the summary and fail on any failed run
    path = summary(arguments.bench, results, seeds, out)
    print(path.read_text())
    print(f"mismatch: wrote {path}")
    failed = [f"{group} seed {seed}" for (group, seed), (_, problems) in results.items() if problems]
    if failed:
        sys.exit("mismatch: FAILED runs: " + ", ".join(failed))


if __name__ == "__main__":
    main()
