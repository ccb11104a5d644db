"""Run one of the whole-macro decks (bench/macro.sp, bench/wake.sp) at signoff's corner, with the die's frozen
trim code for the corner's process, then its post-processing script.

    python3 bench/corner_run.py macro|wake

A die's TRIM code is found once at the tester (the die's process, 1.8 V, 27 C: trim/trim.py) and then frozen, so
the code that the macro sees at a corner depends on the corner's process: trim/frozen.json (written by
trim/frozen.py) gives it for each process of the kit. signoff runs this script once for each corner with
SIGNOFF_HEADER (the kit's models for the corner), SIGNOFF_NETLIST (the listed cells), SIGNOFF_DIR and
SIGNOFF_PROCESS set. The script writes SIGNOFF_DIR/run.sp: the header and the cells, then the bench's deck with
its `.include` of netlist/jerit.sp replaced by that file's top-level subcircuits (its own `.include` lines are
the listed cells, which come from SIGNOFF_NETLIST), its other `.include` paths made absolute and its own `.param
vdd` dropped (the header's is the corner's supply: a later definition would win), then the TRIM
sources of the frozen code (bench/stimulus.py: trim_sources). ngspice runs it in SIGNOFF_DIR with one thread
(run.log), and the bench's post-processing script (bench/macro_post.py or bench/wake_post.py) reads what it
wrote. Printed: trim_code, then every figure of the post-processing script.
Fails (exit 1) for a process that trim/frozen.json does not give, a missing or garbled code table, a deck whose
netlist include is missing, an ngspice run that fails, or a post-processing script that fails.
"""

import json
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, ".."))
sys.path.insert(0, HERE)
import stimulus  # noqa: E402

FROZEN = os.path.join(ROOT, "trim", "frozen.json")
BENCHES = {"macro": ("bench/macro.sp", "bench/macro_post.py", "build/bench/macro_plan.json"),
           "wake": ("bench/wake.sp", "bench/wake_post.py", "build/bench/wake_plan.json")}
TOP = os.path.join(ROOT, "netlist", "jerit.sp")
INCLUDE = re.compile(r"(?im)^\s*\.include\s+(\S+)\s*$")
VDD_PARAM = re.compile(r"(?i)^\s*\.param\s+vdd\s*=")
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


class RunError(RuntimeError):
    """A run that cannot be made or that failed."""


def frozen_code(process, path=FROZEN):
    """The frozen TRIM code of a die of this process, from the table that trim/frozen.py writes."""
    try:
        table = json.load(open(path))
    except (OSError, ValueError) as error:
        raise RunError(f"cannot read the frozen codes {path}: {error}") from None
    codes = table.get("codes") if isinstance(table, dict) else None
    if not isinstance(codes, dict):
        raise RunError(f"{path}: no 'codes' table")
    if process not in codes:
        raise RunError(f"{path}: no frozen code for process {process!r}")
    code = codes[process]
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 15:
        raise RunError(f"{path}: the code of process {process!r} is {code!r}, not 0 to 15")
    return code


def top_cells(path=TOP):
    """netlist/jerit.sp without its `.include` lines: the macro's top subcircuits, whose leaf cells come from
    signoff's netlist."""
    text = open(path).read()
    if not re.search(r"(?im)^\.subckt\s+jerit\b", text):
        raise RunError(f"{path}: no .subckt jerit")
    return INCLUDE.sub(lambda m: f"* (listed cell from signoff's netlist: {m[1]})", text)


def compose(deck_text, deck_dir, header, netlist, trim_lines, top_text):
    """The run's deck: title, header, cells, the deck's body with the macro's top in place of its include."""
    lines = deck_text.splitlines()
    if not lines:
        raise RunError("empty deck")
    found = 0
    body = []
    for line in lines[1:]:
        if VDD_PARAM.match(line):
            body.append(f"* (the deck's own {line.strip()} dropped: the corner's supply comes from the header)")
            continue
        match = INCLUDE.match(line)
        if not match:
            body.append(line)
            continue
        path = os.path.normpath(os.path.join(deck_dir, match[1].strip('"')))
        if path == os.path.normpath(TOP):
            found += 1
            body.append(top_text.rstrip("\n"))
        else:
            body.append(f'.include "{path}"')
    if found != 1:
        raise RunError(f"the deck includes netlist/jerit.sp {found} times, not once")
    out = [lines[0], f'.include "{header}"', f'.include "{netlist}"',
           "* TRIM: the die's frozen code (trim/frozen.json)", *trim_lines, *body]
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise SystemExit("usage: corner_run.py macro|wake")
    deck, post, plan_path = BENCHES[argv[1]]
    try:
        env = {name: os.environ[name] for name in
               ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_PROCESS")}
    except KeyError as error:
        raise SystemExit(f"corner_run: {error.args[0]} is not set (signoff sets it)") from None
    try:
        code = frozen_code(env["SIGNOFF_PROCESS"])
        plan = json.load(open(os.path.join(ROOT, plan_path))) if argv[1] == "wake" else None
        trim_lines = stimulus.trim_sources(code, plan)
        text = compose(open(os.path.join(ROOT, deck)).read(), os.path.join(ROOT, os.path.dirname(deck)),
                       env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], trim_lines, top_cells())
    except (RunError, OSError, ValueError, stimulus.CaseError) as error:
        raise SystemExit(f"corner_run: {error}") from None
    folder = env["SIGNOFF_DIR"]
    open(os.path.join(folder, "run.sp"), "w").write(text)
    open(os.path.join(folder, ".spiceinit"), "w").write("\n".join(SPICEINIT) + "\n")
    print(f"trim_code = {code}", flush=True)
    with open(os.path.join(folder, "run.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise SystemExit(f"corner_run: ngspice exited {done.returncode} (see {folder}/run.log)")
    done = subprocess.run([sys.executable, os.path.join(ROOT, post)], cwd=ROOT)
    if done.returncode != 0:
        raise SystemExit(f"corner_run: {post} exited {done.returncode}")


if __name__ == "__main__":
    main(sys.argv)
