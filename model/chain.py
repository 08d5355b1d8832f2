"""The LNVGA model: the LNA and the VVA fitted from their block runs, and their product.

Parameters and their meaning, per corner:

    g_m1, g_m3, g_m2A, g_m2B   operating-point transconductances of the LNA devices
    R_3                        the boost node's resistance, the kit's R_3 measured
                               alone in parallel with the output resistances of M3
                               and its PMOS source
    R_d1, R_d2                 the kit's resistors measured alone, with the coils'
                               series loss and the load switch's on-resistance
    gamma/alpha of M1, M2A, M2B
                               drain noise of the common-gate and the two combiner
                               devices over 4 k T0 g_m
    H_in                       v(X) / v(rf_in), the DC block against the input
    Z_d1                       common-gate drain impedance, v(drain1) / (G_m1 v(X))
    Z_t                        open-circuit transimpedance from the combiner current
                               to the LNA output, through the cascode, L_d2 and R_d2
    Z_o                        the LNA's output impedance
    Y_vva(vctrl)               the VVA's input admittance, which grows as balun B's
                               input devices turn on
    k(vctrl)                   the baluns' drive, v(in_ac) - v(vb) over the VVA
                               input, which falls as balun B's gates load the
                               input coupling capacitor
    G_A(vctrl), G_B(vctrl)     each balun's transconductance and the conductance of
                               its drains on the outputs, from the operating point
    Y_L                        the shared load per output with the buffer, from the
                               VVA block at vctrl = 0

Complex figures are held per analysis frequency.
"""

import json
import math
from dataclasses import dataclass

import numpy as np

from . import lna as lna_equations
from . import vva as vva_equations
from .runs import ModelError

LNA_SETTING = "lna"
BALUN_DEVICES = ("xm4", "xm5", "xm6", "xm7", "xm8", "xm9")


def frequency_index(frequencies, frequency):
    matches = [i for i, f in enumerate(frequencies) if abs(f - frequency) <= 1e-6 * frequency]
    if len(matches) != 1:
        raise ModelError(f"no analysis point at {frequency:g} Hz")
    return matches[0]


def _finite(name, *values):
    for value in values:
        if not np.all(np.isfinite(np.asarray(value))):
            raise ModelError(f"{name} is not finite")


@dataclass
class Lna:
    temp_k: float
    gm1: float
    gm3: float
    gm2a: float
    gm2b: float
    excess1: float
    excess2a: float
    excess2b: float
    r3: float
    rd1: float
    rd2: float
    frequencies: np.ndarray
    source: np.ndarray
    input: np.ndarray
    zd1: np.ndarray
    zt: np.ndarray
    zo: np.ndarray

    @property
    def gm1_boosted(self):
        return lna_equations.boosted_gm(self.gm1, self.gm3, self.r3)

    @property
    def cancellation_error(self):
        return lna_equations.cancellation_error(self.gm1_boosted, self.rd1, self.gm2a, self.gm2b)

    @property
    def residual_noise_term(self):
        """M1's part of F - 1 left by the cancellation error."""
        return lna_equations.residual_noise_term(self.cancellation_error, self.excess1, self.gm1)

    @property
    def cancellation_residual(self):
        return abs(lna_equations.residual(self.cancellation_error))

    @property
    def noise_factor(self):
        return lna_equations.noise_factor(self.gm2a, self.gm2b, self.rd1, self.rd2,
                                          self.excess2a, self.excess2b, self.temp_k)

    def gain(self, index, y_load):
        """v(out) / v(rf_in) at frequency index `index` into a load admittance y_load."""
        return self.input[index] * lna_equations.lna_gain(
            self.gm1_boosted, self.zd1[index], self.gm2a, self.gm2b, self.zt[index], self.zo[index], y_load)


@dataclass
class Vva:
    vctrl: np.ndarray
    balun_a: list
    balun_b: list
    drive: np.ndarray
    y_load: np.ndarray
    y_in: np.ndarray
    output_noise: np.ndarray
    block_gain: np.ndarray

    def gain(self, setting, index):
        return self.drive[setting][index] * vva_equations.vva_gain(
            self.balun_a[setting], self.balun_b[setting], self.y_load[index])


