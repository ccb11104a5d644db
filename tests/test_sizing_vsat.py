"""The velocity-saturation model reproduces its paper's 0.35 um pMOS figures (Table 1).

Sevcenco and Brezeanu, "A Compact Analytical Modelling of the Electrical Characteristics of Submicron
Channel MOSFETs", Romanian Journal of Information Science and Technology, 2008, section 5, Table 1.
Figures typed in from the table: W/L 25/1 and 0.5/0.35; k 50 and 82 uA/V^2; V_OV,K 3 and 1.05 V;
n_s 1.36 and 1.32; I_D,K 5625 and 64.6 uA; I_D,P 2.96 and 0.24 uA; V_OV,P 71.12 and 70.24 mV.

Tolerances come from the paper's rounding. V_OV,K is exact: it is L xi_c with xi_c = 3 V/um for holes
(section 2), 3 V and 1.05 V. k is exact too: Table 1's knee currents are (W/L)(k/2)V_OV,K^2 of the printed
k to the last printed digit (5625 exactly, 64.575 printed 64.6). n_s is printed to 0.01, so it carries
+-0.005. The temperature is not stated: V_th is taken at 300 K, the temperature section 2 names. So each
figure is allowed half a unit of its own last printed digit plus the first-order effect of n_s +-0.005.
"""

import numpy as np
import pytest

from sizing import vsat

V_TH_300K = float(vsat.thermal_voltage(300.0 - 273.15))

# (W um, L um, k A/V^2, V_OV,K V, n_s, I_D,K A, I_D,P A, V_OV,P V, half-units of I_D,K, I_D,P, V_OV,P)
TABLE1 = [
    (25.0, 1.0, 50e-6, 3.0, 1.36, 5625e-6, 2.96e-6, 71.12e-3, (0.5e-6, 0.005e-6, 0.005e-3)),
    (0.5, 0.35, 82e-6, 1.05, 1.32, 64.6e-6, 0.24e-6, 70.24e-3, (0.05e-6, 0.005e-6, 0.005e-3)),
]
N_S_HALF_UNIT = 0.005


def _rounding_tol(f, n_s, value, half_unit):
    """Half a unit of the printed figure plus |df/dn_s| * 0.005, relative to the figure."""
    sens = abs(f(n_s + N_S_HALF_UNIT) - f(n_s - N_S_HALF_UNIT)) / 2.0
    return (half_unit + sens) / value


def _d(n_s, v_ov_k):
    return 0.5 * (1.0 + np.sqrt(1.0 + 8.0 * n_s * V_TH_300K / v_ov_k))


@pytest.mark.parametrize("row", TABLE1, ids=["25/1", "0.5/0.35"])
def test_knee_current_eq18(row):
    w, l, k, v_ov_k, _, i_k, _, _, half = row
    got = vsat.knee_current(w / l, k, v_ov_k)
    assert got == pytest.approx(i_k, rel=half[0] / i_k)
    # eq. (18) in its first form, (W L / 2) k xi_c^2 with xi_c = 3 V/um, says the same
    assert 0.5 * (w * 1e-6) * (l * 1e-6) * k * (3.0 / 1e-6) ** 2 == pytest.approx(got, rel=1e-12)


@pytest.mark.parametrize("row", TABLE1, ids=["25/1", "0.5/0.35"])
def test_open_channel_current_eq22(row):
    w, l, k, v_ov_k, n_s, _, i_p, _, half = row

    def f(n):
        return float(vsat.open_channel_current(w / l, k, n, V_TH_300K, v_ov_k))

    tol = _rounding_tol(f, n_s, i_p, half[1])
    assert tol < 0.03  # 0.9 % and 2.8 %: well inside a factor of 2 or a dropped velocity-saturation term
    assert f(n_s) == pytest.approx(i_p, rel=tol)
    # without eq. (22)'s velocity-saturation bracket (the classical 2 (W/L) k n_s^2 V_th^2) it fails
    classical = 2.0 * (w / l) * k * (n_s * V_TH_300K) ** 2
    assert abs(classical / i_p - 1.0) > tol


