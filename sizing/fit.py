"""Fit the velocity-saturation compact model to ngspice DC sweeps of the kit's nfet_01v8 and pfet_01v8.

Model: Sevcenco and Brezeanu, "A Compact Analytical Modelling of the Electrical Characteristics of
Submicron Channel MOSFETs", Romanian Journal of Information Science and Technology, 2008 (sizing/vsat.py).

Per device, corner, width (FIT_WIDTHS) and length the fit follows the paper's section 5:
  n_s   from the weak-inversion slope of the transfer curve, eq. (15): n_s = 1 / (V_th max dlnI/dV_GS);
  V_T   first from the classical sqrt(I_D) extrapolation of the transfer curve (section 5), then refined
        with k by a least-squares fit of eqs. (9) and (10) to the strong-inversion part of the transfer
        curve at V_DS = VDD (relative error; k in closed form for each V_T);
  xi_c  one value for all lengths, so that V_OV,K = L xi_c (section 3, eq. (9)): the length dependence.
This is the active set: it serves delay, gm/ID and current-source sizing. The model has no drain-induced
barrier lowering, so a second set, the triode set, fits V_T, k and a free V_OV,K per length with eq. (7)
where a conducting compare stack works: the transfer curve at V_DS = 50 mV and the output curve at
V_GS = VDD up to V_DS = 0.6 V. It serves stack on-resistance only.

Command (the Makefile's `make sizing`):
    python -m sizing.fit --out build/sizing --tables sizing/tables
"""

import argparse
import os
import sys
import time
from dataclasses import dataclass, field

import numpy as np

from sizing import spice, vsat

LENGTHS = (0.15, 0.3, 0.5, 1.0, 2.0, 4.0)  # um
FIT_WIDTHS = (1.0, 0.42, 2.0)  # um: the reference width, the compare stacks' minimum width, wide units
VGS_STEP = 0.005  # V
VDS_STEP = 0.01  # V
IDVD_VGS = (0.7, 1.0, 1.3)  # V, plus VDD
LIN_VDS = 0.05  # V, the triode transfer curve
STACK_VDS_MAX = 0.6  # V, top of the triode set's output-curve range
STRONG_MARGIN = 0.10  # V above the sqrt-extrapolated V_T where the active fit starts
LIN_MARGIN = 0.15  # V above the linear-extrapolated V_T where the triode fit starts
V_OV_K_RANGE = (0.05, 1000.0)  # V, search range of the triode set's V_OV,K
XI_C_RANGE = (0.3, 1000.0)  # V/um, search range of xi_c; the top means no visible velocity saturation


@dataclass(frozen=True)
class Params:
    """Model parameters of one device at one length, SI units (k in A/V^2)."""

    vt: float
    k: float
    n_s: float
    v_ov_k: float
    rms: float  # relative rms error of the fit over its points
    worst: float  # largest relative error of the fit over its points


@dataclass
class DeviceFit:
    device: str
    corner: spice.Corner
    width: float  # um
    lengths: tuple
    active: list
    triode: list
    xi_c: float = 0.0  # V/um
    v_th: float = field(default=0.0)

    def at(self, length, region="active"):
        """Parameters at length um: exact on the fitted lengths, interpolated in log L between them."""
        sets = self.active if region == "active" else self.triode
        ls = np.log(np.array(self.lengths))
        x = np.log(length)
        if x < ls[0] - 1e-9 or x > ls[-1] + 1e-9:
            raise ValueError(f"length {length} um outside the fitted range {self.lengths}")

        def interp(vals, log=False):
            v = np.array(vals)
            return float(np.exp(np.interp(x, ls, np.log(v)))) if log else float(np.interp(x, ls, v))

        return Params(vt=interp([p.vt for p in sets]), k=interp([p.k for p in sets], log=True),
                      n_s=interp([p.n_s for p in sets]), v_ov_k=interp([p.v_ov_k for p in sets], log=True),
                      rms=max(p.rms for p in sets), worst=max(p.worst for p in sets))


# ---------------------------------------------------------------- sweep plan and deck

def vgs_grid(vdd):
    return np.round(np.arange(round(vdd / VGS_STEP) + 1) * VGS_STEP, 9)


def vds_grid(vdd):
    return np.round(np.arange(round(vdd / VDS_STEP) + 1) * VDS_STEP, 9)


def idvg_name(vds):
    return f"idvg_vds{round(vds * 1000):04d}.txt"


def idvd_name(vgs):
    return f"idvd_vgs{round(vgs * 1000):04d}.txt"


