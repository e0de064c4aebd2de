"""Each block's shortest bench at the crossings that the specification's ranges allow.

python3 -m kumsel.crossings [--jobs N] [--only BENCH]

Runs the bias start-up deck and every deck in benches/blocks/ once per
crossing with plain ngspice, one thread a run, and writes doc/crossings.md with
every printed figure, failures too. It runs outside CI.
"""

import argparse
import datetime
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = os.path.join(ROOT, "benches", "blocks")
LEAF_CELLS = ["bias", "rampgen", "level_up", "pixel", "test_pixel", "column_load", "colamp", "comparator"]
SIGN_OFF_DECKS = {"bias_startup": os.path.join(ROOT, "benches", "startup.sp")}
OUT = os.path.join(ROOT, "build", "crossings")

# name: process, res, cap, vdd, vddd, temp
CROSSINGS = {
    "slow": ("ss", "wcs", "wcs", 3.0, 1.08, -20),
    "ff_hot_low": ("ff", "typ", "typ", 3.0, 1.08, 85),
    "fs_hot_low": ("fs", "typ", "typ", 3.0, 1.08, 85),
    "sf_cold_low": ("sf", "typ", "typ", 3.0, 1.08, -20),
    "tt_wcs": ("tt", "wcs", "wcs", 3.3, 1.2, 27),
    "tt_bcs": ("tt", "bcs", "bcs", 3.3, 1.2, 27),
    "tt_wcs_low": ("tt", "wcs", "wcs", 3.0, 1.08, 27),
    "ss_bcs": ("ss", "bcs", "bcs", 3.0, 1.08, -20),
    "ff_wcs": ("ff", "wcs", "wcs", 3.6, 1.32, 85),
}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def header(crossing):
    process, res, cap, vdd, vddd, temp = CROSSINGS[crossing]
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    res_lib = {"typ": "res_typ", "wcs": "res_wcs", "bcs": "res_bcs"}[res]
    cap_lib = {"typ": "cap_typ", "wcs": "cap_wcs", "bcs": "cap_bcs"}[cap]
    hbt_lib = {"typ": "hbt_typ", "wcs": "hbt_wcs", "bcs": "hbt_bcs"}[res]
    dio_lib = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}.get(process, "dio_tt")
    return "\n".join([
        f"* crossing {crossing}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib {res_lib}",
        f".lib {models}/cornerCAP.lib {cap_lib}",
        f".lib {models}/cornerHBT.lib {hbt_lib}",
        f".lib {models}/cornerDIO.lib {dio_lib}",
        ".option seed=1 method=gear",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param vddd={vddd}",
    ]) + "\n"


def spiceinit(folder):
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {os.path.join(osdi, name)}" for name in sorted(os.listdir(osdi)) if name.endswith(".osdi")]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run(bench, crossing):
    """Figures that one deck printed at one crossing, or the reason it failed."""
    folder = os.path.join(OUT, bench, crossing)
    os.makedirs(folder, exist_ok=True)
    spiceinit(folder)
    with open(SIGN_OFF_DECKS.get(bench, os.path.join(BLOCKS, f"{bench}.sp"))) as handle:
        lines = handle.read().splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    # a deck written for signoff gets the leaf cells that signoff would give it
    if not re.search(r"^\.include\s+\S*circuits/", body, flags=re.M | re.I):
        cells = [f".include {ROOT}/circuits/{cell}.sp" for cell in LEAF_CELLS]
        kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
        body = "\n".join([f".include {kit}"] + cells) + "\n" + body
    body = re.sub(r"^(\.include\s+)(circuits/|benches/)", rf"\g<1>{ROOT}/\g<2>", body, flags=re.M | re.I)
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write(title + "\n" + header(crossing) + body + "\n")
    log = os.path.join(folder, "run.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                env=dict(os.environ, SPICE_USERINIT_DIR=folder), timeout=3600)
    figures = {}
    failed = None
    with open(log) as handle:
        for line in handle:
            found = FIGURE.match(line)
            if found:
                figures[found.group(1)] = found.group(2)
            if re.search(r"\berror\b", line, re.I) and failed is None:
                failed = line.strip()
    if result.returncode != 0:
        failed = failed or f"ngspice exit {result.returncode}"
    if not figures:
        failed = failed or "no figure printed"
    return figures, failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--only", action="append")
    args = parser.parse_args(argv)
    if "PDK_ROOT" not in os.environ:
        sys.exit("crossings: PDK_ROOT is not set")
    benches = sorted(SIGN_OFF_DECKS) + sorted(name[:-3] for name in os.listdir(BLOCKS) if name.endswith(".sp"))
    if args.only:
        benches = [b for b in benches if b in args.only]
    if not benches:
        sys.exit("crossings: no block bench to run")
    jobs = [(bench, crossing) for bench in benches for crossing in CROSSINGS]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(zip(jobs, pool.map(lambda job: run(*job), jobs)))

    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    lines = ["# Block benches at the crossings", "",
             f"Written by `python3 -m kumsel.crossings` (`make crossings`), run on {stamp}, schematic, "
             "plain ngspice with the kit's corner libraries. Crossings are process, passives, vdda, vddd "
             "and temperature:", ""]
    lines += ["| crossing | process | res, cap | vdda | vddd | temp |", "|---|---|---|---|---|---|"]
    for name, (process, res, cap, vdd, vddd, temp) in CROSSINGS.items():
        lines.append(f"| {name} | {process} | {res}, {cap} | {vdd} | {vddd} | {temp} |")
    failures = 0
    for bench in benches:
        names = sorted({n for c in CROSSINGS for n in results[(bench, c)][0]})
        lines += ["", f"## {bench}", "", "| crossing | " + " | ".join(names) + " | run |",
                  "|---|" + "---|" * (len(names) + 1)]
        for crossing in CROSSINGS:
            figures, failed = results[(bench, crossing)]
            failures += failed is not None
            cells = [figures.get(n, "-") for n in names]
            lines.append(f"| {crossing} | " + " | ".join(cells) + f" | {failed or 'ok'} |")
    os.makedirs(os.path.join(ROOT, "doc"), exist_ok=True)
    with open(os.path.join(ROOT, "doc", "crossings.md"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"crossings: {len(jobs)} runs, {failures} failed; doc/crossings.md written")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
