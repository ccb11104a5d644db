"""The sizing fitter recovers known parameters from model-made sweeps; its readers fail on bad input.

The last test sweeps the kit's nfet in ngspice (about 10 s); where ngspice is missing it fails.
"""

import os
import shutil

import numpy as np
import pytest

from sizing import fit, spice, tables, vsat

CASES = os.path.join(os.path.dirname(__file__), "cases", "sizing")
TT = spice.CORNER_BY_NAME["tt"]

# A made-up device: V_T falls with L, k and n_s fixed, V_OV,K = L xi_c.
TRUE_K = 250e-6
TRUE_N_S = 1.4
TRUE_XI_C = 3.0  # V/um


def true_vt(length):
    return 0.50 + 0.03 * 0.15 / length


def model_current(vgs, vds, length, width, k=TRUE_K, v_th=None):
    """Synthetic drain current: eq. (7)/(10) above V_OV,P, the anchored eq. (15) below it."""
    v_th = float(vsat.thermal_voltage(TT.temp_c)) if v_th is None else v_th
    wl, v_ov_k = width / length, TRUE_XI_C * length
    v_ov = np.asarray(vgs) - true_vt(length)
    v_p = float(vsat.open_channel_overdrive(TRUE_N_S, v_th, v_ov_k))
    strong = vsat.drain_current(wl, k, np.maximum(v_ov, v_p), vds, v_ov_k)
    weak = vsat.saturation_current(wl, k, v_ov, TRUE_N_S, v_th, v_ov_k)
    return np.where(v_ov >= v_p, strong, weak) + 1e-13  # plus a leakage floor


def write_synthetic_sweeps(folder, k=TRUE_K):
    """Files exactly as sizing.fit's nfet deck writes them (wrdata, wr_singlescale, wr_vecnames)."""
    os.makedirs(folder, exist_ok=True)
    cols = fit.current_columns()
    for fname, kind, bias in fit.sweep_plan(TT):
        scale = fit.vgs_grid(TT.vdd) if kind == "idvg" else fit.vds_grid(TT.vdd)
        data = [scale]
        for width in fit.FIT_WIDTHS:
            for length in fit.LENGTHS:
                if kind == "idvg":
                    data.append(model_current(scale, bias, length, width, k))
                else:
                    data.append(model_current(np.full_like(scale, bias), scale, length, width, k))
        with open(os.path.join(folder, fname), "w") as fh:
            fh.write(" v-sweep " + " ".join(cols) + "\n")
            for row in np.array(data).T:
                fh.write(" ".join(f"{x: .10e}" for x in row) + "\n")


def recovered(dfit, k=TRUE_K, rtol=0.02, vt_tol=0.003):
    """True if the active set matches the made-up device: V_T within 3 mV, k, n_s and xi_c within 2 %."""
    ok = abs(dfit.xi_c / TRUE_XI_C - 1.0) < rtol
    for length, p in zip(dfit.lengths, dfit.active):
        ok &= abs(p.vt - true_vt(length)) < vt_tol
        ok &= abs(p.k / k - 1.0) < rtol
        ok &= abs(p.n_s / TRUE_N_S - 1.0) < rtol
    return bool(ok)


@pytest.fixture(scope="module")
def synthetic_fit(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sweeps")
    write_synthetic_sweeps(folder)
    sweeps = fit.load_sweeps(str(folder), "nfet", TT)
    return fit.fit_device(sweeps, "nfet", TT, 1.0), folder


def test_fitter_recovers_model_parameters(synthetic_fit):
    dfit, _ = synthetic_fit
    assert recovered(dfit)
    for p in dfit.active:
        assert p.rms < 1e-3
    # the triode set sees the same device: eq. (7) with V_OV,K = L xi_c
    for length, p in zip(dfit.lengths, dfit.triode):
        assert abs(p.vt - true_vt(length)) < 0.003
        assert p.k == pytest.approx(TRUE_K, rel=0.02)
        assert p.v_ov_k == pytest.approx(TRUE_XI_C * length, rel=0.05)


def test_factor_of_two_in_k_does_not_pass(synthetic_fit, tmp_path):
    dfit, _ = synthetic_fit
    assert not recovered(dfit, k=2 * TRUE_K)  # the check catches a fit that is 2x off
    write_synthetic_sweeps(tmp_path, k=2 * TRUE_K)  # and the fitter reports the k it was given
    doubled = fit.fit_device(fit.load_sweeps(str(tmp_path), "nfet", TT), "nfet", TT, 1.0)
    assert not recovered(doubled)
    assert recovered(doubled, k=2 * TRUE_K)


def test_interpolation_between_lengths_and_range(synthetic_fit):
    dfit, _ = synthetic_fit
    p = dfit.at(0.7)
    assert true_vt(1.0) < p.vt < true_vt(0.5)
    assert p.k == pytest.approx(TRUE_K, rel=0.02)
    with pytest.raises(ValueError):
        dfit.at(0.1)
    with pytest.raises(ValueError):
        dfit.at(5.0)


def test_stack_current_small_signal_and_k_weaker_length(synthetic_fit):
    dfit, _ = synthetic_fit
    p = dfit.at(0.15, "triode")
    wl = tables.STACK_W / 0.15
    # two equal resistors 1/((W/L) k V_OV) in series at a small V_DS
    r = 1e-3 / tables.stack_current(p, wl, TT.vdd, 1e-3)
    assert r == pytest.approx(2.0 / (wl * p.k * (TT.vdd - p.vt)), rel=0.01)
    for k_weak in (4, 8):
        length = tables.weak_stack_length(dfit, TT.vdd, k_weak)
        pw = dfit.at(length, "triode")
        ratio = (tables.stack_current(p, wl, TT.vdd, tables.STACK_K_VDS)
                 / tables.stack_current(pw, tables.STACK_W / length, TT.vdd, tables.STACK_K_VDS))
        assert ratio == pytest.approx(k_weak, rel=0.03)  # 0.01 um length rounding


def test_spice_gm_id_of_known_exponential():
    v_th = 0.025
    vgs = np.arange(0, 0.5, 0.005)
    i_d = 1e-12 * np.exp(vgs / (1.5 * v_th))
    assert tables._spice_gm_id(vgs, i_d, 1e-9) == pytest.approx(1.0 / (1.5 * v_th), rel=1e-6)
    assert tables._spice_gm_id(vgs, i_d, 1.0) is None  # beyond the curve: no figure, not a zero


# ---------------------------------------------------------------- readers fail loudly

COLS = ["i(vm0)", "i(vm1)"]


def test_reader_reads_a_good_file():
    d = spice.read_wrdata(os.path.join(CASES, "good.txt"), COLS, sweep=[0.0, 0.005, 0.01])
    assert d.shape == (3, 3) and d[2, 2] == pytest.approx(2.42e-9)


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "garbled_line.txt", "short_row.txt",
                                  "header_only.txt", "wrong_header.txt", "nan_value.txt"])
