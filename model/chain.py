"""The LNVGA model: the LNA and the VVA fitted from their block runs, and their product.

Parameters and their meaning, per corner:

    g_m1, g_m3, g_m2A, g_m2B   operating-point transconductances of the LNA devices
    R_3                        the boost node's resistance, the kit's R_3 measured
                               alone in parallel with the output resistances of M3
                               and its PMOS source
    R_d1, R_d2                 the kit's resistors measured alone, with the coils'
                               series loss and the load switch's on-resistance
    R_s1, R_b2B                the kit's R_s1 with its switch's on-resistance, and
                               M2B's gate bias resistor
    Z_b1, Z_b2                 the R_d1 and R_d2 branches at each frequency, with
                               the coils' impedance from the same run
    R_in                       the input coil's series loss
    gamma/alpha of M1, M2A, M2B
                               drain noise of the common-gate and the two combiner
                               devices over 4 k T0 g_m
    i_boost^2, i_bias^2        noise current at M1's gate (M3, its PMOS source and
                               R_3) and at ib (the M2 bias replica), from the
                               operating point's drain noise and the kit's R_3
    s, H_in                    v(rf_in) / v(src) and v(X) / v(rf_in), open output
    Z_d1                       common-gate drain impedance, v(drain1) / (G_m1 v(X))
    Z_t                        open-circuit transimpedance from the combiner current
                               to the LNA output, through the cascode, L_d2 and R_d2
    Z_o, Z_r                   the LNA output and rf_in per ampere into the output
    Z_so, Z_si                 the LNA output and rf_in per ampere drawn from vdda
    Z_X, Z_dd, Z_xd            impedance at X, at the CG drain, and X per ampere
                               into the CG drain
    Z_n                        open LNA output per ampere into a node: X, the CG
                               drain, the tied node, M2B's gate, ib and M1's gate
    Y_vva(vctrl)               the VVA's input admittance, which grows as balun B's
                               input devices turn on
    Y_supply(vctrl)            the VVA's vdda current per volt at its input
    k(vctrl)                   the baluns' drive, v(in_ac) - v(vb) over the VVA
                               input, which falls as balun B's gates load the
                               input coupling capacitor
    G_A(vctrl), G_B(vctrl)     each balun's transconductance and the conductance of
                               its drains on the outputs, from the operating point
    Y_L                        the shared load per output with the buffer, from the
                               VVA block at vctrl = 0
    f(vctrl)                   balun B's share I_B / (I_A + I_B) of the steered tail
                               current, from the tail devices' currents; the baluns
                               are equal, and the gain nulls, where f = 0.5
    S_in, S_out(vctrl)         the VVA's input-referred and output noise at 1 GHz,
                               driven from the LNA's output impedance
    S_vb, H_vb(vctrl)          the noise at vb and the output per volt at vb

Complex figures are held per analysis frequency.
"""

import dataclasses
import json
import math
from dataclasses import dataclass

import numpy as np

from . import lna as lna_equations
from . import vva as vva_equations
from .runs import ModelError