def sweep_plan(corner):
    """[(file, kind, fixed bias V)]: transfer curves at three V_DS, output curves at four V_GS."""
    plan = [(idvg_name(v), "idvg", v) for v in (LIN_VDS, corner.vdd / 2, corner.vdd)]
    plan += [(idvd_name(v), "idvd", v) for v in IDVD_VGS + (corner.vdd,)]
    return plan


def current_columns(widths=FIT_WIDTHS, lengths=LENGTHS):
    """Ammeter names; column n = (width index) * len(lengths) + (length index)."""
    return [f"i(vm{n})" for n in range(len(widths) * len(lengths))]


def column(width, length, widths=FIT_WIDTHS, lengths=LENGTHS):
    return widths.index(width) * len(lengths) + lengths.index(length)


def sweep_deck(device, corner, widths=FIT_WIDTHS, lengths=LENGTHS):
    """One deck per device and corner: every width and length on one gate and drain, one ammeter each.

    A pfet is run with source and bulk at 0 and negative gate and drain, so magnitudes read directly.
    """
    s = 1.0 if device == "nfet" else -1.0
    lines = spice.deck_header(f"sizing.fit sweeps, {device} at {corner.name}", corner)
    lines += ["vg g 0 0", "vd d 0 0"]
    for width in widths:
        for length in lengths:
            n = column(width, length, widths, lengths)
            lines.append(f"vm{n} d d{n} 0")
            lines.append(spice.mos_line(f"m{n}", f"d{n}", "g", "0", "0", device, width, length))
    lines += spice.control_open()
    cols = " ".join(current_columns(widths, lengths))
    files = []
    for fname, kind, bias in sweep_plan(corner):
        if kind == "idvg":
            lines.append(f"alter vd dc = {s * bias:.4f}")
            lines.append(f"dc vg 0 {s * corner.vdd:.4f} {s * VGS_STEP:.4f}")
        else:
            lines.append(f"alter vg dc = {s * bias:.4f}")
            lines.append(f"dc vd 0 {s * corner.vdd:.4f} {s * VDS_STEP:.4f}")
        lines.append(f"wrdata {fname} {cols}")
        files.append(fname)
    lines += ["quit", ".endc", ".end"]
    return lines, files


def sweep_dir(out, device, corner):
    return os.path.join(out, "sweeps", f"{device}_{corner.name}")


def load_sweeps(run_dir, device, corner, widths=FIT_WIDTHS, lengths=LENGTHS):
    """Read every sweep file of one device and corner: {(kind, bias): (scale, currents[n, columns])}.

    Magnitudes: a pfet's negative scale and currents are sign-flipped. Raises SweepFileError if a file is
    missing or garbled, or if the current at full drive is not positive for every length.
    """
    s = 1.0 if device == "nfet" else -1.0
    out = {}
    for fname, kind, bias in sweep_plan(corner):
        grid = vgs_grid(corner.vdd) if kind == "idvg" else vds_grid(corner.vdd)
        data = spice.read_wrdata(os.path.join(run_dir, fname), current_columns(widths, lengths), sweep=s * grid)
        scale, cur = s * data[:, 0], s * data[:, 1:]
        if np.any(cur[-1] <= 0):
            raise spice.SweepFileError(f"{run_dir}/{fname}: no positive current at the end of the sweep")
        out[(kind, round(bias, 6))] = (scale, cur)
    return out


# ---------------------------------------------------------------- extraction

def extract_n_s(vgs, i_d, v_th):
    """Section 3, eq. (15): n_s = 1 / (V_th max dln(I_D)/dV_GS) over the transfer curve in the active region."""
    pos = i_d > 0
    if pos.sum() < 5:
        raise ValueError("transfer curve has too few positive points for n_s")
    slope = np.gradient(np.log(i_d[pos]), vgs[pos])
    return float(1.0 / (v_th * slope.max()))


def extract_vt_sqrt(vgs, i_d):
    """Classical V_T (section 5): sqrt(I_D) against V_GS extrapolated to zero at its steepest point."""
    sq = np.sqrt(np.maximum(i_d, 0.0))
    slope = np.gradient(sq, vgs)
    p = int(np.argmax(slope))
    if slope[p] <= 0:
        raise ValueError("transfer curve never rises")
    return float(vgs[p] - sq[p] / slope[p])


def extract_vt_linear(vgs, i_d, v_ds):
    """Classical linear-region V_T: I_D against V_GS extrapolated at its steepest point, minus V_DS/2."""
    slope = np.gradient(i_d, vgs)
    p = int(np.argmax(slope))
    if slope[p] <= 0:
        raise ValueError("transfer curve never rises")
    return float(vgs[p] - i_d[p] / slope[p] - v_ds / 2.0)


