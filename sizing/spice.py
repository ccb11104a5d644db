"""ngspice plumbing for the sizing fit: corners, device lines, running decks, reading wrdata files.

Every reader here fails loudly: a missing, empty, short or garbled sweep file raises SweepFileError, and a
ngspice run that exits non-zero or leaves no output raises NgspiceError. Nothing is ever read as zero.
"""

import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np


class SweepFileError(RuntimeError):
    """A sweep file is missing, empty, short or garbled."""


class NgspiceError(RuntimeError):
    """A ngspice run failed."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str  # section name in the kit's combined .lib
    vdd: float  # V
    temp_c: float  # C


# The project's five corners (architecture, "Corners").
CORNERS = (
    Corner("tt", "tt", 1.80, 27.0),
    Corner("ss_cold", "ss", 1.62, -40.0),
    Corner("ff_hot", "ff", 1.98, 105.0),
    Corner("sf_cold", "sf", 1.62, -40.0),
    Corner("fs_hot", "fs", 1.62, 105.0),
)
CORNER_BY_NAME = {c.name: c for c in CORNERS}

DEVICES = ("nfet", "pfet")
MODEL = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}

END_DIFF = 0.29  # um, end (contacted) diffusion length
SHARED_DIFF = 0.25  # um, diffusion shared inside a stack


def kit_lib():
    """Path of the kit's combined model library; raises if it is not installed."""
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(path):
        raise NgspiceError(f"kit model library not found: {path}")
    return path


def end_diffusion(w):
    """(area um^2, perimeter um) of an end diffusion of width w um."""
    return w * END_DIFF, 2.0 * (w + END_DIFF)


def shared_diffusion(w):
    """(area um^2, perimeter um) of a diffusion shared by two devices of a stack (each device's share)."""
    return w * SHARED_DIFF, w + 0.5


def mos_line(name, d, g, s, b, device, w, l, drain="end", source="end"):
    """One kit MOS instance line with junction geometry from the layout plan (units um)."""
    geo = {"end": end_diffusion, "shared": shared_diffusion}
    ad, pd = geo[drain](w)
    as_, ps = geo[source](w)
    return (f"X{name} {d} {g} {s} {b} {MODEL[device]} l={l:.3f} w={w:.3f} "
            f"ad={ad:.4f} as={as_:.4f} pd={pd:.3f} ps={ps:.3f}")


def deck_header(title, corner):
    return [f"* {title}", f".lib {kit_lib()} {corner.process}", f".temp {corner.temp_c:g}",
            ".options gmin=1e-15"]


def control_open():
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]


def run_deck(run_dir, deck_lines, expected_files):
    """Write deck.sp into run_dir, run ngspice in batch there, check it left every expected file.

    Returns run_dir. Raises NgspiceError on a non-zero exit or a missing output file.
    """
    os.makedirs(run_dir, exist_ok=True)
    for f in expected_files:  # stale files from an earlier run must not pass for new ones
        p = os.path.join(run_dir, f)
        if os.path.exists(p):
            os.remove(p)
    with open(os.path.join(run_dir, ".spiceinit"), "w") as fh:
        fh.write("set ngbehavior=hsa\nset ng_nomodcheck\n")
    with open(os.path.join(run_dir, "deck.sp"), "w") as fh:
        fh.write("\n".join(deck_lines) + "\n")
    with open(os.path.join(run_dir, "ngspice.log"), "w") as log:
        rc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_dir, stdout=log, stderr=subprocess.STDOUT,
                            check=False).returncode
    if rc != 0:
        raise NgspiceError(f"ngspice exited {rc} in {run_dir} (see ngspice.log)")
    missing = [f for f in expected_files if not os.path.isfile(os.path.join(run_dir, f))]
    if missing:
        raise NgspiceError(f"ngspice left no {', '.join(missing)} in {run_dir}")
    return run_dir


def run_parallel(jobs, workers=2):
    """Run (run_dir, deck_lines, expected_files) jobs, at most `workers` ngspice processes at once.

    Every job is waited for; the first failure is raised after all have finished.
    """
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_deck, *job) for job in jobs]
        errors = []
        for fut in futures:
            try:
                fut.result()
            except Exception as exc:  # collected, re-raised below
                errors.append(exc)
    if errors:
        raise errors[0]


def read_wrdata(path, columns, sweep=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    columns: the vector names expected after the scale column, in order (compared case-insensitively).
    sweep: if given, the expected scale values; the file must hold exactly these rows.
    Returns a float array of shape (rows, 1 + len(columns)). Raises SweepFileError on a missing or empty
    file, a wrong header, a row with the wrong number of fields or a non-number, a non-finite value, or a
    scale that differs from the expected sweep.
    """
    if not os.path.isfile(path):
        raise SweepFileError(f"sweep file missing: {path}")
    with open(path) as fh:
        lines = [ln for ln in fh.read().splitlines() if ln.strip()]
    if not lines:
        raise SweepFileError(f"sweep file empty: {path}")
    header = lines[0].split()
    want = [c.lower() for c in columns]
    if len(header) != 1 + len(want) or [h.lower() for h in header[1:]] != want:
        raise SweepFileError(f"{path}: header {header} does not name the columns {columns}")
    rows = []
    for i, ln in enumerate(lines[1:], start=2):
        fields = ln.split()
        if len(fields) != len(header):
            raise SweepFileError(f"{path}:{i}: {len(fields)} fields, expected {len(header)}")
        try:
            vals = [float(x) for x in fields]
        except ValueError as exc:
            raise SweepFileError(f"{path}:{i}: not a number: {ln!r}") from exc
        if not all(np.isfinite(vals)):
            raise SweepFileError(f"{path}:{i}: non-finite value: {ln!r}")
        rows.append(vals)
    if not rows:
        raise SweepFileError(f"sweep file has a header and no data: {path}")
    data = np.array(rows)
    if sweep is not None:
        sweep = np.asarray(sweep, dtype=float)
        if data.shape[0] != sweep.size:
            raise SweepFileError(f"{path}: {data.shape[0]} rows, expected {sweep.size}")
        if not np.allclose(data[:, 0], sweep, rtol=0, atol=1e-6 * max(np.abs(sweep).max(), 1e-30)):
            raise SweepFileError(f"{path}: scale column differs from the expected sweep")
    return data
