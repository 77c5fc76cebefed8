#!/usr/bin/env python3
"""Block benches at the crossed corners, as plain ngspice runs with the kit's corner libraries"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"

# Crossings, then the locked corners for comparing this route with signoff sim
CORNERS = {
    "ss_cold": {"mos": "ss", "res": "wcs", "cap": "wcs", "vdd": 1.08, "temp": -20},
    "ff_hot_low": {"mos": "ff", "res": "bcs", "cap": "bcs", "vdd": 1.08, "temp": 85},
    "ss_passives_bcs": {"mos": "ss", "res": "bcs", "cap": "bcs", "vdd": 1.08, "temp": 85},
    "ff_passives_wcs": {"mos": "ff", "res": "wcs", "cap": "wcs", "vdd": 1.32, "temp": -20},
    "ss_high_cold": {"mos": "ss", "res": "wcs", "cap": "wcs", "vdd": 1.32, "temp": -20},
    "ss_high_hot": {"mos": "ss", "res": "wcs", "cap": "wcs", "vdd": 1.32, "temp": 85},
    "tt_low_cold": {"mos": "tt", "res": "typ", "cap": "typ", "vdd": 1.08, "temp": -20},
    "tt_low_hot": {"mos": "tt", "res": "typ", "cap": "typ", "vdd": 1.08, "temp": 85},
    "tt_high_cold": {"mos": "tt", "res": "typ", "cap": "typ", "vdd": 1.32, "temp": -20},
    "tt_high_hot": {"mos": "tt", "res": "typ", "cap": "typ", "vdd": 1.32, "temp": 85},
    "ff_low_cold": {"mos": "ff", "res": "bcs", "cap": "bcs", "vdd": 1.08, "temp": -20},
    "ff_high_hot": {"mos": "ff", "res": "bcs", "cap": "bcs", "vdd": 1.32, "temp": 85},
    "typ": {"mos": "tt", "res": "typ", "cap": "typ", "vdd": 1.20, "temp": 27},
    "slow": {"mos": "ss", "res": "wcs", "cap": "wcs", "vdd": 1.08, "temp": 85},
    "fast": {"mos": "ff", "res": "bcs", "cap": "bcs", "vdd": 1.32, "temp": -20},
}
CROSSINGS = ["ss_cold", "ff_hot_low", "ss_passives_bcs", "ff_passives_wcs"]

# Shortest bench of each block
BENCHES = {
    "quad": "benches/quad.spice",
    "cell": "benches/cell.spice",
    "phase": "benches/phase.spice",
    "divider": "benches/divider.spice",
    "startup": "benches/startup.spice",
    "startup_held": "benches/startup_held.spice",
}

# Options that signoff/txdac.toml gives every run
OPTIONS = ".option seed=1 method=gear klu"

# Post scripts that take a bench's figures from what its deck wrote
POSTS = {"cell": "model/cell_phasors.py", "startup": "benches/startup.py", "startup_held": "benches/startup.py --runs held"}
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def corner_lines(corner):
    return [
        f".lib {MODELS}/cornerMOSlv.lib mos_{corner['mos']}",
        f".lib {MODELS}/cornerCAP.lib cap_{corner['cap']}",
        f".lib {MODELS}/cornerRES.lib res_{corner['res']}",
        f".temp {corner['temp']}",
    ]


def kit_lines(corner):
    """The kit's other libraries, loaded as signoff loads them"""
    return [
        f".lib {MODELS}/cornerMOShv.lib mos_{corner['mos']}",
        f".lib {MODELS}/cornerHBT.lib hbt_{corner['res']}",
        f".lib {MODELS}/cornerDIO.lib dio_{corner['mos']}",
        f".include {MODELS}/sg13g2_bondpad.lib",
    ]


def absolute_includes(text, deck, folder):
    """Point every relative .include at its file, trying the deck's folder first and then the root.

    signoff replaces $ROOT in the text it assembles, so a project file that names $ROOT is copied into
    the run folder with the root written out.
    """
    def replace(match):
        target = match.group(2)
        if target.startswith("/") or target.startswith("$"):
            return match.group(0)
        for base in (deck.parent, ROOT):
            source = base / target
            if source.exists():
                content = source.read_text()
                if "$ROOT" in content:
                    copy = folder / f"rooted_{source.name}"
                    copy.write_text(content.replace("$ROOT", str(ROOT)))
                    return f"{match.group(1)}{copy}"
                return f"{match.group(1)}{source.resolve()}"
        # The kit's cells are found on the sourcepath of .spiceinit
        return match.group(0)
    return re.sub(r"^(\.include\s+)(\S+)", replace, text, flags=re.MULTILINE | re.IGNORECASE)


def signoff_deck(deck, corner, folder):
    """A deck written for signoff sim, with the models, temperature and supplies that signoff would give it."""
    lines = deck.read_text().splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    body = absolute_includes(body, deck, folder).replace("$ROOT", str(ROOT))
    header = corner_lines(corner) + kit_lines(corner) + [
        f".param vdd={corner['vdd']} vdig={corner['vdd']}",
        OPTIONS,
    ]
    return f"{title}, crossed corner\n" + "\n".join(header) + "\n" + body + "\n"


