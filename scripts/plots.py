#!/usr/bin/env python3
"""Coulisse plots from a model run and a ramp run"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_codes(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3:
            sys.exit(f"plots: {path}: expected index, input and code: {line}")
        rows.append((int(fields[0]), float(fields[1]), int(fields[2])))
    if not rows:
        sys.exit(f"plots: {path}: no conversions")
    return np.array(rows)


def read_code_log(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 8:
            sys.exit(f"plots: {path}: expected step, input and six bits: {line}")
        code = int("".join(fields[2:]), 2)
        rows.append((int(fields[0]), float(fields[1]), code))
    if not rows:
        sys.exit(f"plots: {path}: no steps")
    return np.array(rows)


def figure(width, height):
    fig, axes = plt.subplots(figsize=(width, height), dpi=100)
    axes.grid(True, linewidth=0.3)
    return fig, axes


def spectrum(model, target):
    codes = read_codes(model / "sine.txt")[:, 2]
    count = len(codes)

    # Take the spectrum of the codes against a full-scale sine
    values = codes - codes.mean()
    power = np.abs(np.fft.rfft(values)) ** 2
    full_scale = (64 / 2) ** 2 * (count / 2) ** 2
    level = 10 * np.log10(np.maximum(power / full_scale, 1e-12))
    frequency = np.arange(len(level)) / count * 50.0

    fig, axes = figure(6, 3)
    axes.plot(frequency[1:], level[1:], linewidth=0.6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-100, 5)
    axes.set_title(f"Model output spectrum, {count} points, tt", fontsize=9)
    fig.tight_layout()
    fig.savefig(target / "model_spectrum.png")


def linearity(model, target):
    codes = read_codes(model / "ramp.txt")[:, 2].astype(int)
    hits = np.bincount(codes, minlength=64)[1:63]
    dnl = hits / hits.mean() - 1
    inl = np.cumsum(dnl) - dnl / 2

    fig, axes = figure(6, 3)
    axes.step(np.arange(1, 63), dnl, where="mid", linewidth=0.8, label="DNL")
    axes.plot(np.arange(1, 63), inl, linewidth=0.8, label="INL")
    axes.set_xlabel("code")
    axes.set_ylabel("LSB")
    axes.set_ylim(-0.5, 0.5)
    axes.legend(fontsize=8)
    axes.set_title("Model DNL and INL from a 4096-point ramp histogram, tt", fontsize=9)
    fig.tight_layout()
    fig.savefig(target / "model_dnl_inl.png")


def ramp(run, target):
    transistors = read_code_log(run / "codes.log")
    model = read_code_log(run / "model_codes.log")
    if not np.array_equal(transistors[:, 0], model[:, 0]):
        sys.exit("plots: the transistor and model logs cover different steps")

    # Show each code's error against the ideal floor(x) + 32
    inputs = transistors[:, 1]
    ideal = np.clip(np.floor(inputs) + 32, 0, 63)
    fig, axes = figure(6, 3)
    axes.plot(inputs, transistors[:, 2] - ideal, "o", markersize=3, label="transistors")
    axes.plot(inputs, model[:, 2] - ideal, "x", markersize=3, label="model")
    difference = np.abs(transistors[:, 2] - model[:, 2]).max()
    axes.set_xlabel("input (LSB)")
    axes.set_ylabel("code error (LSB)")
    axes.set_ylim(-2, 2)
    axes.legend(fontsize=8)
    axes.set_title(f"128-step ramp at tt, largest difference {difference:.0f} LSB", fontsize=9)
    fig.tight_layout()
    fig.savefig(target / "ramp_model.png")


def main(arguments):
    if len(arguments) != 3:
        sys.exit("usage: plots.py MODEL_RUN RAMP_RUN TARGET")
    model_run, ramp_run, target = (Path(argument) for argument in arguments)
    target.mkdir(parents=True, exist_ok=True)

    print("plots: model spectrum")
    spectrum(model_run / "model", target)
    print("plots: DNL and INL")
    linearity(model_run / "model", target)
    print("plots: ramp against the model")
    ramp(ramp_run, target)


if __name__ == "__main__":
    main(sys.argv[1:])
