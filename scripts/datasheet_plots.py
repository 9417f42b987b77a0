#!/usr/bin/env python3
# Generated-file writer: draws the datasheet plots doc/datasheet_gain_band.png, datasheet_s11.png,
# datasheet_compression.png, datasheet_if_response.png and datasheet_wake.png from a sign-off run.
import argparse
import math
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib import ticker  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_hot": "tab:orange"}
BAND_GHZ = (2.402, 2.480)
CHAIN_GHZ = 2.44                            # RF tone of the chain bench
IF_TICKS_MHZ = (1, 2, 5, 10, 20, 50, 100, 200, 500, 1000)
S11_LIMIT_DB = -9
WAKE_COLUMNS = ("time", "en_v", "ready_v", "drop_ref", "drop_lna", "drop_balun_cg",
                "drop_balun_cs", "drop_mixer", "drop_lobuf", "cm")
BLOCKS = {"drop_ref": "reference", "drop_lna": "LNA", "drop_balun_cg": "balun CG",
          "drop_balun_cs": "balun CS", "drop_mixer": "mixer", "drop_lobuf": "LO buffer"}
FINAL_S = (3.475e-6, 3.575e-6)              # same window as the wake bench
LOGIC_V = 0.9
WAKE_SPAN_US = (1.6, 5.0)
SIZE_IN = (6.4, 4.0)                        # 640 x 400 px at 100 dpi
DPI = 100
MAX_BYTES = 80_000
FOOTNOTE_CHARACTERS = 125

TRANSISTOR = "Transistor level: the five leaves from their extracted layouts (Magic, C only), the sequencer gates from schematics."
MODEL = "Real-number SystemVerilog model, parameters fitted to the transistor-level block runs at each corner."


class PlotError(Exception):
    pass


# READERS

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: not finite: {text!r}")
    return value


def read_table(path, columns, separator=None):
    """Columns of a wrdata (separator None) or CSV file whose header must be exactly columns."""
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise PlotError(f"{path}: empty")
    header = [name.strip() for name in lines[0].split(separator)]
    if header != list(columns):
        raise PlotError(f"{path}: expected the header {' '.join(columns)}, found {' '.join(header)}")
    table = {name: [] for name in columns}
    for index, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split(separator)
        if len(fields) != len(columns):
            raise PlotError(f"{path}:{index}: expected {len(columns)} columns, found {len(fields)}")
        for name, field in zip(columns, fields):
            table[name].append(number(field.strip(), f"{path}:{index}"))
    first = table[columns[0]]
    if len(first) < 2:
        raise PlotError(f"{path}: fewer than two rows")
    if any(later <= earlier for earlier, later in zip(first, first[1:])):
        raise PlotError(f"{path}: {columns[0]} does not rise from row to row")
    return table


def read_log(path, names):
    """Figures printed as 'name = value' in a bench's command.log."""
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    found = {}
    for index, line in enumerate(path.read_text().splitlines(), start=1):
        name, equals, value = line.partition(" = ")
        name = name.strip()
        if not equals or name not in names:
            continue
        if name in found:
            raise PlotError(f"{path}:{index}: {name} is printed twice")
        found[name] = number(value.strip(), f"{path}:{index}")
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path}: {', '.join(missing)} not printed")
    return found


def covers(table, path, low, high):
    """Stop on a file that ends short of the span it is drawn over (a run cut off)."""
    first = table[next(iter(table))]
    slack = 1e-6 * (high - low)
    if first[0] > low + slack or first[-1] < high - slack:
        raise PlotError(f"{path}: runs from {first[0]:.6g} to {first[-1]:.6g}, short of {low:.6g} to {high:.6g}")


def interpolate(xs, ys, x, where):
    for x0, x1, y0, y1 in zip(xs, xs[1:], ys, ys[1:]):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise PlotError(f"{where}: {x:.4g} lies outside {xs[0]:.4g} to {xs[-1]:.4g}")


def rising_crossing(xs, ys, level, after, where):
    for x0, x1, y0, y1 in zip(xs, xs[1:], ys, ys[1:]):
        if x1 > after and y0 < level <= y1:
            return x0 + (x1 - x0) * (level - y0) / (y1 - y0)
    raise PlotError(f"{where}: never rises through {level} after {after:.4g}")