def _best_k(model_unit_k, meas):
    """k minimising the relative squared error sum((k g / y - 1)^2), and that error's rms; g: (..., n)."""
    r = model_unit_k / meas
    k = r.sum(axis=-1) / (r * r).sum(axis=-1)
    err = np.sqrt(np.mean((k[..., None] * r - 1.0) ** 2, axis=-1))
    return k, err


def fit_strong(vgs, vds, i_d, w_over_l, vt_guess, v_ov_k=None, vt_span=0.3, rounds=4):
    """Least-squares fit of V_T, k and V_OV,K to strong-inversion points with eqs. (7), (9), (10).

    vgs, vds, i_d: equal-length arrays of points (V_GS, V_DS, I_D), all meant to lie above V_T.
    Grid search over V_T (linear) and V_OV,K (logarithmic; held at v_ov_k if given), refined a fixed
    number of rounds; k in closed form. Minimises the relative error. Returns Params with n_s = nan.
    """
    vgs, vds, i_d = (np.asarray(a, dtype=float) for a in (vgs, vds, i_d))
    if vgs.size < 4 or np.any(i_d <= 0):
        raise ValueError("fit_strong needs at least 4 points of positive current")
    vts = np.linspace(vt_guess - vt_span, vt_guess + vt_span, 61)
    aks = np.array([v_ov_k]) if v_ov_k is not None else np.geomspace(*V_OV_K_RANGE, 121)
    best = None
    for _ in range(rounds):
        v_ov = vgs[None, None, :] - vts[:, None, None]
        ok = np.all(v_ov > 1e-3, axis=-1)[:, 0]
        if not ok.any():
            raise ValueError("no V_T in the search range leaves every point in strong inversion")
        g = vsat.drain_current(w_over_l, 1.0, np.maximum(v_ov[ok], 1e-3), vds[None, None, :],
                               aks[None, :, None])
        k, err = _best_k(g, i_d[None, None, :])
        iv, ia = np.unravel_index(int(np.argmin(err)), err.shape)
        if best is None or err[iv, ia] < best[0]:
            best = (float(err[iv, ia]), float(vts[ok][iv]), float(k[iv, ia]), float(aks[ia]))
        dv = vts[1] - vts[0]
        vts = np.linspace(best[1] - 2 * dv, best[1] + 2 * dv, 21)
        if v_ov_k is None:
            ratio = aks[1] / aks[0]
            lo, hi = max(best[3] / ratio ** 2, V_OV_K_RANGE[0]), min(best[3] * ratio ** 2, V_OV_K_RANGE[1])
            aks = np.geomspace(lo, hi, 21)
    _, vt, k, ak = best
    rel = vsat.drain_current(w_over_l, k, vgs - vt, vds, ak) / i_d - 1.0
    return Params(vt=vt, k=k, n_s=float("nan"), v_ov_k=ak, rms=float(np.sqrt(np.mean(rel ** 2))),
                  worst=float(np.abs(rel).max()))


def fit_active_set(vgs, currents, lengths, width, v_ds, v_th, rounds=3):
    """Active set of every length from transfer curves at V_DS (normally VDD), one curve per length.

    n_s per length from eq. (15) (extract_n_s). V_T and k per length, and one xi_c for all lengths, so that
    V_OV,K = L xi_c (section 3, eq. (9)): xi_c is searched on a logarithmic grid refined a fixed number of
    rounds, each candidate scored by the rms over lengths of the per-length fit errors (fit_strong).
    Returns (list of Params, xi_c in V/um).
    """
    curves = []
    for j, length in enumerate(lengths):
        i_d = currents[:, j]
        vt0 = extract_vt_sqrt(vgs, i_d)
        m = (vgs >= vt0 + STRONG_MARGIN) & (i_d > 0)
        curves.append((vgs[m], np.full(m.sum(), v_ds), i_d[m], width / length, vt0,
                       extract_n_s(vgs, i_d, v_th)))

    def score(xi):
        ps = [fit_strong(v, d, i, wl, vt0, v_ov_k=xi * length)
              for (v, d, i, wl, vt0, _), length in zip(curves, lengths)]
        return float(np.sqrt(np.mean([p.rms ** 2 for p in ps]))), ps

    xis = np.geomspace(*XI_C_RANGE, 31)
    best = None
    for _ in range(rounds):
        for xi in xis:
            err, ps = score(xi)
            if best is None or err < best[0]:
                best = (err, float(xi), ps)
        ratio = xis[1] / xis[0]
        xis = np.geomspace(max(best[1] / ratio, XI_C_RANGE[0]), min(best[1] * ratio, XI_C_RANGE[1]), 9)
    _, xi, ps = best
    params = [Params(vt=p.vt, k=p.k, n_s=c[5], v_ov_k=p.v_ov_k, rms=p.rms, worst=p.worst)
              for p, c in zip(ps, curves)]
    return params, xi