LNA_SETTING = "lna"
BALUN_DEVICES = ("xm4", "xm5", "xm6", "xm7", "xm8", "xm9")
LNA_DEVICES = ("xm1", "xm3", "xm2a", "xm2b", "xmp", "xswd2", "xsws", "xpr2", "xr2")
# nodes that the LNA block drives with a test current
NOISE_NODES = ("x", "drain", "tied", "gate", "bias", "boost")
NOISE_FREQUENCY = 1e9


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
    rs1: float
    rb2b: float
    coil_in: float
    boost_noise: float
    bias_noise: float
    frequencies: np.ndarray
    source: np.ndarray
    input: np.ndarray
    zd1: np.ndarray
    zt: np.ndarray
    zo: np.ndarray
    reverse: np.ndarray
    supply_output: np.ndarray
    supply_input: np.ndarray
    branch_d1: np.ndarray
    branch_d2: np.ndarray
    x_impedance: np.ndarray
    drain_impedance: np.ndarray
    drain_reverse: np.ndarray
    transimpedance: dict

    @property
    def gm1_boosted(self):
        return lna_equations.boosted_gm(self.gm1, self.gm3, self.r3)

    @property
    def cancellation_error(self):
        return lna_equations.cancellation_error(self.gm1_boosted, self.rd1, self.gm2a, self.gm2b)

    @property
    def residual_noise_term(self):
        """M1's part of F - 1 left by the low-frequency cancellation error."""
        return lna_equations.residual_noise_term(self.cancellation_error, self.excess1, self.gm1)

    @property
    def cancellation_residual(self):
        return abs(lna_equations.residual(self.cancellation_error))

    @property
    def noise_factor(self):
        return lna_equations.noise_factor(self.gm2a, self.gm2b, self.rd1, self.rd2,
                                          self.excess2a, self.excess2b, self.temp_k)

    def cancellation_error_at(self, index):
        """The cancellation error with the CG drain's complex response at one frequency."""
        return lna_equations.cancellation_error(self.gm1_boosted, self.zd1[index], self.gm2a, self.gm2b)

    def residual_at(self, index):
        return lna_equations.residual_at_frequency(
            self.cancellation_error_at(index), self.x_impedance[index], self.drain_impedance[index],
            self.drain_reverse[index], self.source[index] * self.input[index], self.gm2a, self.gm2b)

    def output_gain(self, index):
        """v(out) / v(src) with the output open."""
        return self.source[index] * self.input[index] * lna_equations.open_gain(
            self.gm1_boosted, self.zd1[index], self.gm2a, self.gm2b, self.zt[index])

    def gain(self, index, y_load, y_supply):
        """v(out) / v(rf_in) at frequency index `index` into a load of admittance y_load
        that draws y_supply from vdda per volt."""
        return lna_equations.loaded_gain(
            self.source[index], self.output_gain(index), self.zo[index], y_load, self.reverse[index],
            self.supply_output[index], self.supply_input[index], y_supply)

    def noise_terms(self, index):
        """Each noise source's part of F - 1 at one frequency."""
        gain = self.output_gain(index)
        node = {name: values[index] for name, values in self.transimpedance.items()}

        def at(noise, transimpedance):
            return lna_equations.node_noise_term(noise, transimpedance, gain)

        def branch(impedance):
            return lna_equations.branch_noise(impedance, self.temp_k)

        return {
            "m2b": at(lna_equations.drain_noise(self.excess2b, self.gm2b), node["tied"]),
            "m2a": at(lna_equations.drain_noise(self.excess2a, self.gm2a), node["tied"]),
            "m1": lna_equations.m1_noise_term(self.residual_at(index), self.excess1, self.gm1),
            "rd1": at(branch(self.branch_d1[index]), node["drain"]),
            "rs1": at(branch(self.rs1), node["x"]),
            "rd2": at(branch(self.branch_d2[index]), self.zo[index]),
            "input_coil": lna_equations.series_loss_term(self.coil_in, self.temp_k),
            "boost": at(self.boost_noise, node["boost"]),
            "m2b_bias": at(self.bias_noise, node["bias"]) + at(branch(self.rb2b), node["gate"] - node["bias"]),
        }


@dataclass
class Vva:
    vctrl: np.ndarray
    balun_a: list
    balun_b: list
    drive: np.ndarray
    y_load: np.ndarray
    y_in: np.ndarray
    supply: np.ndarray
    output_noise: np.ndarray
    input_noise: np.ndarray
    vb_noise: np.ndarray
    vb_gain: np.ndarray
    block_gain: np.ndarray
    share: np.ndarray

    def gain(self, setting, index):
        return self.drive[setting][index] * vva_equations.vva_gain(
            self.balun_a[setting], self.balun_b[setting], self.y_load[index])