def test_reader_fails_on_bad_file(name):
    with pytest.raises(spice.SweepFileError):
        spice.read_wrdata(os.path.join(CASES, name), COLS)


def test_reader_fails_on_wrong_sweep():
    with pytest.raises(spice.SweepFileError):
        spice.read_wrdata(os.path.join(CASES, "good.txt"), COLS, sweep=[0.0, 0.005])
    with pytest.raises(spice.SweepFileError):
        spice.read_wrdata(os.path.join(CASES, "good.txt"), COLS, sweep=[0.0, 0.01, 0.02])


def test_load_sweeps_fails_on_a_missing_or_truncated_file(synthetic_fit, tmp_path):
    _, folder = synthetic_fit
    broken = tmp_path / "broken"
    shutil.copytree(folder, broken)
    victim = broken / fit.idvd_name(TT.vdd)
    lines = victim.read_text().splitlines()
    victim.write_text("\n".join(lines[:-5]) + "\n")  # a run cut short
    with pytest.raises(spice.SweepFileError):
        fit.load_sweeps(str(broken), "nfet", TT)
    victim.unlink()
    with pytest.raises(spice.SweepFileError):
        fit.load_sweeps(str(broken), "nfet", TT)


def test_load_sweeps_fails_on_zero_current(synthetic_fit, tmp_path):
    _, folder = synthetic_fit
    zeroed = tmp_path / "zeroed"
    shutil.copytree(folder, zeroed)
    victim = zeroed / fit.idvg_name(TT.vdd)
    lines = victim.read_text().splitlines()
    fields = lines[-1].split()
    lines[-1] = " ".join([fields[0]] + ["0.0"] * (len(fields) - 1))
    victim.write_text("\n".join(lines) + "\n")
    with pytest.raises(spice.SweepFileError):
        fit.load_sweeps(str(zeroed), "nfet", TT)


@pytest.mark.parametrize("script", ["exit 0", "exit 3"], ids=["no-output", "non-zero-exit"])
def test_run_deck_fails_without_output(tmp_path, monkeypatch, script):
    """A stand-in ngspice on PATH that writes nothing (or fails): run_deck must raise."""
    bindir = tmp_path / "bin"
    bindir.mkdir()
    fake = bindir / "ngspice"
    fake.write_text("#!/bin/sh\n" + script + "\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(spice.NgspiceError):
        spice.run_deck(str(tmp_path / "run"), ["* stand-in", ".end"], ["idvg_vds0050.txt"])


# ---------------------------------------------------------------- the kit

def test_kit_nfet_sweep_fits_at_tt(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    lines, files = fit.sweep_deck("nfet", TT)
    spice.run_deck(str(tmp_path), lines, files)
    sweeps = fit.load_sweeps(str(tmp_path), "nfet", TT)
    dfit = fit.fit_device(sweeps, "nfet", TT, 1.0)
    p = dfit.at(0.15)
    assert 0.3 < p.vt < 0.9 and 100e-6 < p.k < 800e-6 and 1.0 < p.n_s < 2.0
    assert 0.5 < dfit.xi_c < 20.0
    for a in dfit.active:
        assert a.rms < 0.06  # the model against ngspice over the strong-inversion transfer curve