def fit_triode(vgs_lin, i_lin, vds_out, i_out, w_over_l, v_ds_lin, vgs_out, n_s):
    """Triode set: eq. (7) on the transfer curve at v_ds_lin and the output curve at vgs_out up to 0.6 V."""
    vt0 = extract_vt_linear(vgs_lin, i_lin, v_ds_lin)
    m1 = (vgs_lin >= vt0 + LIN_MARGIN) & (i_lin > 0)
    m2 = (vds_out >= 0.02) & (vds_out <= STACK_VDS_MAX + 1e-9)
    vgs = np.concatenate([vgs_lin[m1], np.full(m2.sum(), vgs_out)])
    vds = np.concatenate([np.full(m1.sum(), v_ds_lin), vds_out[m2]])
    i_d = np.concatenate([i_lin[m1], i_out[m2]])
    p = fit_strong(vgs, vds, i_d, w_over_l, vt0)
    return Params(vt=p.vt, k=p.k, n_s=n_s, v_ov_k=p.v_ov_k, rms=p.rms, worst=p.worst)


def fit_device(sweeps, device, corner, width, widths=FIT_WIDTHS, lengths=LENGTHS):
    """Both parameter sets for every length of one device at one corner and width, from load_sweeps()."""
    v_th = float(vsat.thermal_voltage(corner.temp_c))
    vgs_h, i_h = sweeps[("idvg", round(corner.vdd, 6))]
    vgs_l, i_l = sweeps[("idvg", round(LIN_VDS, 6))]
    vds_o, i_o = sweeps[("idvd", round(corner.vdd, 6))]
    cols = [column(width, length, widths, lengths) for length in lengths]
    i_h, i_l, i_o = i_h[:, cols], i_l[:, cols], i_o[:, cols]
    active, xi = fit_active_set(vgs_h, i_h, lengths, width, corner.vdd, v_th)
    triode = [fit_triode(vgs_l, i_l[:, j], vds_o, i_o[:, j], width / length, LIN_VDS, corner.vdd, a.n_s)
              for j, (length, a) in enumerate(zip(lengths, active))]
    return DeviceFit(device=device, corner=corner, width=width, lengths=tuple(lengths), active=active,
                     triode=triode, xi_c=xi, v_th=v_th)


# ---------------------------------------------------------------- command

def run_sweeps(out, corners, workers):
    jobs = []
    for corner in corners:
        for device in spice.DEVICES:
            lines, files = sweep_deck(device, corner)
            jobs.append((sweep_dir(out, device, corner), lines, files))
    spice.run_parallel(jobs, workers=workers)


def pick(fits, corner_name, device, width):
    """The fit made at the width nearest to width (um), compared in 1/W."""
    ws = [w for (c, d, w) in fits if c == corner_name and d == device]
    if not ws:
        raise KeyError(f"no fit for {device} at {corner_name}")
    best = min(ws, key=lambda w: abs(1.0 / w - 1.0 / width))
    return fits[(corner_name, device, best)]


def fit_all(out, corners):
    fits = {}
    for corner in corners:
        for device in spice.DEVICES:
            sw = load_sweeps(sweep_dir(out, device, corner), device, corner)
            for width in FIT_WIDTHS:
                fits[(corner.name, device, width)] = fit_device(sw, device, corner, width)
    return fits


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m sizing.fit", description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/sizing", help="run folder for decks and raw sweeps")
    ap.add_argument("--tables", default="sizing/tables", help="folder for the generated tables")
    ap.add_argument("--corners", default=",".join(c.name for c in spice.CORNERS))
    ap.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="ngspice processes at once")
    ap.add_argument("--reuse", action="store_true", help="fit existing sweeps in --out without rerunning")
    args = ap.parse_args(argv)
    from sizing import tables  # late import: tables imports this module

    corners = [spice.CORNER_BY_NAME[c] for c in args.corners.split(",")]
    t0 = time.monotonic()
    if not args.reuse:
        run_sweeps(args.out, corners, args.jobs)
    t1 = time.monotonic()
    fits = fit_all(args.out, corners)
    t2 = time.monotonic()
    checks = tables.run_checks(args.out, fits, corners, args.jobs, reuse=args.reuse)
    t3 = time.monotonic()
    tables.write_all(args.tables, fits, checks, corners, args.out)
    print(f"sizing: sweeps {t1 - t0:.1f} s, fit {t2 - t1:.1f} s, checks {t3 - t2:.1f} s, "
          f"total {time.monotonic() - t0:.1f} s; tables in {args.tables}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