# RUN FOLDERS

def bench_folder(run, bench, override):
    """The spec folder that holds BENCH/CORNER, from a whole run or a 'signoff sim' of the bench."""
    if override:
        candidates = [Path(override)]
    else:
        candidates = [run, run.parent.with_name(f"{run.parent.name}.sim.{bench}") / run.name]
    for folder in candidates:
        if (folder / bench).is_dir():
            print(f"{bench}: {folder / bench}")
            return folder / bench
    raise PlotError(f"no {bench} folder in {' or '.join(str(folder) for folder in candidates)}")


def corner_folders(folder, corners):
    missing = [corner for corner in corners if not (folder / corner).is_dir()]
    if missing:
        raise PlotError(f"{folder}: no run at {', '.join(missing)}")
    return {corner: folder / corner for corner in corners}


# FIGURES

def new_figure(title, source, note, rows=1, **grid):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=True, squeeze=False, **grid)
    figure.suptitle(title, fontsize=11)
    lines = textwrap.wrap(source, FOOTNOTE_CHARACTERS) + textwrap.wrap(note, FOOTNOTE_CHARACTERS)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="dimgray", ha="left", va="bottom")
    figure.footnote_lines = len(lines)
    return figure, [row[0] for row in axes]


def save(figures, out):
    """Write every figure beside its target first, so a failure leaves the old set whole."""
    drafts = []
    for name, figure in figures.items():
        draft = out / f".{name}.draft"
        figure.tight_layout(rect=(0, 0.01 + 0.027 * figure.footnote_lines, 1, 1))
        # Software metadata is dropped so that the committed PNGs carry no header.
        figure.savefig(draft, format="png", dpi=DPI, metadata={"Software": None})
        plt.close(figure)
        drafts.append((draft, out / name))
        size = draft.stat().st_size
        if size > MAX_BYTES:
            raise PlotError(f"{name}: {size} bytes, above {MAX_BYTES}")
    for draft, target in drafts:
        draft.replace(target)
        print(f"wrote {target} ({target.stat().st_size} bytes)")


def style(axes):
    axes.grid(True, color="0.85", linewidth=0.6)
    axes.tick_params(labelsize=8)


def gain_band(folders, note):
    figure, (axes,) = new_figure("Conversion gain over the band (model)", MODEL, note)
    for corner, folder in folders.items():
        table = read_table(folder / "band.csv", ("rf_hz", "gain_db"), ",")
        covers(table, folder / "band.csv", BAND_GHZ[0] * 1e9, BAND_GHZ[1] * 1e9)
        chain = read_log(folder / "command.log", ("chain_gain_db",))["chain_gain_db"]
        frequencies = [value / 1e9 for value in table["rf_hz"]]
        axes.plot(frequencies, table["gain_db"], marker="o", markersize=3, color=COLOURS[corner], label=corner)
        axes.plot([CHAIN_GHZ], [chain], marker="s", markersize=6, markerfacecolor="none", color=COLOURS[corner])
    axes.plot([], [], marker="s", markerfacecolor="none", linestyle="none", color="gray",
              label="transistor-level chain")
    axes.set_xlim(*BAND_GHZ)
    axes.set_xlabel("RF frequency (GHz)", fontsize=9)
    axes.set_ylabel("conversion voltage gain (dB)", fontsize=9)
    axes.legend(fontsize=8, ncol=2, loc="best")
    style(axes)
    return figure


