"""Velocity-saturation compact model of a MOS transistor.

Equations of Sevcenco and Brezeanu, "A Compact Analytical Modelling of the Electrical Characteristics of
Submicron Channel MOSFETs", Romanian Journal of Information Science and Technology, 2008. Each function
names its section and equation. The model takes the velocity-field law of eq. (1) with alpha = 1 (the
paper's pMOS case); here it is applied to both devices, and V_OV,K is fitted, so for the nfet it is an
effective knee that also absorbs mobility degradation.

Plain numpy, SI units: volts, amperes, metres for W and L (only W/L and W*L enter), kelvin.
Voltages and currents are magnitudes (a pfet's V_SG, V_SD and I_SD are passed as positive numbers).
Channel-length modulation and body effect are not in the model.
"""

import numpy as np

K_BOLTZMANN = 1.380649e-23  # J/K
Q_ELECTRON = 1.602176634e-19  # C


def thermal_voltage(temp_c):
    """V_th = kT/q at temp_c degrees Celsius (section 3, eq. (15))."""
    return K_BOLTZMANN * (np.asarray(temp_c, dtype=float) + 273.15) / Q_ELECTRON


def v_ds_act(v_ov, v_ov_k):
    """Section 3, eq. (9): the triode/active boundary V_DS,act, the V_DS at which dI_D/dV_DS = 0 in eq. (7).

    V_DS,act = V_OV * 2 / (1 + sqrt(1 + 2 V_OV / V_OV,K)), the root of eq. (8),
    V_DS,act = V_OV / (1 + V_DS,act / (2 V_OV,K)). Strong inversion, V_OV > 0.
    """
    v_ov = np.asarray(v_ov, dtype=float)
    return 2.0 * v_ov / (1.0 + np.sqrt(1.0 + 2.0 * v_ov / v_ov_k))


def v_ov_from_v_ds_act(v_act, v_ov_k):
    """Section 3, eq. (8) solved for V_OV: V_OV = V_DS,act (1 + V_DS,act / (2 V_OV,K))."""
    v_act = np.asarray(v_act, dtype=float)
    return v_act * (1.0 + v_act / (2.0 * v_ov_k))


def drain_current_triode(w_over_l, k, v_ov, v_ds, v_ov_k):
    """Section 3, eq. (7): strong-inversion triode current with velocity saturation (alpha = 1).

    I_D = (W/L) k (V_OV V_DS - V_DS^2 / 2) / (1 + V_DS / (L xi_c)),  L xi_c = V_OV,K.
    Valid for 0 <= V_DS <= V_DS,act.
    """
    v_ov = np.asarray(v_ov, dtype=float)
    v_ds = np.asarray(v_ds, dtype=float)
    return w_over_l * k * (v_ov * v_ds - 0.5 * v_ds ** 2) / (1.0 + v_ds / v_ov_k)


def drain_current_active(w_over_l, k, v_ov, v_ov_k):
    """Section 3, eq. (10): active-region current I_D = (1/2)(W/L) k V_DS,act^2, V_DS,act from eq. (9)."""
    return 0.5 * w_over_l * k * v_ds_act(v_ov, v_ov_k) ** 2


def drain_current(w_over_l, k, v_ov, v_ds, v_ov_k):
    """Strong-inversion drain current at any V_DS >= 0: eq. (7) below V_DS,act, eq. (10) above it (section 3).

    Eq. (7) evaluated at V_DS,act equals eq. (10), so the two branches join with zero slope.
    """
    v_ov = np.asarray(v_ov, dtype=float)
    v_ds = np.asarray(v_ds, dtype=float)
    v_act = v_ds_act(v_ov, v_ov_k)
    v_eff = np.minimum(v_ds, v_act)
    return drain_current_triode(w_over_l, k, v_ov, v_eff, v_ov_k)


def drain_current_square_law(w_over_l, k, v_ov):
    """Section 3, eq. (11): the classical limit V_OV << V_OV,K, I_D = (1/2)(W/L) k V_OV^2."""
    v_ov = np.asarray(v_ov, dtype=float)
    return 0.5 * w_over_l * k * v_ov ** 2


def drain_current_weak(w_over_l, k, v_ov, n_s, v_th):
    """Section 3, eq. (15): weak-inversion active current.

    I_D = (W/L) k 2 n_s^2 V_th^2 e^-2 exp(V_OV / (n_s V_th)).
    """
    v_ov = np.asarray(v_ov, dtype=float)
    return w_over_l * k * 2.0 * (n_s * v_th) ** 2 * np.exp(-2.0) * np.exp(v_ov / (n_s * v_th))


def transconductance(w_over_l, k, v_ov, v_ov_k):
    """Section 4, eq. (16): strong-inversion transconductance against overdrive.

    g_m = (W/L) k V_OV * 2 / (s (1 + s)),  s = sqrt(1 + 2 V_OV / V_OV,K).
    """
    v_ov = np.asarray(v_ov, dtype=float)
    s = np.sqrt(1.0 + 2.0 * v_ov / v_ov_k)
    return w_over_l * k * v_ov * 2.0 / (s * (1.0 + s))


def gm_c(width, k, xi_c):
    """Section 4, eq. (19): saturated transconductance g_m,c = W k xi_c (= W C_ox v_scl)."""
    return width * k * xi_c


