#!/usr/bin/env python3
"""Each block's share of the output noise, from the noise bench's contributions.txt."""

import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^\s*(\S.*?)\s+=\s+(\S+)\s*$")
BLOCKS = {"xlna": "lna", "xvva": "vva", "xbuf": "buffer", "xbias": "bias", "xdet": "detector", "xmux": "mux"}


class ShareError(Exception):
    pass


def read_contributions(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ShareError(f"cannot read {path}: {error}") from error
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise ShareError(f"{path}:{number}: unparsed line")
        try:
            values[match.group(1)] = float(match.group(2).rstrip(","))
        except ValueError as error:
            raise ShareError(f"{path}:{number}: {error}") from error
    if "onoise_spectrum" not in values:
        raise ShareError(f"{path}: no onoise_spectrum")
    return values


def block_of(name):
    """Block of a device noise vector such as onoise_n.xdut.xlna.xm1.nsg13_lv_nmos."""
    path = name[len("onoise_"):].split(".")
    if "xdut" in path:
        below = path[path.index("xdut") + 1:]
        if len(below) > 1 and below[0] in BLOCKS:
            return BLOCKS[below[0]]
        return "top"
    return "bench"


def device_totals(values):
    """Device noise vectors without their parts.

    ngspice also prints the parts of a device's noise (onoise_n.x.xr1.nr1_body thermal noise) beside
    the device total (onoise_n.x.xr1.nr1). A part is the total's name, an underscore and a suffix
    without a dot, so a name is a part only where it is another name cut at an underscore. A plain
    common start is not enough, because rfloat10 starts with rfloat1.
    """
    names = {name for name in values
             if name.startswith("onoise_") and name not in ("onoise_spectrum", "onoise_total")}
    return sorted(name for name in names if not any(name[:cut] in names for cut in part_cuts(name)))


def part_cuts(name):
    """Places where a part suffix could start: each underscore after the last dot."""
    last_dot = name.rfind(".")
    return [index for index, letter in enumerate(name) if letter == "_" and index > last_dot]


def shares(values):
    """Noise power of each block as a fraction of the total output noise power."""
    total = values["onoise_spectrum"] ** 2
    if total <= 0:
        raise ShareError("total output noise is not positive")
    result = {}
    for name in device_totals(values):
        block = block_of(name)
        result[block] = result.get(block, 0.0) + values[name] ** 2 / total
    if not result:
        raise ShareError("no device contributions")
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = shares(read_contributions(folder / "contributions.txt"))
    except ShareError as error:
        print(f"noise shares: {error}", file=sys.stderr)
        return 1
    for block in sorted(result):
        print(f"share_{block} = {result[block]:.4f}")
    print(f"share_sum = {sum(result.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
