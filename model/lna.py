"""LNA equations after section 2.2 of "Wideband Low Noise Variable Gain Amplifier" (SBCCI 2015).

The paper calls the input-driven auxiliary device M2A. Here, as in the design,
M2B is driven from X and M2A from the common-gate drain, so the paper's 2A and
2B subscripts are swapped in every equation below.
"""

BOLTZMANN = 1.380649e-23
T0 = 290.0
R_SOURCE = 50.0
# the 290 K source's noise density, V^2/Hz
SOURCE_NOISE = 4 * BOLTZMANN * T0 * R_SOURCE


def boosted_gm(gm1, gm3, r3):
    """G_m1 = g_m1 (1 + g_m3 R_3), the transconductance seen at the source of M1."""
    return gm1 * (1 + gm3 * r3)


def cancellation_error(gm1_boosted, rd1, gm2a, gm2b):
    """1 - g_m2A G_m1 R_d1 / g_m2B, zero when M1's noise cancels at the combiner.

    Equation 1 asks for G_m1 R_d1 = g_m2B / g_m2A. A positive error means the path
    through the common-gate drain is the weaker one.
    """
    return 1 - gm2a * gm1_boosted * rd1 / gm2b


def excess_noise(sid, gm):
    """gamma / alpha of a device from its drain noise, i_d^2 = 4 k T0 (gamma / alpha) g_m.

    Referring it to T0 rather than the device temperature folds the temperature in.
    """
    return sid / (4 * BOLTZMANN * T0 * gm)


def noise_factor(gm2a, gm2b, rd1, rd2, excess2a, excess2b, temp_k=T0, rs=R_SOURCE):
    """Equation 2: the noise of M2A, M2B, R_d1 and R_d2, with M1 and M3 cancelled.

    F = 1 + (g/a)_2B / (g_m2B R_S) + (g/a)_2A g_m2A / (g_m2B^2 R_S)
          + (g_m2A / g_m2B)^2 R_d1 / R_S + 1 / (g_m2B^2 R_S R_d2)

    The resistor terms scale with temp_k / T0 because the resistors sit at the
    circuit temperature.
    """
    warm = temp_k / T0
    return (1
            + excess2b / (gm2b * rs)
            + excess2a * gm2a / (gm2b**2 * rs)
            + warm * (gm2a / gm2b) ** 2 * rd1 / rs
            + warm / (gm2b**2 * rs * rd2))


def residual_noise_term(error, excess1, gm1, rs=R_SOURCE):
    """M1's part of F - 1 when its noise cancels to within `error`, input matched (G_m1 R_S = 1).

    M1's drain noise i_n puts i_n R_S / 2 on X and -i_n R_d1 / 2 on the
    common-gate drain, so the combiner passes g_m2B i_n R_S error / 2. The
    source's noise v_s puts v_s / 2 on X and comes out through both paths as
    g_m2B v_s (2 - error) / 2. With i_n^2 = 4 k T0 (g/a)_1 g_m1:

    F_1 = (error / (2 - error))^2 (g/a)_1 g_m1 R_S
    """
    return residual(error) ** 2 * excess1 * gm1 * rs


def residual(error):
    """error / (2 - error): the output per volt of M1's i_n R_S against the output per volt of source."""
    return error / (2 - error)


def cancellation_residual(term, excess1, gm1, rs=R_SOURCE):
    """|error / (2 - error)| from M1's part of F - 1, the inverse of residual_noise_term."""
    if term < 0 or excess1 * gm1 * rs <= 0:
        raise ValueError(f"no residual from a noise term {term} and (g/a)_1 g_m1 R_S {excess1 * gm1 * rs}")
    return (term / (excess1 * gm1 * rs)) ** 0.5


def combiner_gm(gm1_boosted, zd1, gm2a, gm2b):
    """Current into the tied node per volt at X: g_m2B + g_m2A G_m1 Z_d1."""
    return gm2b + gm2a * gm1_boosted * zd1


def lna_gain(gm1_boosted, zd1, gm2a, gm2b, zt, zo, y_load):
    """v(out) / v(X): the combiner current through Z_t, then divided down by the load.

    Z_t is the open-circuit transimpedance from the combiner current to the output
    and Z_o the LNA's own output impedance, so a load Y_load (the VVA input) gives
    A = -(g_m2B + g_m2A G_m1 Z_d1) Z_t / (1 + Z_o Y_load).
    """
    return -combiner_gm(gm1_boosted, zd1, gm2a, gm2b) * zt / (1 + zo * y_load)