def fit_lna(run, temp_k):
    devices = {name: run.device(LNA_SETTING, name) for name in ("xm1", "xm3", "xm2a", "xm2b", "xmp", "xswd2")}
    switch = devices["xswd2"]
    if switch["ids"] <= 0:
        raise ModelError("the load switch carries no current")
    rd1 = run.resistor("rd1") + run.resistor("coil_d1")
    rd2 = run.resistor("rd2") + run.resistor("coil_d2") + abs(switch["vds"]) / switch["ids"]
    r3 = 1 / (1 / run.resistor("r3") + devices["xm3"]["gds"] + devices["xmp"]["gds"])

    gm = {name: devices[name]["gm"] for name in ("xm1", "xm3", "xm2a", "xm2b")}
    if min(gm.values()) <= 0:
        raise ModelError(f"a signal device has no transconductance: {gm}")
    gm1_boosted = lna_equations.boosted_gm(gm["xm1"], gm["xm3"], r3)

    drain = run.response(LNA_SETTING, "drain")
    open_gain = run.response(LNA_SETTING, "open")
    combiner = gm["xm2b"] + gm["xm2a"] * drain
    if np.any(np.abs(combiner) == 0):
        raise ModelError("no combiner current")
    fit = Lna(
        temp_k=temp_k, gm1=gm["xm1"], gm3=gm["xm3"], gm2a=gm["xm2a"], gm2b=gm["xm2b"],
        excess1=lna_equations.excess_noise(devices["xm1"]["sid"], gm["xm1"]),
        excess2a=lna_equations.excess_noise(devices["xm2a"]["sid"], gm["xm2a"]),
        excess2b=lna_equations.excess_noise(devices["xm2b"]["sid"], gm["xm2b"]),
        r3=r3, rd1=rd1, rd2=rd2, frequencies=run.frequencies,
        source=run.response(LNA_SETTING, "source"), input=run.response(LNA_SETTING, "input"),
        zd1=drain / gm1_boosted, zt=-open_gain / combiner,
        zo=run.response(LNA_SETTING, "output_impedance"))
    _finite("the LNA fit", fit.zd1, fit.zt, fit.zo, fit.noise_factor, fit.cancellation_error)
    if fit.noise_factor <= 1:
        raise ModelError(f"noise factor {fit.noise_factor} is not above 1")
    if fit.excess1 <= 0:
        raise ModelError("M1 shows no drain noise")
    return fit


def balun(run, setting, name):
    devices = {}
    for device in BALUN_DEVICES:
        point = run.device(setting, f"{name}.{device}")
        devices[device] = vva_equations.Device(point["gm"], point["gmb"], point["gds"])
    return vva_equations.balun(*(devices[d] for d in BALUN_DEVICES))


def fit_vva(run, settings, frequencies):
    """settings: (label, vctrl) pairs in the order of the sweep, vctrl = 0 first."""
    if not settings or settings[0][1] != 0:
        raise ModelError("the VVA sweep must start at vctrl = 0")
    if run.frequencies is None or not np.allclose(run.frequencies, frequencies):
        raise ModelError("the VVA run's frequencies differ from the LNA run's")
    balun_a = [balun(run, label, "xba") for label, _ in settings]
    balun_b = [balun(run, label, "xbb") for label, _ in settings]
    block_gain = np.array([run.response(label, "gain") for label, _ in settings])
    y_in = np.array([run.response(label, "admittance") for label, _ in settings])
    drive = np.array([run.response(label, "drive") for label, _ in settings])
    output_noise = np.array([run.noise_density(label, "output") for label, _ in settings])
    if not balun_a[0].gm > balun_b[0].gm:
        raise ModelError(f"balun B is not below balun A at vctrl = 0 ({balun_b[0].gm} against {balun_a[0].gm} S)")
    if np.any(np.abs(drive[0]) == 0):
        raise ModelError("the baluns see no drive at vctrl = 0")
    y_load = np.array([vva_equations.load_admittance(gain / k, balun_a[0], balun_b[0])
                       for gain, k in zip(block_gain[0], drive[0])])
    fit = Vva(vctrl=np.array([v for _, v in settings]), balun_a=balun_a, balun_b=balun_b, drive=drive,
              y_load=y_load, y_in=y_in, output_noise=output_noise, block_gain=block_gain)
    _finite("the VVA fit", [b.gm for b in balun_a + balun_b], fit.drive, fit.y_load, fit.y_in)
    return fit