def knee_current(w_over_l, k, v_ov_k):
    """Section 4, eq. (18): knee current I_D,K = (W L / 2) k xi_c^2 = (1/2)(W/L) k V_OV,K^2."""
    return 0.5 * w_over_l * k * v_ov_k ** 2


def transconductance_from_current(i_d, w_over_l, k, v_ov_k):
    """Section 4, eq. (17): g_m = g_m,c / (1 + sqrt(I_D,K / I_D)), strong inversion.

    g_m,c = W k xi_c = (W/L) k V_OV,K (eq. (19)) and I_D,K from eq. (18).
    """
    i_d = np.asarray(i_d, dtype=float)
    g_c = w_over_l * k * v_ov_k
    return g_c / (1.0 + np.sqrt(knee_current(w_over_l, k, v_ov_k) / i_d))


def transconductance_weak(i_d, n_s, v_th):
    """Section 4, eq. (21): weak-inversion g_m = I_D / (n_s V_th)."""
    return np.asarray(i_d, dtype=float) / (n_s * v_th)


def open_channel_current(w_over_l, k, n_s, v_th, v_ov_k):
    """Section 4, eq. (22): open-channel current I_D,P, where eqs. (17) and (21) give equal g_m/I_D.

    I_D,P = (W/L) k 2 n_s^2 V_th^2 [2 / (1 + sqrt(1 + 8 n_s V_th / V_OV,K))]^2.
    """
    d = 0.5 * (1.0 + np.sqrt(1.0 + 8.0 * n_s * v_th / v_ov_k))
    return w_over_l * k * 2.0 * (n_s * v_th) ** 2 / d ** 2


def open_channel_overdrive(n_s, v_th, v_ov_k):
    """Section 4, eq. (23): overdrive V_OV,P at the open-channel current, from eqs. (9), (10) and (22).

    V_OV,P = 2 n_s V_th / D * (1 + (n_s V_th / V_OV,K) / D),  D = (1 + sqrt(1 + 8 n_s V_th / V_OV,K)) / 2.
    Eq. (10) at I_D,P gives V_DS,act = 2 n_s V_th / D; eq. (8) then gives V_OV. (The paper's Table 1 lists
    V_OV,P values larger than this by the factor D; see tests/test_sizing_vsat.py.)
    """
    d = 0.5 * (1.0 + np.sqrt(1.0 + 8.0 * n_s * v_th / v_ov_k))
    return 2.0 * n_s * v_th / d * (1.0 + (n_s * v_th / v_ov_k) / d)


def saturation_current(w_over_l, k, v_ov, n_s, v_th, v_ov_k):
    """Active-region current over weak and strong inversion, joined at the open-channel point (section 4).

    Above V_OV,P (eq. (23)): eq. (10). Below it: the weak-inversion exponential of eq. (15), whose slope
    1/(n_s V_th) (eq. (21)) equals eq. (17)'s g_m/I_D at I_D,P by the definition of eq. (22); it is
    anchored at (V_OV,P, I_D,P), which is eq. (15) itself in the paper's classical limit
    (V_OV,P = 2 n_s V_th, I_D,P = 2 (W/L) k n_s^2 V_th^2).
    """
    v_ov = np.asarray(v_ov, dtype=float)
    v_p = open_channel_overdrive(n_s, v_th, v_ov_k)
    i_p = open_channel_current(w_over_l, k, n_s, v_th, v_ov_k)
    strong = drain_current_active(w_over_l, k, np.maximum(v_ov, v_p), v_ov_k)
    weak = i_p * np.exp((np.minimum(v_ov, v_p) - v_p) / (n_s * v_th))
    return np.where(v_ov >= v_p, strong, weak)


def overdrive_for_current(i_d, w_over_l, k, n_s, v_th, v_ov_k):
    """Inverse of saturation_current: the V_OV that carries i_d in the active region.

    Strong inversion (I_D >= I_D,P): V_DS,act = sqrt(2 I_D / ((W/L) k)) from eq. (10), then eq. (8).
    Weak inversion: V_OV = V_OV,P + n_s V_th ln(I_D / I_D,P) (eq. (15) anchored as in saturation_current).
    """
    i_d = np.asarray(i_d, dtype=float)
    if np.any(i_d <= 0):
        raise ValueError("overdrive_for_current needs a positive current")
    i_p = open_channel_current(w_over_l, k, n_s, v_th, v_ov_k)
    v_p = open_channel_overdrive(n_s, v_th, v_ov_k)
    v_act = np.sqrt(2.0 * np.maximum(i_d, i_p) / (w_over_l * k))
    strong = v_ov_from_v_ds_act(v_act, v_ov_k)
    weak = v_p + n_s * v_th * np.log(np.minimum(i_d, i_p) / i_p)
    return np.where(i_d >= i_p, strong, weak)


def gm_over_id(i_d, w_over_l, k, n_s, v_th, v_ov_k):
    """g_m/I_D against current: eq. (21) below I_D,P, eq. (17) above it (section 4); continuous at I_D,P."""
    i_d = np.asarray(i_d, dtype=float)
    i_p = open_channel_current(w_over_l, k, n_s, v_th, v_ov_k)
    strong = transconductance_from_current(np.maximum(i_d, i_p), w_over_l, k, v_ov_k) / np.maximum(i_d, i_p)
    weak = 1.0 / (n_s * v_th)
    return np.where(i_d >= i_p, strong, weak)