def on_resistance(device, name):
    if device["ids"] <= 0:
        raise ModelError(f"{name} carries no current")
    return abs(device["vds"]) / device["ids"]


def fit_lna(run, temp_k):
    devices = {name: run.device(LNA_SETTING, name) for name in LNA_DEVICES}
    load_switch = on_resistance(devices["xswd2"], "the load switch")
    rd1 = run.resistor("rd1") + run.resistor("coil_d1")
    rd2 = run.resistor("rd2") + run.resistor("coil_d2") + load_switch
    r3 = 1 / (1 / run.resistor("r3") + devices["xm3"]["gds"] + devices["xmp"]["gds"])

    gm = {name: devices[name]["gm"] for name in ("xm1", "xm3", "xm2a", "xm2b")}
    if min(gm.values()) <= 0:
        raise ModelError(f"a signal device has no transconductance: {gm}")
    gm1_boosted = lna_equations.boosted_gm(gm["xm1"], gm["xm3"], r3)

    def response(quantity):
        return run.response(LNA_SETTING, quantity)

    drain = response("drain")
    combiner = gm["xm2b"] + gm["xm2a"] * drain
    if np.any(np.abs(combiner) == 0):
        raise ModelError("no combiner current")
    fit = Lna(
        temp_k=temp_k, gm1=gm["xm1"], gm3=gm["xm3"], gm2a=gm["xm2a"], gm2b=gm["xm2b"],
        excess1=lna_equations.excess_noise(devices["xm1"]["sid"], gm["xm1"]),
        excess2a=lna_equations.excess_noise(devices["xm2a"]["sid"], gm["xm2a"]),
        excess2b=lna_equations.excess_noise(devices["xm2b"]["sid"], gm["xm2b"]),
        r3=r3, rd1=rd1, rd2=rd2,
        rs1=run.resistor("rs1") + on_resistance(devices["xsws"], "the R_s1 switch"),
        rb2b=run.resistor("rb2b"), coil_in=run.resistor("coil_in"),
        boost_noise=(devices["xm3"]["sid"] + devices["xmp"]["sid"]
                     + lna_equations.branch_noise(run.resistor("r3"), temp_k)),
        bias_noise=devices["xpr2"]["sid"] + devices["xr2"]["sid"],
        frequencies=run.frequencies, source=response("source"), input=response("input"),
        zd1=drain / gm1_boosted, zt=-response("open") / combiner, zo=response("output_impedance"),
        reverse=response("reverse"), supply_output=response("supply_output"),
        supply_input=response("supply_input"),
        branch_d1=run.resistor("rd1") + response("coil_d1"),
        branch_d2=run.resistor("rd2") + response("coil_d2") + load_switch,
        x_impedance=response("x_impedance"), drain_impedance=response("drain_impedance"),
        drain_reverse=response("drain_reverse"),
        transimpedance={node: response(f"{node}_transimpedance") for node in NOISE_NODES})
    _finite("the LNA fit", fit.zd1, fit.zt, fit.zo, fit.noise_factor, fit.cancellation_error)
    if fit.noise_factor <= 1:
        raise ModelError(f"noise factor {fit.noise_factor} is not above 1")
    if fit.excess1 <= 0:
        raise ModelError("M1 shows no drain noise")
    terms = fit.noise_terms(frequency_index(fit.frequencies, NOISE_FREQUENCY))
    _finite("the LNA noise", list(terms.values()))
    if min(terms.values()) <= 0:
        raise ModelError(f"an LNA noise term is not positive: {terms}")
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
    labels = [label for label, _ in settings]
    balun_a = [balun(run, label, "xba") for label in labels]
    balun_b = [balun(run, label, "xbb") for label in labels]

    def responses(quantity):
        return np.array([run.response(label, quantity) for label in labels])

    def densities(quantity):
        return np.array([run.noise_density(label, quantity) for label in labels])

    block_gain, drive = responses("gain"), responses("drive")
    # f(vctrl) from the tail currents, which the steering pair sets
    tails = [[sum(run.device(label, f"{name}.{device}")["ids"] for device in ("xm8", "xm9"))
              for name in ("xba", "xbb")] for label in labels]
    try:
        share = np.array([vva_equations.steering_share(tail_a, tail_b) for tail_a, tail_b in tails])
    except ValueError as error:
        raise ModelError(str(error)) from None
    if not balun_a[0].gm > balun_b[0].gm:
        raise ModelError(f"balun B is not below balun A at vctrl = 0 ({balun_b[0].gm} against {balun_a[0].gm} S)")
    if np.any(np.abs(drive[0]) == 0):
        raise ModelError("the baluns see no drive at vctrl = 0")
    y_load = np.array([vva_equations.load_admittance(gain / k, balun_a[0], balun_b[0])
                       for gain, k in zip(block_gain[0], drive[0])])
    fit = Vva(vctrl=np.array([v for _, v in settings]), balun_a=balun_a, balun_b=balun_b, drive=drive,
              y_load=y_load, y_in=responses("admittance"), supply=responses("supply"),
              output_noise=densities("output"), input_noise=densities("input"), vb_noise=densities("vb"),
              vb_gain=responses("vb_gain"), block_gain=block_gain, share=share)
    _finite("the VVA fit", [b.gm for b in balun_a + balun_b], fit.drive, fit.y_load, fit.y_in, fit.supply,
            fit.vb_gain, fit.output_noise, fit.input_noise, fit.vb_noise)
    for name in ("output_noise", "input_noise"):
        if np.any(getattr(fit, name) <= 0):
            raise ModelError(f"the VVA's {name.replace('_', ' ')} is not positive")
    if np.any(fit.vb_noise < 0):
        raise ModelError("the noise at vb is negative")
    return fit