@dataclass
class Model:
    corner: str
    lna: Lna
    vva: Vva

    def gain(self, setting, index):
        """Chain gain v(vout_p, vout_n) / v(rf_in), complex."""
        return self.lna.gain(index, self.vva.y_in[setting][index]) * self.vva.gain(setting, index)

    def gain_db(self, frequency):
        index = frequency_index(self.lna.frequencies, frequency)
        return np.array([20 * math.log10(abs(self.gain(s, index))) for s in range(len(self.vva.vctrl))])

    def noise_factor(self, setting):
        """Equation 2 for the LNA, plus the VVA and buffer's output noise referred to the source, at 1 GHz.

        The VVA block's noise is taken with its input AC-grounded, so that the LNA's
        own noise is not counted twice.
        """
        index = frequency_index(self.lna.frequencies, 1e9)
        from_source = self.lna.source[index] * self.gain(setting, index)
        return self.lna.noise_factor + self.vva.output_noise[setting] / (abs(from_source) ** 2 * lna_equations.SOURCE_NOISE)

    def to_dict(self):
        def complex_list(values):
            values = np.asarray(values)
            return {"re": values.real.tolist(), "im": values.imag.tolist()}

        lna, vva = self.lna, self.vva
        return {
            "corner": self.corner,
            "lna": {
                "temp_k": lna.temp_k, "gm1": lna.gm1, "gm3": lna.gm3, "gm2a": lna.gm2a, "gm2b": lna.gm2b,
                "excess1": lna.excess1, "excess2a": lna.excess2a, "excess2b": lna.excess2b, "r3": lna.r3, "rd1": lna.rd1,
                "rd2": lna.rd2, "frequencies": lna.frequencies.tolist(), "source": complex_list(lna.source),
                "input": complex_list(lna.input), "zd1": complex_list(lna.zd1), "zt": complex_list(lna.zt),
                "zo": complex_list(lna.zo),
            },
            "vva": {
                "vctrl": vva.vctrl.tolist(), "balun_a": [vars(b) for b in vva.balun_a],
                "balun_b": [vars(b) for b in vva.balun_b], "drive": complex_list(vva.drive),
                "y_load": complex_list(vva.y_load), "y_in": complex_list(vva.y_in),
                "output_noise": vva.output_noise.tolist(), "block_gain": complex_list(vva.block_gain),
            },
        }

    @classmethod
    def from_dict(cls, data):
        def complex_array(entry):
            return np.array(entry["re"]) + 1j * np.array(entry["im"])

        try:
            lna, vva = data["lna"], data["vva"]
            complex_lna = ("source", "input", "zd1", "zt", "zo")
            complex_vva = ("drive", "y_load", "y_in", "block_gain")
            baluns = ("balun_a", "balun_b")
            return cls(
                corner=data["corner"],
                lna=Lna(**{key: complex_array(value) if key in complex_lna else
                           np.array(value) if key == "frequencies" else float(value)
                           for key, value in lna.items()}),
                vva=Vva(**{key: complex_array(value) if key in complex_vva else
                           [vva_equations.Balun(**b) for b in value] if key in baluns else np.array(value)
                           for key, value in vva.items()}))
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"unreadable model parameters: {error!r}") from None

    def save(self, path):
        with open(path, "w") as handle:
            json.dump(self.to_dict(), handle, indent=1)

    @classmethod
    def load(cls, path):
        try:
            with open(path) as handle:
                data = json.load(handle)
        except (OSError, ValueError) as error:
            raise ModelError(f"cannot read {path}: {error}") from None
        return cls.from_dict(data)


def worst_difference(model_db, transistor_db):
    """Largest |model - transistor| and its index."""
    if len(model_db) != len(transistor_db) or not len(model_db):
        raise ModelError("model and transistor gains do not pair up")
    differences = [abs(m - t) for m, t in zip(model_db, transistor_db)]
    if not all(math.isfinite(d) for d in differences):
        raise ModelError("a gain is not finite")
    index = max(range(len(differences)), key=differences.__getitem__)
    return differences[index], index


def gain_error(vctrl, model_db, transistor_db, v_limit):
    """Worst |model - transistor| gain from vctrl = 0 up to v_limit.

    The sweep points up to v_limit count, and v_limit itself with both gains
    interpolated linearly between its neighbours. Returns the error and the vctrl
    where it occurs.
    """
    vctrl = list(vctrl)
    if len(vctrl) != len(model_db) or len(vctrl) != len(transistor_db):
        raise ModelError("sweep lengths differ")
    if not vctrl or vctrl[0] > v_limit or v_limit > vctrl[-1]:
        raise ModelError(f"the limit {v_limit} V lies outside the sweep")
    settings = [v for v in vctrl if v <= v_limit]
    model = list(model_db[:len(settings)])
    transistor = list(transistor_db[:len(settings)])
    if settings[-1] < v_limit:
        k = len(settings)
        weight = (v_limit - vctrl[k - 1]) / (vctrl[k] - vctrl[k - 1])
        model.append(model_db[k - 1] + weight * (model_db[k] - model_db[k - 1]))
        transistor.append(transistor_db[k - 1] + weight * (transistor_db[k] - transistor_db[k - 1]))
        settings.append(v_limit)
    error, index = worst_difference(model, transistor)
    return error, settings[index]


def whole_circuit_noise(contributions, m1_vectors, excess1, gm1):
    """The whole circuit's noise figure and M1's part of it, from one noise run.

    contributions: output noise densities (V/sqrt(Hz)) by ngspice vector name,
    with onoise_spectrum and inoise_spectrum; the source resistor is silent, so
    F = 1 + inoise^2 / (4 k T0 R_S). m1_vectors: the drain-noise vectors of M1's
    instances. M1's part of F - 1 is its share of the output noise power times
    F - 1, and its residual is that part over (g/a)_1 g_m1 R_S, with (g/a)_1 and
    g_m1 from the same run's operating point.

    Returns (F, M1's part of F - 1, |error / (2 - error)|).
    """
    if not m1_vectors:
        raise ModelError("no drain-noise vector of M1")
    try:
        output = contributions["onoise_spectrum"]
        source = contributions["inoise_spectrum"]
        m1 = sum(contributions[name] ** 2 for name in m1_vectors)
    except KeyError as error:
        raise ModelError(f"the whole circuit's noise run has no vector {error}") from None
    if output <= 0 or source <= 0:
        raise ModelError("the whole circuit's noise is not positive")
    noise_factor = 1 + source ** 2 / lna_equations.SOURCE_NOISE
    term = m1 / output ** 2 * (noise_factor - 1)
    try:
        residual = lna_equations.cancellation_residual(term, excess1, gm1)
    except ValueError as error:
        raise ModelError(str(error)) from None
    return noise_factor, term, residual
