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
    through the common-gate drain is the weaker one. Given the complex Z_d1 at a
    frequency in place of R_d1, it is the error at that frequency, and the CG
    drain's phase against X makes it complex.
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
    return m1_noise_term(residual(error), excess1, gm1, rs)


def residual(error):
    """error / (2 - error): the output per volt of M1's i_n R_S against the output per volt of source."""
    return error / (2 - error)


def m1_noise_term(residual_value, excess1, gm1, rs=R_SOURCE):
    """|rho|^2 (g/a)_1 g_m1 R_S, M1's part of F - 1 for a residual rho, complex or not."""
    return abs(residual_value) ** 2 * excess1 * gm1 * rs


def cancellation_residual(term, excess1, gm1, rs=R_SOURCE):
    """|error / (2 - error)| from M1's part of F - 1, the inverse of residual_noise_term."""
    if term < 0 or excess1 * gm1 * rs <= 0:
        raise ValueError(f"no residual from a noise term {term} and (g/a)_1 g_m1 R_S {excess1 * gm1 * rs}")
    return (term / (excess1 * gm1 * rs)) ** 0.5


def combiner_gm(gm1_boosted, zd1, gm2a, gm2b):
    """Current into the tied node per volt at X: g_m2B + g_m2A G_m1 Z_d1."""
    return gm2b + gm2a * gm1_boosted * zd1


def open_gain(gm1_boosted, zd1, gm2a, gm2b, zt):
    """v(out) / v(X) with nothing on the output: -(g_m2B + g_m2A G_m1 Z_d1) Z_t.

    Z_t is the open-circuit transimpedance from the combiner current to the output.
    """
    return -combiner_gm(gm1_boosted, zd1, gm2a, gm2b) * zt


def loaded_gain(source_gain, output_gain, zo, y_load, reverse, supply_output, supply_input, y_supply):
    """v(out) / v(rf_in) into a load that also draws current from vdda.

    The LNA shares vdda and the ground return with its load, so it is not
    unilateral. Per volt of source, with s = v(rf_in) and A = v(out) both taken
    with the output open, Z_o and Z_r the output and rf_in per ampere into the
    output, and Z_so and Z_si the same per ampere drawn from vdda into vss:

        v(out)   = A / (1 + Z_o Y_load - Z_so Y_supply)
        v(rf_in) = s - (Z_r Y_load - Z_si Y_supply) v(out)

    Y_load is the load's input admittance and Y_supply its supply current per
    volt at the output.
    """
    output = output_gain / (1 + zo * y_load - supply_output * y_supply)
    pin = source_gain - (reverse * y_load - supply_input * y_supply) * output
    return output / pin


def residual_at_frequency(error, x_impedance, drain_impedance, drain_reverse, input_gain, gm2a, gm2b,
                          rs=R_SOURCE):
    """M1's drain noise against the source's at the combiner, complex, at one frequency.

    `error` is the cancellation error with the complex drain response,
    e = 1 - g_m2A v(drain1) / (g_m2B v(X)). M1's noise current i_n leaves the CG
    drain and enters X. With Z_X the impedance at X, Z_dd that at the drain and
    Z_xd the voltage at X per ampere into the drain, the combiner carries

        i_n (g_m2B Z_X (2 - e) - g_m2A Z_dd - g_m2B Z_xd)

    and the source g_m2B S (2 - e) per volt, S = v(X) / v(src). Per i_n R_S:

        rho = (Z_X (2 - e) - Z_dd g_m2A / g_m2B - Z_xd) / (R_S S (2 - e))

    With an ideal match (Z_X = R_S / 2, S = 1 / 2, Z_xd = 0, Z_dd = Z_d1 and
    G_m1 R_S = 1) this is e / (2 - e), complex when Z_d1 is.
    """
    return ((x_impedance * (2 - error) - drain_impedance * gm2a / gm2b - drain_reverse)
            / (rs * input_gain * (2 - error)))


def drain_noise(excess, gm):
    """4 k T0 (gamma / alpha) g_m, a device's drain noise current (A^2/Hz)."""
    return 4 * BOLTZMANN * T0 * excess * gm


def branch_noise(impedance, temp_k):
    """4 k T Re(1 / Z), the noise current of a passive branch (A^2/Hz); 4 k T / R for a resistor."""
    return 4 * BOLTZMANN * temp_k * (1 / impedance).real


def node_noise_term(current_noise, transimpedance, gain, rs=R_SOURCE):
    """A noise current's part of F - 1: i^2 |Z_n|^2 / (|A|^2 4 k T0 R_S).

    Z_n is the open LNA output per ampere into the node and A the same per volt
    of source, both from the LNA block's ac runs.
    """
    return current_noise * abs(transimpedance) ** 2 / (abs(gain) ** 2 * 4 * BOLTZMANN * T0 * rs)


def series_loss_term(resistance, temp_k, rs=R_SOURCE):
    """(T / T0) R / R_S, a loss in series with the source such as the input coil's."""
    return temp_k / T0 * resistance / rs