def _encode(value):
    if isinstance(value, dict):
        return {key: _encode(item) for key, item in value.items()}
    if isinstance(value, list):
        return [vars(item) for item in value]
    value = np.asarray(value)
    if np.iscomplexobj(value):
        return {"re": value.real.tolist(), "im": value.imag.tolist()}
    return value.tolist()


def _complex(entry):
    if not isinstance(entry, dict) or set(entry) != {"re", "im"}:
        raise ValueError(f"not a complex array: {str(entry)[:60]}")
    return np.array(entry["re"], dtype=float) + 1j * np.array(entry["im"], dtype=float)


def _decode(cls, data, complex_fields):
    """A dataclass from its dictionary, every field present and no other."""
    names = [field.name for field in dataclasses.fields(cls)]
    if set(data) != set(names):
        raise ValueError(f"{cls.__name__} parameters differ: {sorted(set(data) ^ set(names))}")
    values = {}
    for field in dataclasses.fields(cls):
        entry = data[field.name]
        if field.type is dict:
            values[field.name] = {key: _complex(item) for key, item in entry.items()}
        elif field.type is list:
            values[field.name] = [vva_equations.Balun(**item) for item in entry]
        elif field.name in complex_fields:
            values[field.name] = _complex(entry)
        elif field.type is np.ndarray:
            values[field.name] = np.array(entry, dtype=float)
        else:
            values[field.name] = float(entry)
    return cls(**values)