def divider_deck(deck, corner, folder):
    """The divider sweep carries its own slow corner, so its corner lines are replaced one by one."""
    text = absolute_includes(deck.read_text(), deck, folder)
    replacements = [
        (r"^\.lib \S+/cornerMOSlv\.lib mos_ss$", corner_lines(corner)[0]),
        (r"^\.lib \S+/cornerCAP\.lib cap_wcs$", corner_lines(corner)[1]),
        (r"^\.lib \S+/cornerRES\.lib res_wcs$", corner_lines(corner)[2]),
        (r"^\.temp 85$", corner_lines(corner)[3]),
        (r"^\.param vsup=1\.08 ", f".param vsup={corner['vdd']} "),
        (r"^let vhalf = 0\.54$", f"let vhalf = {corner['vdd'] / 2}"),
        (r"0\.8 \* 1\.08", f"0.8 * {corner['vdd']}"),
    ]
    for pattern, new in replacements:
        text, count = re.subn(pattern, new, text, flags=re.MULTILINE)
        if count == 0:
            raise RuntimeError(f"crossings: {deck} no longer has a line matching {pattern!r}")
    return text


def run(bench, corner_name, out):
    deck = ROOT / BENCHES[bench]
    corner = CORNERS[corner_name]
    folder = out / bench / corner_name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # Write the plain deck beside the kit's .spiceinit
    text = divider_deck(deck, corner, folder) if bench == "divider" else signoff_deck(deck, corner, folder)
    (folder / "run.sp").write_text(text)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")

    # Run it and keep the log
    environment = dict(os.environ, PDK="ihp-sg13g2", ROOT=str(ROOT))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "run.log").write_text(result.stdout)

    # Read the figures that the deck and its post script print
    figures = {}
    problems = []
    if result.returncode != 0:
        problems.append(f"ngspice exit code {result.returncode}")
    output = result.stdout
    if bench in POSTS and result.returncode == 0:
        script, *options = POSTS[bench].split()
        post = subprocess.run([sys.executable, str(ROOT / script), *options, "--dir", str(folder)], cwd=ROOT,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        (folder / "post.log").write_text(post.stdout)
        output += post.stdout
        if post.returncode != 0:
            problems.append(f"{POSTS[bench]} exit code {post.returncode}")
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if "simulation(s) aborted" in result.stdout:
        problems.append("transient aborted")
    if not figures:
        problems.append("no figures printed")
    return figures, problems, folder / "run.log"


def summary(results, out):
    lines = ["# Block benches at crossed corners", "",
             "Plain ngspice runs of benches/crossings.py, schematic, with the kit's corner libraries.", ""]
    for corner_name in dict.fromkeys(corner for _, corner in results):
        corner = CORNERS[corner_name]
        lines.append(f"- {corner_name}: mos {corner['mos']}, res {corner['res']}, cap {corner['cap']}, "
                     f"{corner['vdd']} V, {corner['temp']} C")
    lines.append("")
    for bench in dict.fromkeys(bench for bench, _ in results):
        corners = [corner for name, corner in results if name == bench]
        lines += [f"## {bench}", "", "| Figure | " + " | ".join(corners) + " |",
                  "|---|" + "---|" * len(corners)]
        names = []
        for corner in corners:
            names += [name for name in results[(bench, corner)][0] if name not in names]
        for name in names:
            cells = [results[(bench, corner)][0].get(name) for corner in corners]
            lines.append(f"| {name} | " + " | ".join("" if value is None else f"{value:.6g}" for value in cells) + " |")
        lines.append("| run | " + " | ".join("FAILED: " + "; ".join(results[(bench, corner)][1])
                                            if results[(bench, corner)][1] else "ok" for corner in corners) + " |")
        lines.append("")
    path = out / "summary.md"
    path.write_text("\n".join(lines))
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--benches", nargs="+", default=list(BENCHES), choices=list(BENCHES))
    parser.add_argument("--corners", nargs="+", default=CROSSINGS, choices=list(CORNERS))
    parser.add_argument("--out", default="build/crossings", help="folder for the runs and the summary")
    arguments = parser.parse_args()
    if "PDK_ROOT" not in os.environ or shutil.which("ngspice") is None:
        sys.exit("crossings: PDK_ROOT and ngspice are needed")

    # Run each bench at each corner, one run at a time
    out = (ROOT / arguments.out).resolve()
    results = {}
    for bench in arguments.benches:
        for corner in arguments.corners:
            print(f"crossings: {bench} at {corner} ...", flush=True)
            figures, problems, log = run(bench, corner, out)
            results[(bench, corner)] = (figures, problems)
            state = "FAILED: " + "; ".join(problems) if problems else f"{len(figures)} figures"
            print(f"crossings: {bench} at {corner}: {state} ({log})", flush=True)

    # Write the summary and fail on any failed run
    path = summary(results, out)
    print(f"crossings: wrote {path}")
    failed = [f"{bench} at {corner}" for (bench, corner), (_, problems) in results.items() if problems]
    if failed:
        print("crossings: FAILED runs: " + ", ".join(failed), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