def s11(folders, note):
    figure, (axes,) = new_figure("Input reflection S11 (transistor level)", TRANSISTOR, note)
    for corner, folder in folders.items():
        table = read_table(folder / "s11_curve.txt", ("frequency", "s11_db"))
        covers(table, folder / "s11_curve.txt", BAND_GHZ[0] * 1e9, BAND_GHZ[1] * 1e9)
        frequencies = [value / 1e9 for value in table["frequency"]]
        axes.plot(frequencies, table["s11_db"], color=COLOURS[corner], label=corner)
    axes.axhline(S11_LIMIT_DB, color="tab:red", linestyle="--", linewidth=1)
    axes.annotate(f"limit {S11_LIMIT_DB} dB", (1, S11_LIMIT_DB), xycoords=("axes fraction", "data"),
                  xytext=(-4, -3), textcoords="offset points", ha="right", va="top", fontsize=7, color="tab:red")
    axes.set_xlim(*BAND_GHZ)
    axes.set_ylim(top=S11_LIMIT_DB + 4)
    axes.set_xlabel("frequency (GHz)", fontsize=9)
    axes.set_ylabel("S11 (dB)", fontsize=9)
    axes.legend(fontsize=8, ncol=4, loc="upper center")
    style(axes)
    return figure


def compression(folders, note):
    figure, (axes,) = new_figure("Compression and IIP3 (model)", MODEL, note)
    for corner, folder in folders.items():
        table = read_table(folder / "compression.csv", ("input_dbm", "gain_db"), ",")
        printed = read_log(folder / "command.log", ("p1db_dbm", "iip3_dbm"))
        powers, gains = table["input_dbm"], table["gain_db"]
        output = [power + gain for power, gain in zip(powers, gains)]
        p1db = printed["p1db_dbm"]
        on_top = 3 if corner == "tt" else 2
        axes.plot(powers, output, color=COLOURS[corner], zorder=on_top, label=f"{corner}, P1dB {p1db:.1f} dBm")
        axes.plot([p1db], [interpolate(powers, output, p1db, f"{folder}: p1db_dbm")], marker="o", markersize=5,
                  markerfacecolor="none", color=COLOURS[corner], zorder=on_top)
        if corner != "tt":
            continue

        # Fundamental and third order at tt
        iip3, small_gain = printed["iip3_dbm"], gains[0]
        span = [powers[0], max(iip3, powers[-1]) + 2]
        axes.plot(span, [power + small_gain for power in span], color="gray", linestyle="--",
                  linewidth=1, label="tt fundamental, slope 1")
        axes.plot(span, [3 * power - 2 * iip3 + small_gain for power in span], color="gray",
                  linestyle=":", linewidth=1.2, label="tt third order, slope 3")
        axes.plot([iip3], [iip3 + small_gain], marker="x", color="black")
        axes.annotate(f"IIP3 {iip3:.1f} dBm", (iip3, iip3 + small_gain), textcoords="offset points",
                      xytext=(-8, 4), ha="right", fontsize=8)
        axes.set_ylim(powers[0] + small_gain - 10, iip3 + small_gain + 10)
    axes.set_xlabel("input power at the 50 ohm port (dBm)", fontsize=9)
    axes.set_ylabel("IF output, 50 ohm referred (dBm)", fontsize=9)
    axes.legend(fontsize=7, loc="best")
    style(axes)
    return figure


def if_response(folders, note):
    figure, (axes,) = new_figure("IF response (model)", MODEL, note)
    span = []
    for corner, folder in folders.items():
        table = read_table(folder / "if_response.csv", ("if_hz", "gain_db"), ",")
        bandwidth = read_log(folder / "command.log", ("if_bw_mhz",))["if_bw_mhz"]
        frequencies = [value / 1e6 for value in table["if_hz"]]
        span += [frequencies[0], frequencies[-1]]
        axes.semilogx(frequencies, table["gain_db"], marker="o", markersize=3, color=COLOURS[corner],
                      label=f"{corner}, -3 dB at {bandwidth:.0f} MHz")
        axes.plot([bandwidth], [table["gain_db"][0] - 3], marker="x", markersize=6, color=COLOURS[corner])
    axes.set_xticks([tick for tick in IF_TICKS_MHZ if min(span) <= tick <= max(span)])
    axes.xaxis.set_major_formatter(ticker.FuncFormatter(lambda value, position: f"{value:g}"))
    axes.xaxis.set_minor_formatter(ticker.NullFormatter())
    axes.set_xlabel("IF frequency (MHz)", fontsize=9)
    axes.set_ylabel("conversion voltage gain (dB)", fontsize=9)
    axes.legend(fontsize=8, loc="best")
    style(axes)
    return figure