@dataclass
class Model:
    corner: str
    lna: Lna
    vva: Vva

    def gain(self, setting, index):
        """Chain gain v(vout_p, vout_n) / v(rf_in), complex."""
        lna_gain = self.lna.gain(index, self.vva.y_in[setting][index], self.vva.supply[setting][index])
        return lna_gain * self.vva.gain(setting, index)

    def gain_db(self, frequency):
        index = frequency_index(self.lna.frequencies, frequency)
        return np.array([20 * math.log10(abs(self.gain(s, index))) for s in range(len(self.vva.vctrl))])

    def noise_terms(self, setting):
        """Each part of F - 1 at 1 GHz: the LNA's noise sources and the VVA with its buffer.

        The VVA's part is its own input-referred noise, taken in its block run with
        its input driven from the LNA's output impedance, so that the LNA's noise
        is not counted twice.
        """
        index = frequency_index(self.lna.frequencies, NOISE_FREQUENCY)
        terms = self.lna.noise_terms(index)
        terms["vva"] = vva_equations.input_noise_term(self.vva.input_noise[setting], self.lna.output_gain(index))
        return terms

    def vb_term(self, setting):
        """The part of the VVA's term that reaches the output through vb, at 1 GHz."""
        index = frequency_index(self.lna.frequencies, NOISE_FREQUENCY)
        share = vva_equations.vb_share(self.vva.vb_noise[setting], self.vva.vb_gain[setting][index],
                                       self.vva.output_noise[setting])
        return share * self.noise_terms(setting)["vva"]

    def noise_factor(self, setting):
        return 1 + sum(self.noise_terms(setting).values())

    def to_dict(self):
        return {"corner": self.corner,
                "lna": {field.name: _encode(getattr(self.lna, field.name)) for field in dataclasses.fields(Lna)},
                "vva": {field.name: _encode(getattr(self.vva, field.name)) for field in dataclasses.fields(Vva)}}

    @classmethod
    def from_dict(cls, data):
        complex_lna = {"source", "input", "zd1", "zt", "zo", "reverse", "supply_output", "supply_input",
                       "branch_d1", "branch_d2", "x_impedance", "drain_impedance", "drain_reverse"}
        complex_vva = {"drive", "y_load", "y_in", "supply", "vb_gain", "block_gain"}
        try:
            return cls(corner=str(data["corner"]), lna=_decode(Lna, data["lna"], complex_lna),
                       vva=_decode(Vva, data["vva"], complex_vva))
        except (KeyError, TypeError, ValueError, AttributeError) as error:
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


def noise_figure_error(model_factor, whole_factor):
    """|10 log F_model - 10 log F_whole| in dB, and the signed difference."""
    factors = (model_factor, whole_factor)
    if not all(math.isfinite(f) and f >= 1 for f in factors):
        raise ModelError(f"a noise factor is below 1 or not finite: {factors}")
    difference = 10 * math.log10(model_factor / whole_factor)
    return abs(difference), difference


def whole_circuit_noise(contributions, m1_vectors, excess1, gm1, correlation):
    """The whole circuit's noise figure and M1's part of it, from one noise run.

    contributions: output noise densities (V/sqrt(Hz)) by ngspice vector name,
    with onoise_spectrum and inoise_spectrum; the source resistor is silent, so
    F = 1 + inoise^2 / (4 k T0 R_S). m1_vectors: the drain-noise vectors of M1's
    instances. M1's part of F - 1 is its drain noise's share of the output noise
    times F - 1, and its residual is that part over (g/a)_1 g_m1 R_S, with (g/a)_1
    and g_m1 from the same run's operating point.

    ngspice prints only the part of the drain noise that is not correlated with
    the induced gate noise as the drain-noise vector, and adds the rest to the
    gate noise's vector, so the vectors are scaled up by 1 / (1 - c^2), with c
    the device's correlation coefficient (cigid).

    Returns (F, M1's part of F - 1, |error / (2 - error)|).
    """
    if not m1_vectors:
        raise ModelError("no drain-noise vector of M1")
    if not (math.isfinite(correlation) and abs(correlation) < 1):
        raise ModelError(f"M1's noise correlation {correlation} is not below 1")
    try:
        output = contributions["onoise_spectrum"]
        source = contributions["inoise_spectrum"]
        m1 = sum(contributions[name] ** 2 for name in m1_vectors) / (1 - correlation ** 2)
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