@pytest.mark.parametrize("row", TABLE1, ids=["25/1", "0.5/0.35"])
def test_open_channel_overdrive_table1(row):
    """Table 1's V_OV,P is eq. (23) times D = (1 + sqrt(1 + 8 n_s V_th / V_OV,K)) / 2.

    Eq. (23) as printed follows from eqs. (9), (10) and (22) (test below) and gives 69.53 and 66.28 mV;
    the table's 71.12 and 70.24 mV are 2 n_s V_th (1 + (n_s V_th / V_OV,K) / D), which is eq. (23) without
    the division of its first factor by D. Both are checked, so neither can drift unnoticed.
    """
    _, _, _, v_ov_k, n_s, _, _, v_p, half = row

    def table_form(n):
        return float(vsat.open_channel_overdrive(n, V_TH_300K, v_ov_k) * _d(n, v_ov_k))

    tol = _rounding_tol(table_form, n_s, v_p, half[2])
    assert tol < 0.005
    assert table_form(n_s) == pytest.approx(v_p, rel=tol)
    eq23 = float(vsat.open_channel_overdrive(n_s, V_TH_300K, v_ov_k))
    assert eq23 < v_p * (1.0 - tol)  # eq. (23) itself lies below the table by 2.2 % and 5.6 %
    assert eq23 == pytest.approx(v_p / _d(n_s, v_ov_k), rel=tol)


@pytest.mark.parametrize("row", TABLE1, ids=["25/1", "0.5/0.35"])
def test_eq23_consistent_with_eqs_9_10_22(row):
    w, l, k, v_ov_k, n_s, *_ = row
    v_p = vsat.open_channel_overdrive(n_s, V_TH_300K, v_ov_k)
    i_p = vsat.open_channel_current(w / l, k, n_s, V_TH_300K, v_ov_k)
    assert vsat.drain_current_active(w / l, k, v_p, v_ov_k) == pytest.approx(i_p, rel=1e-12)
    # and g_m/I_D of eq. (17) equals eq. (21)'s 1/(n_s V_th) there: the definition of I_D,P
    gm = vsat.transconductance_from_current(i_p, w / l, k, v_ov_k)
    assert gm / i_p == pytest.approx(1.0 / (n_s * V_TH_300K), rel=1e-12)


def test_v_ds_act_solves_eq8_and_limits():
    v_ov_k = 1.05
    v_ov = np.array([0.01, 0.3, 1.0, 50.0])
    v_act = vsat.v_ds_act(v_ov, v_ov_k)
    assert np.allclose(v_act, v_ov / (1.0 + v_act / (2.0 * v_ov_k)), rtol=1e-12)  # eq. (8)
    assert v_act[0] == pytest.approx(0.01, rel=0.01)  # eq. (12): V_OV << V_OV,K
    assert v_act[-1] == pytest.approx(np.sqrt(2.0 * 50.0 * v_ov_k), rel=0.15)  # eq. (14)
    assert np.allclose(vsat.v_ov_from_v_ds_act(v_act, v_ov_k), v_ov, rtol=1e-12)


def test_triode_and_active_join_and_limits():
    wl, k, v_ov_k, v_ov = 2.8, 200e-6, 0.45, 1.0
    v_act = float(vsat.v_ds_act(v_ov, v_ov_k))
    # eq. (7) at V_DS,act equals eq. (10), and is its maximum over V_DS
    assert vsat.drain_current_triode(wl, k, v_ov, v_act, v_ov_k) == pytest.approx(
        vsat.drain_current_active(wl, k, v_ov, v_ov_k), rel=1e-12)
    vds = np.linspace(0.0, 2.0 * v_act, 401)
    assert vsat.drain_current_triode(wl, k, v_ov, vds, v_ov_k).max() <= vsat.drain_current_active(
        wl, k, v_ov, v_ov_k) * (1 + 1e-12)
    # eq. (11) overestimates; eq. (13): I_D -> W C_ox v_scl V_OV = (W/L) k V_OV,K V_OV at V_OV >> V_OV,K
    assert vsat.drain_current_active(wl, k, v_ov, v_ov_k) < vsat.drain_current_square_law(wl, k, v_ov)
    big = 1e4 * v_ov_k
    assert vsat.drain_current_active(wl, k, big, v_ov_k) == pytest.approx(wl * k * v_ov_k * big, rel=0.02)
    # small V_DS: R_on = 1 / ((W/L) k V_OV); a factor of 2 in k moves it by 2
    assert vsat.drain_current(wl, k, v_ov, 1e-4, v_ov_k) / 1e-4 == pytest.approx(wl * k * v_ov, rel=1e-3)


