#!/usr/bin/env python3
"""Figures from ngspice output files: conversion gain, clamp rejection, two-tone IIP3 and DSB noise figure."""

import argparse
import math
import os
import re
import sys


class MeasureError(Exception):
    pass


# FILE READERS

def read_wave(path):
    """(times, values) from a wrdata file written with wr_singlescale and wr_vecnames."""
    times, values = [], []
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) != 2 or header[0] != "time":
            raise MeasureError(f"{path}: expected a header 'time NAME', found {header}")
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != 2:
                raise MeasureError(f"{path}:{number}: expected two columns, found {len(fields)}")
            try:
                time, value = float(fields[0]), float(fields[1])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
            if not (math.isfinite(time) and math.isfinite(value)):
                raise MeasureError(f"{path}:{number}: not finite: {line.strip()}")
            if times and time < times[-1]:
                raise MeasureError(f"{path}:{number}: time runs backwards")
            times.append(time)
            values.append(value)
    if len(times) < 2:
        raise MeasureError(f"{path}: no waveform")
    return times, values


def read_prints(path):
    """{name: value} from 'name = value' lines that ngspice's print wrote."""
    found = {}
    with open(path) as handle:
        for line in handle:
            match = re.fullmatch(r"\s*([\w.#:\[\]-]+)\s*=\s*(\S+)\s*", line)
            if not match:
                continue
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}: {match.group(1)} is not a number: {match.group(2)}") from None
    if not found:
        raise MeasureError(f"{path}: no printed values")
    return found


# FOURIER COMPONENT

def interpolate(times, values, time):
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return values[-1]


def amplitude(times, values, frequency, start, periods):
    """Peak amplitude at frequency over a whole number of its periods from start (trapezoidal)."""
    stop = start + periods / frequency
    if start < times[0] or stop > times[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is outside the waveform "
                           f"({times[0]:.4g} to {times[-1]:.4g} s)")
    inside = [(t, v) for t, v in zip(times, values) if start < t < stop]
    if len(inside) < 8 * periods:
        raise MeasureError(f"only {len(inside)} samples in the window")
    points = [(start, interpolate(times, values, start)), *inside, (stop, interpolate(times, values, stop))]
    omega = 2 * math.pi * frequency
    real = imag = 0.0
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        step = t1 - t0
        real += 0.5 * step * (v0 * math.cos(omega * t0) + v1 * math.cos(omega * t1))
        imag += 0.5 * step * (v0 * math.sin(omega * t0) + v1 * math.sin(omega * t1))
    span = points[-1][0] - points[0][0]
    return 2 * math.hypot(real, imag) / span


def port_dbm(emf):
    """Available power of a 50 ohm source of peak EMF, in dBm."""
    return 10 * math.log10((emf / 2) ** 2 / (2 * 50) / 1e-3)


# FIGURES

def gain_db(path, emf, frequency, start, periods):
    """Voltage gain from the incident port amplitude (EMF/2) to the output component."""
    times, values = read_wave(path)
    output = amplitude(times, values, frequency, start, periods)
    if output <= 0:
        raise MeasureError("no output at the IF")
    return 20 * math.log10(output / (emf / 2))


def rejection_db(open_path, clamped_path, frequency, start, periods):
    """How far the component at frequency lies below its open level once clamped."""
    levels = []
    for path in (open_path, clamped_path):
        times, values = read_wave(path)
        level = amplitude(times, values, frequency, start, periods)
        if level <= 0:
            raise MeasureError(f"{path}: no component at {frequency:.4g} Hz")
        levels.append(level)
    return 20 * math.log10(levels[0] / levels[1])


def iip3_dbm(path, emf, base, start):
    """Input IP3 of two equal tones, the worse of the lower and upper products.

    The tones land on 2 and 3 times base and their third-order products on 1 and 4 times base,
    all over one period of base."""
    times, values = read_wave(path)
    low, high, product_low, product_high = (amplitude(times, values, k * base, start, k)
                                            for k in (2, 3, 1, 4))
    if min(low, high, product_low, product_high) <= 0:
        raise MeasureError("a tone or product is missing")
    tone = port_dbm(emf)
    lower = tone + 10 * math.log10(low / product_low)
    upper = tone + 10 * math.log10(high / product_high)
    return min(lower, upper)


def block_noise(densities, block):
    """Squared output noise densities of the devices whose names hold block."""
    entries = {name: value for name, value in densities.items()
               if re.match(r"onoise[._]", name) and name != "onoise_spectrum"}
    # ngspice lists a device's total and then its parts (NAME.id, NAME_thermal), so keep the totals
    totals = {name: value for name, value in entries.items()
              if not any(name.startswith(other) and name[len(other)] in "._" for other in entries if other != name)}
    return [value ** 2 for name, value in totals.items() if f".{block}." in name]


def nf_dsb_db(path, source, block, folding):
    """DSB noise figure from per-device output noise densities at one frequency.

    The mixer's own contributions (names holding block) are raised by folding (pi^2/8)."""
    densities = read_prints(path)
    total = densities.get("onoise_spectrum")
    own = densities.get(f"onoise_{source}", densities.get(f"onoise.{source}"))
    if total is None or own is None:
        raise MeasureError(f"{path}: onoise_spectrum or onoise_{source} is missing")
    folded = block_noise(densities, block)
    if not folded:
        raise MeasureError(f"{path}: no device of {block} to fold")
    mixer = sum(folded)
    if own <= 0:
        raise MeasureError("the source resistor shows no noise")
    return 10 * math.log10((total ** 2 + (folding - 1) * mixer) / own ** 2)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    figures = parser.add_subparsers(dest="figure", required=True)
    gain = figures.add_parser("gain")
    gain.add_argument("file")
    gain.add_argument("--emf", type=float, required=True)
    gain.add_argument("--freq", type=float, required=True)
    gain.add_argument("--start", type=float, required=True)
    gain.add_argument("--periods", type=int, default=2)
    gain.add_argument("--name", default="gain_db")
    rejection = figures.add_parser("rejection")
    rejection.add_argument("open")
    rejection.add_argument("clamped")
    rejection.add_argument("--freq", type=float, required=True)
    rejection.add_argument("--start", type=float, required=True)
    rejection.add_argument("--periods", type=int, default=2)
    rejection.add_argument("--name", default="rejection_db")
    iip3 = figures.add_parser("iip3")
    iip3.add_argument("file")
    iip3.add_argument("--emf", type=float, required=True)
    iip3.add_argument("--base", type=float, default=5e6)
    iip3.add_argument("--start", type=float, required=True)
    iip3.add_argument("--name", default="iip3_dbm")
    noise = figures.add_parser("nf")
    noise.add_argument("files", nargs="+")
    noise.add_argument("--source", default="rrf")
    noise.add_argument("--block", default="xmixer")
    noise.add_argument("--folding", type=float, default=math.pi ** 2 / 8)
    noise.add_argument("--name", default="nf_dsb_db")
    args = parser.parse_args(arguments)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    where = lambda name: os.path.join(folder, name)
    try:
        if args.figure == "gain":
            value = gain_db(where(args.file), args.emf, args.freq, args.start, args.periods)
        elif args.figure == "rejection":
            value = rejection_db(where(args.open), where(args.clamped), args.freq, args.start, args.periods)
        elif args.figure == "iip3":
            value = iip3_dbm(where(args.file), args.emf, args.base, args.start)
        else:
            value = max(nf_dsb_db(where(name), args.source, args.block, args.folding) for name in args.files)
    except (OSError, MeasureError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
