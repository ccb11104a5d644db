"""Run one of the designer's block decks (bench/blocks/*_tb.sp) at one of the macro's corners.

    python3 bench/blocks/run_block.py DECK CORNER [--seed N] [--mismatch] [--vdd V] [--temp T] [--out DIR]

The deck is read as written, with the kit's models for the corner put after its title line in the form that
signoff's own runs use (the kit's continuous model files, the corner's process, resistor and capacitor files,
`.temp`, `.param vdd`), and `.option seed=N klu`. --mismatch sets MC_MM_SWITCH=1 (one mismatch draw a seed).
--vdd and --temp override the corner's supply and temperature (the crossings of the specification's ranges).
The run folder is build/blocks/DECK-CORNER[-sN][-VDD][-TEMP]/; the deck's `.include` lines are made absolute
($PDK_ROOT at a path's start is the kit's root).
ngspice runs there with one thread; the log is run.log, and every "name = value" line of it is printed. A run
that ngspice fails, or that prints no figure, exits 1.
"""

import argparse
import os
import re
import subprocess
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", ".."))

# name: (process, supply V, temperature C, resistors, capacitors): the corners of signoff/jerit.limits.toml
CORNERS = {
    "tt": ("tt", 1.80, 27, "typical", "typical"),
    "ss_cold": ("ss", 1.62, -40, "high", "high"),
    "ff_hot": ("ff", 1.98, 105, "low", "low"),
    "sf_cold": ("sf", 1.62, -40, "typical", "typical"),
    "fs_hot": ("fs", 1.62, 105, "typical", "typical"),
}
RES_PARAM = {"typical": "nom", "high": "high", "low": "low"}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)")


def header(corner, seed, mismatch, vdd=None, temp=None):
    process, cvdd, ctemp, res, cap = CORNERS[corner]
    vdd = cvdd if vdd is None else vdd
    temp = ctemp if temp is None else temp
    lines = [f"* run at {process}, {vdd} V, {temp} C, res {res}, cap {cap}, seed {seed}, mismatch {int(mismatch)}",
             f".param MC_MM_SWITCH={int(mismatch)}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {KIT}/continuous/parameters_fet_{process}.spice",
             f".include {KIT}/continuous/parameters_res_{RES_PARAM[res]}.spice",
             f".include {KIT}/continuous/parameters_cap_{RES_PARAM[cap]}.spice"]
    lines += [f".include {KIT}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {KIT}/corners/{process}.spice", f".include {KIT}/corners/{process}/specialized_cells.spice",
              f".include {KIT}/rescap/res_{res}__cap_{cap}.spice", f".include {KIT}/rescap/res_{res}__cap_{cap}__lin.spice",
              f".option seed={seed} klu", f".temp {temp}", f".param vdd={vdd}"]
    return lines


def absolute_includes(text, deck_dir):
    def fix(match):
        path = match.group(2).strip('"')
        if path.startswith("$PDK_ROOT/"):
            path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), path[len("$PDK_ROOT/"):])
        if not os.path.isabs(path):
            path = os.path.normpath(os.path.join(deck_dir, path))
        return f"{match.group(1)}{path}"
    return re.sub(r"(?im)^(\s*\.include\s+)(\S+)", fix, text)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("deck")
    ap.add_argument("corner", choices=sorted(CORNERS))
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--mismatch", action="store_true")
    ap.add_argument("--vdd", type=float)
    ap.add_argument("--temp", type=float)
    ap.add_argument("--out")
    args = ap.parse_args(argv)
    deck = os.path.abspath(args.deck)
    text = open(deck).read()
    title, _, body = text.partition("\n")
    name = os.path.splitext(os.path.basename(deck))[0]
    tag = f"{name}-{args.corner}" + (f"-s{args.seed}" if args.mismatch else "")
    tag += (f"-{args.vdd}V" if args.vdd is not None else "") + (f"-{args.temp}C" if args.temp is not None else "")
    out = os.path.abspath(args.out or os.path.join(ROOT, "build", "blocks", tag))
    os.makedirs(out, exist_ok=True)
    run = os.path.join(out, "run.sp")
    with open(run, "w") as f:
        f.write("\n".join([title] + header(args.corner, args.seed, args.mismatch, args.vdd, args.temp)) + "\n")
        f.write(absolute_includes(body, os.path.dirname(deck)))
    with open(os.path.join(out, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    with open(os.path.join(out, "run.log"), "w") as log:
        rc = subprocess.call(["ngspice", "-b", "run.sp"], cwd=out, stdout=log, stderr=subprocess.STDOUT)
    figures = [line.strip() for line in open(os.path.join(out, "run.log")) if FIGURE.match(line)]
    print(f"# {tag}: ngspice exit {rc}, log {os.path.relpath(os.path.join(out, 'run.log'), ROOT)}")
    for line in figures:
        print(line)
    if rc != 0 or not figures:
        print(f"# {tag}: {'ngspice failed' if rc else 'no figure printed'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
