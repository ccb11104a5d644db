"""The frozen TRIM code of a die of each process of the kit, for the whole-macro benches (trim/frozen.json).

A die's code is found once at the tester, at its process, 1.8 V and 27 C, and then frozen (trim/trim.py). The
macro and wake benches simulate the die of each corner's process without mismatch, so they take the code that
the production trim gives that die: this script runs the margin bench's trim scan (bench/margin.py: its fixture,
its scan plan, one transient a code, the replica's REP_MATCH read with VALID) on that die for each process, with
the kit's models at 1.8 V and 27 C and each process's resistor and capacitor corner as the specification's
corners give it (bench/blocks/run_block.py: header), and trim.pick decides. The result is written to
trim/frozen.json with the readings behind each code. A die that the trim rejects has no code, and the script
then fails (exit 1) and writes nothing: a bench never runs on a code that the procedure would not give.

    python3 trim/frozen.py [--jobs N]     (make frozen)

Each scan is one ngspice session (about 1.4 GB and one to three CPU-minutes); --jobs (default 1) runs that many
processes side by side.
"""

import argparse
import concurrent.futures
import json
import os
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, ".."))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "bench"))
sys.path.insert(0, os.path.join(ROOT, "bench", "blocks"))
import trim  # noqa: E402

OUT = os.path.join(HERE, "frozen.json")
# process: the specification's corner whose resistor and capacitor corners that process's die carries
PROCESSES = {"tt": "tt", "ss": "ss_cold", "ff": "ff_hot", "sf": "sf_cold", "fs": "fs_hot"}
TESTER_VDD, TESTER_TEMP = 1.8, 27
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                         "sky130_fd_sc_hd.spice")
CELL_FILES = ["build/seq/seq.sp", "netlist/header.sp", "netlist/ml_bias.sp", "netlist/ctl_drv.sp",
              "netlist/sl_drv.sp", "netlist/word.sp", "netlist/word_rep.sp"]


class FrozenError(RuntimeError):
    """A scan that could not run or a die that the trim rejects."""


def codes_table(results):
    """The table written to trim/frozen.json from {process: (Trim, readings)}; fails on a rejected die."""
    rejected = {p: r.reason for p, (r, _) in results.items() if r.rejected}
    if rejected:
        raise FrozenError("the trim rejects the die of " + "; ".join(f"{p}: {why}" for p, why in rejected.items()))
    return {"generator": "trim/frozen.py (make frozen): bench/margin.py's trim scan on a die without mismatch at "
                         f"{TESTER_VDD} V and {TESTER_TEMP} C, trim/trim.py's pick",
            "codes": {p: r.code for p, (r, _) in sorted(results.items())},
            "flips": {p: r.flip for p, (r, _) in sorted(results.items())},
            "readings": {p: list(readings) for p, (_, readings) in sorted(results.items())}}


def netlist_file(folder):
    """One file that includes every cell the fixture uses (the project's netlists and the kit's cell library)."""
    path = os.path.join(folder, "cells.spice")
    for name in CELL_FILES:
        if not os.path.exists(os.path.join(ROOT, name)):
            raise FrozenError(f"missing {name} (make seq builds the sequencer's netlist)")
    lines = [f'.include "{KIT_CELLS}"'] + [f'.include "{os.path.join(ROOT, name)}"' for name in CELL_FILES]
    open(path, "w").write("\n".join(lines) + "\n")
    return path


def scan_process(process, root_folder):
    """The trim scan of the nominal die of one process: (Trim, readings)."""
    import margin
    import ngsession
    import run_block
    folder = os.path.join(root_folder, process)
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.spice")
    open(header, "w").write("\n".join(run_block.header(PROCESSES[process], 1, False, TESTER_VDD, TESTER_TEMP)) + "\n")
    netlist = netlist_file(folder)
    first = margin.scan_plan(0)
    path = os.path.join(folder, "scan.sp")
    open(path, "w").write(margin.deck(header, netlist, first))
    open(os.path.join(folder, ".spiceinit"), "w").write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    lines = []
    session = ngsession.Session(folder)
    try:
        session.command(f"set wr_singlescale\nset wr_vecnames\nsource {path}")
        session.command("save " + " ".join(margin.SAVED) + f"\noption temp={TESTER_TEMP:g}")
        run = margin.Run(session, folder)
        readings, _ = margin.scan(run, lines.append, margin.sources(first, TESTER_VDD))
    finally:
        session.close()
    open(os.path.join(folder, "scan.log"), "w").write("\n".join(lines) + "\n")
    return trim.pick(readings), readings


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--out", default=OUT)
    args = parser.parse_args(argv[1:])
    folder = os.path.join(ROOT, "build", "frozen")
    os.makedirs(folder, exist_ok=True)
    results = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {p: pool.submit(scan_process, p, folder) for p in PROCESSES}
        for process, future in futures.items():
            result, readings = future.result()
            results[process] = (result, readings)
            print(f"{process}: readings {readings}: {result.reason or f'code {result.code} (flip at {result.flip})'}",
                  flush=True)
    try:
        table = codes_table(results)
    except FrozenError as error:
        raise SystemExit(f"frozen: {error}") from None
    with tempfile.NamedTemporaryFile("w", dir=os.path.dirname(os.path.abspath(args.out)), delete=False) as out:
        json.dump(table, out, indent=1)
        out.write("\n")
    os.replace(out.name, args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main(sys.argv)
