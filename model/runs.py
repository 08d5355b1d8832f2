"""Reading the block runs that the model is fitted from.

Every figure a block deck echoes starts with the word "model", followed by one of:

    model freq F1 F2 ...                        analysis frequencies (Hz)
    model op SETTING DEVICE FINGER gm gmb gds ids sid vds cigid
    model res NAME OHMS                         a resistor measured alone
    model dc NAME VOLTS
    model ac SETTING QUANTITY re|im V1 V2 ...   one value per frequency
    model noise SETTING QUANTITY VALUE

SETTING is the block name or the vctrl of the run. A line that starts with "model"
and does not read as one of these stops the fit.
"""

import math

import numpy as np


class ModelError(Exception):
    pass


# cigid is PSP's correlation of induced gate and drain noise, imaginary
OP_FIELDS = ("gm", "gmb", "gds", "ids", "sid", "vds", "cigid")
# these add up over the fingers of one device
SUMMED = ("gm", "gmb", "gds", "ids", "sid")


def _numbers(words, line):
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise ModelError(f"unparsed line: {line}") from None
    if not all(math.isfinite(value) for value in values):
        raise ModelError(f"non-finite value: {line}")
    return values


class BlockRun:
    """The figures of one block deck's log."""

    def __init__(self, text, name="block run"):
        self.name = name
        self.frequencies = None
        self.fingers = {}
        self.resistors = {}
        self.levels = {}
        self.noise = {}
        parts = {}
        for line in text.splitlines():
            words = line.split()
            if not words or words[0] != "model":
                continue
            if len(words) < 3:
                raise ModelError(f"unparsed line: {line}")
            kind = words[1]
            if kind == "freq":
                if self.frequencies is not None:
                    raise ModelError(f"second frequency line: {line}")
                self.frequencies = np.array(_numbers(words[2:], line))
            elif kind == "op":
                if len(words) != 5 + len(OP_FIELDS):
                    raise ModelError(f"unparsed operating-point line: {line}")
                setting, device, finger = words[2], words[3], words[4]
                key = (setting, device, finger)
                if key in self.fingers:
                    raise ModelError(f"repeated operating-point line: {line}")
                self.fingers[key] = dict(zip(OP_FIELDS, _numbers(words[5:], line)))
            elif kind in ("res", "dc"):
                if len(words) != 4:
                    raise ModelError(f"unparsed line: {line}")
                table = self.resistors if kind == "res" else self.levels
                table[words[2]] = _numbers(words[3:], line)[0]
            elif kind == "ac":
                if len(words) < 6 or words[4] not in ("re", "im"):
                    raise ModelError(f"unparsed ac line: {line}")
                key = (words[2], words[3], words[4])
                if key in parts:
                    raise ModelError(f"repeated ac line: {line}")
                parts[key] = np.array(_numbers(words[5:], line))
            elif kind == "noise":
                if len(words) != 5:
                    raise ModelError(f"unparsed noise line: {line}")
                self.noise[(words[2], words[3])] = _numbers(words[4:], line)[0]
            else:
                raise ModelError(f"unparsed line: {line}")

        self.responses = {}
        for (setting, quantity, part), values in parts.items():
            if part == "im":
                continue
            imaginary = parts.get((setting, quantity, "im"))
            if imaginary is None:
                raise ModelError(f"{name}: {quantity} at {setting} has no imaginary part")
            if self.frequencies is None or not len(values) == len(imaginary) == len(self.frequencies):
                raise ModelError(f"{name}: {quantity} at {setting} does not match the frequency line")
            self.responses[(setting, quantity)] = values + 1j * imaginary
        for setting, quantity, part in parts:
            if part == "im" and (setting, quantity) not in self.responses:
                raise ModelError(f"{name}: {quantity} at {setting} has no real part")

    def device(self, setting, name):
        """Operating point of a device at a setting, its fingers added up."""
        fingers = [values for (s, d, _), values in self.fingers.items() if s == setting and d == name]
        if not fingers:
            raise ModelError(f"{self.name}: no operating point of {name} at {setting}")
        total = {field: sum(f[field] for f in fingers) for field in SUMMED}
        total["vds"], total["cigid"] = fingers[0]["vds"], fingers[0]["cigid"]
        return total

    def response(self, setting, quantity):
        try:
            return self.responses[(setting, quantity)]
        except KeyError:
            raise ModelError(f"{self.name}: no {quantity} at {setting}") from None

    def resistor(self, name):
        try:
            return self.resistors[name]
        except KeyError:
            raise ModelError(f"{self.name}: no resistor {name}") from None

    def level(self, name):
        try:
            return self.levels[name]
        except KeyError:
            raise ModelError(f"{self.name}: no level {name}") from None

    def noise_density(self, setting, quantity):
        try:
            return self.noise[(setting, quantity)]
        except KeyError:
            raise ModelError(f"{self.name}: no {quantity} noise at {setting}") from None