def wake(folder, note):
    path = folder / "wake_curve.txt"
    table = read_table(path, WAKE_COLUMNS)
    covers(table, path, 0, WAKE_SPAN_US[1] * 1e-6)
    times = table["time"]
    microseconds = [time * 1e6 for time in times]
    enable = rising_crossing(times, table["en_v"], LOGIC_V, 0, f"{path}: en_v")
    ready = rising_crossing(times, table["ready_v"], LOGIC_V, enable, f"{path}: ready_v")
    window = [index for index, time in enumerate(times) if FINAL_S[0] <= time <= FINAL_S[1]]
    if len(window) < 2:
        raise PlotError(f"{path}: too few points from {FINAL_S[0] * 1e6:g} to {FINAL_S[1] * 1e6:g} us")

    figure, (logic, currents, common) = new_figure(
        f"Wake-up at tt (transistor level), ready {(ready - enable) * 1e6:.2f} us after en", TRANSISTOR, note,
        rows=3, gridspec_kw={"height_ratios": (1, 2, 1)})
    logic.plot(microseconds, table["en_v"], color="tab:blue", linewidth=3, alpha=0.4, label="en")
    logic.plot(microseconds, table["ready_v"], color="tab:green", linewidth=1, label="ready")
    logic.set_ylabel("logic (V)", fontsize=9)
    logic.legend(fontsize=7, loc="center right")

    for column, block in BLOCKS.items():
        final = sum(table[column][index] for index in window) / len(window)
        if abs(final) < 1e-6:
            raise PlotError(f"{path}: {column} settles at {final:.3g} V, too small to scale")
        currents.plot(microseconds, [value / final for value in table[column]], linewidth=1, label=block)
    currents.set_ylabel("current / final", fontsize=9)
    currents.legend(fontsize=7, ncol=2, loc="center right")

    common.plot(microseconds, table["cm"], color="tab:purple")
    common.set_ylabel("IF CM (V)", fontsize=9)
    common.set_xlabel("time (us)", fontsize=9)
    common.set_xlim(*WAKE_SPAN_US)
    for axes in (logic, currents, common):
        axes.axvline(ready * 1e6, color="tab:green", linestyle="--", linewidth=0.8)
        style(axes)
    common.annotate(f"ready {ready * 1e6:.2f} us", (ready * 1e6, 0.5), xycoords=("data", "axes fraction"),
                    xytext=(4, 0), textcoords="offset points", fontsize=7, color="tab:green", va="center")
    return figure


# MAIN

def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a sign-off run.")
    parser.add_argument("run", nargs="?", default="build/signoff/kotrx/spec", help="spec folder of the run")
    parser.add_argument("--s11", help="spec folder holding s11/CORNER, in place of the run's")
    parser.add_argument("--wake", help="spec folder holding wake/CORNER, in place of the run's")
    parser.add_argument("--model", help="spec folder holding model/CORNER, in place of the run's")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners to draw, with commas")
    parser.add_argument("--note", default="", help="run and commit named in each footnote")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    arguments = parser.parse_args()

    run = Path(arguments.run)
    corners = [corner for corner in arguments.corners.split(",") if corner]
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown or not corners:
        parser.error(f"corners must come from {', '.join(CORNERS)}")
    if "tt" not in corners:
        parser.error("tt must be among the corners")
    out = Path(arguments.out)
    note = arguments.note
    figures = {}
    try:
        if not out.is_dir():
            raise PlotError(f"{out}: no such folder")
        model = corner_folders(bench_folder(run, "model", arguments.model), corners)
        s11_folders = corner_folders(bench_folder(run, "s11", arguments.s11), corners)
        wake_folder = corner_folders(bench_folder(run, "wake", arguments.wake), ["tt"])["tt"]

        figures["datasheet_gain_band.png"] = gain_band(model, note)
        figures["datasheet_s11.png"] = s11(s11_folders, note)
        figures["datasheet_compression.png"] = compression(model, note)
        figures["datasheet_if_response.png"] = if_response(model, note)
        figures["datasheet_wake.png"] = wake(wake_folder, note)
        save(figures, out)
    except (PlotError, OSError) as error:
        for draft in out.glob(".datasheet_*.draft"):
            draft.unlink()
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