def test_transconductance_forms_agree():
    wl, k, v_ov_k = 25.0, 50e-6, 3.0
    v_ov = np.array([0.05, 0.3, 1.0, 3.0, 10.0])
    i_d = vsat.drain_current_active(wl, k, v_ov, v_ov_k)
    gm16 = vsat.transconductance(wl, k, v_ov, v_ov_k)
    gm17 = vsat.transconductance_from_current(i_d, wl, k, v_ov_k)
    assert np.allclose(gm16, gm17, rtol=1e-12)
    h = 1e-6
    numeric = (vsat.drain_current_active(wl, k, v_ov + h, v_ov_k)
               - vsat.drain_current_active(wl, k, v_ov - h, v_ov_k)) / (2 * h)
    assert np.allclose(gm16, numeric, rtol=1e-5)
    # the knee: at I_D = I_D,K, g_m = g_m,c / 2 (eqs. (17)-(19)); W = 25 um, xi_c = 3 V/um
    i_k = vsat.knee_current(wl, k, v_ov_k)
    g_c = vsat.gm_c(25e-6, k, 3.0 / 1e-6)
    assert vsat.transconductance_from_current(i_k, wl, k, v_ov_k) == pytest.approx(g_c / 2, rel=1e-12)


def test_weak_inversion_eq15_eq21_and_joined_curve():
    wl, k, n_s, v_ov_k = 25.0, 50e-6, 1.36, 3.0
    v_th = V_TH_300K
    v = np.array([-0.2, -0.1])
    i = vsat.drain_current_weak(wl, k, v, n_s, v_th)
    assert np.log(i[1] / i[0]) / 0.1 == pytest.approx(1.0 / (n_s * v_th), rel=1e-12)
    assert vsat.transconductance_weak(i, n_s, v_th)[0] == pytest.approx(i[0] / (n_s * v_th))
    # classical limit: eq. (15) at V_OV = 2 n_s V_th is 2 (W/L) k n_s^2 V_th^2
    assert vsat.drain_current_weak(wl, k, 2 * n_s * v_th, n_s, v_th) == pytest.approx(
        2 * wl * k * (n_s * v_th) ** 2, rel=1e-12)
    # the joined curve is continuous with continuous slope at V_OV,P, and inverts exactly
    v_p = float(vsat.open_channel_overdrive(n_s, v_th, v_ov_k))
    lo, hi = vsat.saturation_current(wl, k, np.array([v_p - 1e-7, v_p + 1e-7]), n_s, v_th, v_ov_k)
    assert hi / lo == pytest.approx(1.0, abs=1e-4)
    currents = np.geomspace(1e-9, 1e-3, 13)
    v_ov = vsat.overdrive_for_current(currents, wl, k, n_s, v_th, v_ov_k)
    assert np.allclose(vsat.saturation_current(wl, k, v_ov, n_s, v_th, v_ov_k), currents, rtol=1e-9)
    g = vsat.gm_over_id(currents, wl, k, n_s, v_th, v_ov_k)
    assert g[0] == pytest.approx(1.0 / (n_s * v_th)) and np.all(np.diff(g) <= 1e-12)
    with pytest.raises(ValueError):
        vsat.overdrive_for_current(0.0, wl, k, n_s, v_th, v_ov_k)
