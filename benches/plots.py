#!/usr/bin/env python3
"""Datasheet plots from the run folders of a whole `signoff run signoff/lnvga.toml`."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
SOURCE = "extracted core, signoff run signoff/lnvga.toml"
SWEEP = re.compile(r"^sweep vctrl (\S+) gain_1ghz (\S+) s11_max (\S+)$", re.M)
FIGURE = re.compile(r"^gain_1ghz_db = (\S+)$", re.M)
NULL = re.compile(r"^v_null_v = (\S+)$\n^v_null_ratio = (\S+)$", re.M)
POWER = re.compile(r"^vctrl (\S+) V: (\S+) mW$", re.M)
POWER_FIRST = re.compile(r"^power_mw = (\S+)$", re.M)


class PlotError(Exception):
    pass


def read_table(path, columns):
    """A wrdata file with vector names on its first line, as a float array."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    if len(lines) < 3 or len(lines[0].split()) != columns:
        raise PlotError(f"{path}: not a table of {columns} columns")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != columns:
        raise PlotError(f"{path}: ragged rows")
    return data


def gain_sweep(log_path):
    """(vctrl, gain at 1 GHz) from the ac bench's log, vctrl = 0 first."""
    try:
        text = log_path.read_text(errors="replace")
    except OSError as error:
        raise PlotError(f"cannot read {log_path}: {error}") from error
    first = FIGURE.search(text)
    points = SWEEP.findall(text)
    if not first or len(points) < 10:
        raise PlotError(f"{log_path}: no gain sweep")
    try:
        return np.array([(0.0, float(first.group(1)))] + [(float(v), float(g)) for v, g, _ in points])
    except ValueError as error:
        raise PlotError(f"{log_path}: {error}") from error


def note(axes, benches):
    axes.text(0.0, -0.2, f"{SOURCE}, {benches}", transform=axes.transAxes, fontsize=7, color="0.35")


def supply(log_path):
    """The supply of an ac run, from its printed null and null ratio."""
    text = log_path.read_text(errors="replace")
    match = NULL.search(text)
    if not match:
        raise PlotError(f"{log_path}: no null ratio")
    try:
        return float(match.group(1)) / float(match.group(2))
    except (ValueError, ZeroDivisionError) as error:
        raise PlotError(f"{log_path}: {error}") from error


def power_sweep(log_path):
    """(vctrl, supply power in mW) from the power bench's log, vctrl = 0 first."""
    try:
        text = log_path.read_text(errors="replace")
    except OSError as error:
        raise PlotError(f"cannot read {log_path}: {error}") from error
    first = POWER_FIRST.search(text)
    points = POWER.findall(text)
    if not first or len(points) != 12:
        raise PlotError(f"{log_path}: no power sweep")
    try:
        return np.array([(0.0, float(first.group(1)))] + [(float(v), float(p)) for v, p in points])
    except ValueError as error:
        raise PlotError(f"{log_path}: {error}") from error


def plot_gain_control(spec, out):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        log = spec / "ac" / corner / "run.log"
        sweep = gain_sweep(log)
        axes.plot(sweep[:, 0] / supply(log), sweep[:, 1], marker=".", label=corner)
    axes.set_xlabel("vctrl / vdda")
    axes.set_ylabel("gain at 1 GHz (dB)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    note(axes, "ac bench")
    figure.tight_layout()
    figure.savefig(out / "gain_vctrl.png", dpi=110)
    plt.close(figure)


def plot_power(spec, out, corner="tt"):
    power = power_sweep(spec / "power" / corner / "run.log")
    sweep = gain_sweep(spec / "ac" / corner / "run.log")
    gain = np.interp(power[:, 0], sweep[:, 0], sweep[:, 1])
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot(gain, power[:, 1], marker="o")
    for (vctrl, mw), g in zip(power, gain):
        axes.annotate(f"{vctrl:.1f} V", (g, mw), fontsize=6, xytext=(2, 3), textcoords="offset points")
    axes.set_xlabel(f"gain at 1 GHz (dB), {corner}, vctrl from 0 to 1.2 V")
    axes.set_ylabel("analog supply power (mW)")
    axes.grid(True, alpha=0.3)
    note(axes, "power and ac benches")
    figure.tight_layout()
    figure.savefig(out / "power_gain.png", dpi=110)
    plt.close(figure)


def plot_band(spec, out):
    figure, (gain_axes, nf_axes, s11_axes) = plt.subplots(3, 1, figsize=(6, 7.2), sharex=True)
    for corner in CORNERS:
        band = read_table(spec / "ac" / corner / "band.txt", 3)
        nf = read_table(spec / "noise" / corner / "nf_band.txt", 2)
        gain_axes.plot(band[:, 0] / 1e9, band[:, 1], label=corner)
        s11_axes.plot(band[:, 0] / 1e9, band[:, 2], label=corner)
        nf_axes.plot(nf[:, 0] / 1e9, nf[:, 1], label=corner)
    gain_axes.set_ylabel("gain (dB)")
    nf_axes.set_ylabel("NF (dB)")
    s11_axes.set_ylabel("S11 (dB)")
    s11_axes.set_xlabel("frequency (GHz), vctrl = 0")
    for axes in (gain_axes, nf_axes, s11_axes):
        axes.grid(True, alpha=0.3)
    gain_axes.legend(fontsize=8, ncol=4)
    note(s11_axes, "ac and noise benches")
    s11_axes.texts[-1].set_y(-0.45)
    figure.tight_layout()
    figure.savefig(out / "band.png", dpi=110)
    plt.close(figure)


def plot_wake(spec, out, corner="tt"):
    wave = read_table(spec / "chain" / corner / "max_gain" / "wave.txt", 7)
    time = wave[:, 0] * 1e9
    figure, (logic_axes, out_axes) = plt.subplots(2, 1, figsize=(6, 4.6), sharex=True,
                                                  gridspec_kw={"height_ratios": [1, 2]})
    for column, name in ((3, "en"), (4, "bias_en"), (5, "rf_en")):
        logic_axes.plot(time, wave[:, column], label=name)
    logic_axes.set_ylabel("V")
    logic_axes.legend(fontsize=8, ncol=3)
    out_axes.plot(time, wave[:, 2] * 1e3, linewidth=0.5)
    out_axes.set_ylabel("vout_p - vout_n (mV)")
    out_axes.set_xlabel(f"time (ns), {corner}, 402 MHz tone, maximum gain, clk stopped after en falls")
    for axes in (logic_axes, out_axes):
        axes.grid(True, alpha=0.3)
    note(out_axes, "chain bench")
    out_axes.texts[-1].set_y(-0.32)
    figure.tight_layout()
    figure.savefig(out / "wake.png", dpi=110)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, nargs="?", default=Path("build/signoff/lnvga/spec"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    try:
        plot_gain_control(args.spec, args.out)
        plot_power(args.spec, args.out)
        plot_band(args.spec, args.out)
        plot_wake(args.spec, args.out)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
