#!/usr/bin/env python3
"""Model bench: block runs at the corner, the model's parameters, the model in Icarus, and the
transistor chain at the same corner to compare it with. The transistor runs go side by side,
two at a time, one ngspice thread each."""

import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = ROOT / "benches" / "model"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CHAIN_EMF = 6.32456e-3          # -40 dBm available
TWO_TONE_EMF = 11.2468e-3       # -35 dBm each, as in the iip3 bench
LNA_EMF = (6.32456e-3, 0.1)     # small and large drive of the LNA deck
BALUN_AMP = (10e-3, 0.2)
MIXER_AMP = (5e-3, 0.15)        # each side, so the differential drive is twice this
SETTLE_S = 20e-9                # from the operating point to the start of every window
# signoff counts this bench as one core while it runs four corners among seven other
# benches, so two decks at a time: with six at once the CI run on 2d68214 had about
# thirty ngspice processes on eight cores, and the wake bench beside them took a third
# more CPU time (note Run time).
DECKS_AT_ONCE = 2
RF_HZ = 2.44e9
IF_HZ = 10e6
FOLDING = math.pi ** 2 / 8
BAND_HZ = (2.402e9, 2.412e9, 2.422e9, 2.432e9, 2.44e9, 2.45e9, 2.46e9, 2.47e9, 2.48e9)
IF_SWEEP_HZ = (5e6, 10e6, 20e6, 40e6, 60e6, 80e6, 100e6, 120e6, 150e6, 200e6, 300e6)
POWER_SWEEP_DBM = (-40, *range(-32, -4))
WAKE_RELEASE_S, WAKE_SLEEP_S, WAKE_FINAL_S = 100e-9, 2.6e-6, (2.4e-6, 2.5e-6)
WAKE_BLOCKS = {("DELAY_REF_NS", "TAU_REF_NS"): ("ref",),
               ("DELAY_LNA_NS", "TAU_FAST_NS"): ("lna",),
               ("DELAY_BALUN_NS", "TAU_BALUN_NS"): ("balun_cg", "balun_cs"),
               ("DELAY_MIXER_NS", "TAU_MIXER_NS"): ("mixer",),
               ("DELAY_LOBUF_NS", "TAU_LOBUF_NS"): ("lobuf",)}


# BLOCK FIGURES

def tone(path, frequency, periods, start=None):
    """Peak amplitude at frequency over the last whole periods of a waveform (or from start)."""
    times, values = measure.read_wave(path)
    if start is None:
        start = times[-1] - periods / frequency
    return measure.amplitude(times, values, frequency, start, periods)


def iip3_from_compression(small_in, small_out, large_in, large_out):
    """Peak input IIP3 of a cubic, from the gain lost between a small and a large drive.

    For y = a1 x - a3 x^3 the gain at peak amplitude A is a1 (1 - A^2 / A_iip3^2), so two
    drives give A_iip3^2 = (large^2 - ratio small^2) / (1 - ratio)."""
    if min(small_in, small_out, large_in, large_out) <= 0:
        raise MeasureError("a drive or response is not positive")
    if large_in <= small_in:
        raise MeasureError("the large drive is not larger than the small one")
    ratio = (large_out / large_in) / (small_out / small_in)
    if ratio >= 1:
        return math.inf
    return math.sqrt((large_in ** 2 - ratio * small_in ** 2) / (1 - ratio))


def band_fit(peak_hz, low_hz, high_hz):
    """Centre and Q of a band-pass from its peak and half-power frequencies."""
    if not 0 < low_hz < peak_hz < high_hz:
        raise MeasureError(f"half-power points {low_hz:.4g} and {high_hz:.4g} Hz do not enclose the peak {peak_hz:.4g} Hz")
    return peak_hz, peak_hz / (high_hz - low_hz)


def band_pass(frequency, centre, quality):
    """Magnitude of a unit-peak second-order band-pass."""
    detune = frequency / centre - centre / frequency
    return 1 / math.sqrt(1 + (quality * detune) ** 2)


def noise_parts(path, block):
    """Total output noise power density and the part of it from devices of block."""
    densities = measure.read_prints(path)
    total = densities.get("onoise_spectrum")
    if total is None:
        raise MeasureError(f"{path}: onoise_spectrum is missing")
    own = measure.block_noise(densities, block)
    if not own:
        raise MeasureError(f"{path}: no device of {block}")
    return total ** 2, sum(own)


def compression_point(powers, gains):
    """Input power at which the gain has fallen 1 dB below its value at the lowest power."""
    if len(powers) != len(gains) or len(powers) < 2:
        raise MeasureError("a compression curve needs two or more points")
    pairs = sorted(zip(powers, gains))
    target = pairs[0][1] - 1
    for (p0, g0), (p1, g1) in zip(pairs, pairs[1:]):
        if g1 <= target <= g0 and g1 < g0:
            return p0 + (p1 - p0) * (g0 - target) / (g0 - g1)
    raise MeasureError(f"the gain never falls 1 dB below {pairs[0][1]:.3f} dB up to {pairs[-1][0]} dBm")


def bandwidth(frequencies, gains):
    """Frequency at which the gain has fallen 3 dB below its value at the lowest frequency."""
    pairs = sorted(zip(frequencies, gains))
    target = pairs[0][1] - 3
    for (f0, g0), (f1, g1) in zip(pairs, pairs[1:]):
        if g1 <= target < g0:
            return f0 + (f1 - f0) * (g0 - target) / (g0 - g1)
    raise MeasureError(f"the gain stays within 3 dB up to {pairs[-1][0]:.4g} Hz")


def read_columns(path):
    """{name: values} from a wrdata file with one time column and named value columns."""
    with open(path) as handle:
        names = handle.readline().split()
        if len(names) < 2 or names[0] != "time":
            raise MeasureError(f"{path}: expected a header 'time NAME ...', found {names}")
        columns = {name: [] for name in names}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(names):
                raise MeasureError(f"{path}:{number}: expected {len(names)} columns, found {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
            if not all(map(math.isfinite, values)):
                raise MeasureError(f"{path}:{number}: not finite: {line.strip()}")
            for name, value in zip(names, values):
                columns[name].append(value)
    if len(columns["time"]) < 2:
        raise MeasureError(f"{path}: no waveform")
    return columns


def mean_over(times, values, start, stop):
    inside = [value for time, value in zip(times, values) if start <= time <= stop]
    if not inside:
        raise MeasureError(f"no samples from {start:.4g} to {stop:.4g} s")
    return sum(inside) / len(inside)


def settling(times, values, release, stop, final):
    """Delay and time constant of a delayed first-order rise, from its last 50% and 1% errors.

    The error exp(-(t - delay) / tau) is 0.5 at delay + tau ln 2 and 0.01 at delay + tau ln 100."""
    if final == 0:
        raise MeasureError("the final value is zero")
    half = one = None
    for time, value in zip(times, values):
        if release <= time <= stop:
            error = abs(value - final) / abs(final)
            if error > 0.5:
                half = time
            if error > 0.01:
                one = time
    if half is None:
        raise MeasureError("the current is already within half of its final value at the release")
    tau = max((one - half) / math.log(50), 1e-12)
    return max(half - tau * math.log(2) - release, 0.0), tau


def decay(times, values, start, final):
    """Time constant of a fall that ends below 1% of final when it did."""
    last = None
    for time, value in zip(times, values):
        if time >= start and abs(value) > 0.01 * abs(final):
            last = time
    if last is None:
        return 1e-12
    if last >= times[-1]:
        raise MeasureError("the current has not fallen below 1% by the end of the run")
    return max((last - start) / math.log(100), 1e-12)


def write_curve(path, header, points):
    with open(path, "w") as handle:
        handle.write(header + "\n")
        handle.writelines(f"{x:.6g},{y:.4f}\n" for x, y in points)


def printed(path, names):
    found = measure.read_prints(path)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: {', '.join(missing)} not printed")
    return [found[name] for name in names]


# RUNS

def run(command, folder, log):
    with open(folder / log, "w") as handle:
        status = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = (folder / log).read_text().splitlines()[-20:]
        raise MeasureError(f"{' '.join(map(str, command))} exited with {status}\n" + "\n".join(tail))


def spice(decks, folder):
    """Run the decks side by side, DECKS_AT_ONCE at a time in the order given, one ngspice
    thread each, and wait for all of them."""

    def one(deck):
        log = Path(deck).stem + ".log"
        try:
            run(["ngspice", "-b", str(deck)], folder, log)
        except MeasureError as error:
            return [str(error)]
        return [f"{deck}: {line.strip()}" for line in (folder / log).read_text().splitlines()
                if line.lower().startswith("error") or "measure" in line.lower() and "failed" in line.lower()]

    with ThreadPoolExecutor(DECKS_AT_ONCE) as pool:
        problems = [problem for found in pool.map(one, decks) for problem in found]
    if problems:
        raise MeasureError("\n".join(problems))


def prepare(folder):
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner and the cells")
    levels = [ROOT / "spice" / "kotrx_coil.spice", ROOT / "spice" / "kotrx_match.spice",
              ROOT / "build" / "kotrx_metered.spice"]
    kit = [f".include {header}", f".include {netlist}", *(f".include {level}" for level in levels)]
    (folder / "kit.spice").write_text("\n".join(kit) + "\n")
    # open_only: the chain deck's run with the IF clamped serves the clamp row, not the model
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset open_only\n")
    for name in ("lna.sp", "balun.sp", "mixer.sp", "wake.sp", "supply.spice", "match.spice"):
        (folder / name).write_text((HERE / name).read_text())
    # The mixer at the large drive, a copy of its deck that runs beside the small one
    mixer = (HERE / "mixer.sp").read_text()
    small = f".param amp={MIXER_AMP[0] * 1e3:g}m"
    if mixer.count(small) != 1 or mixer.count("mixer_small_") != 2:
        raise MeasureError(f"benches/model/mixer.sp no longer holds one '{small}' and two mixer_small_ files")
    (folder / "mixer_large.sp").write_text(
        mixer.replace(small, f".param amp={MIXER_AMP[1]:g}").replace("mixer_small_", "mixer_large_"))

    # The chain deck and its fixture, with the cells of this corner in place of the schematics
    fixture = [line for line in (ROOT / "benches" / "analog_fixture.spice").read_text().splitlines()
               if not line.lower().startswith(".include")]
    (folder / "fixture.spice").write_text(".include kit.spice\n" + "\n".join(fixture) + "\n")
    # kit.spice already holds the metered analog level that the chain deck includes
    chain = (ROOT / "benches" / "chain.sp").read_text()
    for include in (".include analog_fixture.spice", ".include ../build/kotrx_metered.spice"):
        if include not in chain:
            raise MeasureError(f"benches/chain.sp no longer has '{include}'")
    chain = chain.replace(".include ../build/kotrx_metered.spice", "")
    (folder / "chain.sp").write_text(chain.replace(".include analog_fixture.spice", ".include fixture.spice"))


def block_parameters(folder):
    parameters = {}

    # LNA
    log = folder / "lna.log"
    _, peak_hz, low_hz, high_hz, gain = printed(
        log, ["lna_peak", "lna_peak_hz", "lna_low_hz", "lna_high_hz", "lna_gain"])
    centre, quality = band_fit(peak_hz, low_hz, high_hz)
    small = tone(folder / "lna_small.txt", RF_HZ, 10)
    large = tone(folder / "lna_large.txt", RF_HZ, 10)
    parameters["LNA_GAIN"] = gain / band_pass(RF_HZ, centre, quality)
    parameters["LNA_F0_HZ"] = centre
    parameters["LNA_Q"] = quality
    parameters["LNA_IIP3_V"] = iip3_from_compression(LNA_EMF[0] / 2, small, LNA_EMF[1] / 2, large)
    lna_total, lna_source = (density ** 2 for density in
                             printed(folder / "lna_noise.txt", ["onoise_spectrum", "onoise_rrf"]))

    # BALUN, WITH THE MIXER AS ITS LOAD
    log = folder / "balun.log"
    balun_gain, static_gain, if_pole, supply_a, supply_b = printed(
        log, ["balun_gain", "static_gain", "if_pole_hz", "supply_a", "supply_b"])
    small = tone(folder / "balun_small.txt", RF_HZ, 10)
    large = tone(folder / "balun_large.txt", RF_HZ, 10)
    parameters["BALUN_GAIN"] = balun_gain
    parameters["BALUN_IIP3_V"] = iip3_from_compression(BALUN_AMP[0], small, BALUN_AMP[1], large)
    parameters["IF_POLE_HZ"] = if_pole
    parameters["SUPPLY_TO_IF"] = max(supply_a, supply_b)
    after_total, after_mixer = noise_parts(folder / "balun_noise.txt", "xmixer")
    after_lna = (after_total + (FOLDING - 1) * after_mixer) / static_gain ** 2
    parameters["NF_DB"] = 10 * math.log10((lna_total + after_lna) / lna_source)

    # MIXER, WITH ITS LO BUFFER
    # one IF period, 244 RF periods
    swing = []
    for size in ("small", "large"):
        rf = tone(folder / f"mixer_{size}_rf.txt", RF_HZ, 244, start=SETTLE_S)
        out = tone(folder / f"mixer_{size}_if.txt", IF_HZ, 1, start=SETTLE_S)
        swing.append((rf, out))
    parameters["MIXER_GAIN"] = swing[0][1] / swing[0][0]
    parameters["MIXER_IIP3_V"] = iip3_from_compression(*swing[0], *swing[1])

    # WAKE-UP AND SLEEP
    # The LNA settles while fast is high, so its fitted time constant is the one with fast.
    drops = read_columns(folder / "wake_drops.txt")
    times, slowest = drops["time"], 0.0
    for (delay_name, tau_name), columns in WAKE_BLOCKS.items():
        fits = []
        for column in columns:
            final = mean_over(times, drops[column], *WAKE_FINAL_S)
            fits.append(settling(times, drops[column], WAKE_RELEASE_S, WAKE_SLEEP_S, final))
            slowest = max(slowest, decay(times, drops[column], WAKE_SLEEP_S, final))
        # the half that reaches 1% last stands for the block
        delay, tau = max(fits, key=lambda fit: fit[0] + fit[1] * math.log(100))
        parameters[delay_name], parameters[tau_name] = delay * 1e9, tau * 1e9
    parameters["IF_DROP_V"] = mean_over(times, drops["mixer"], *WAKE_FINAL_S)
    parameters["TAU_SLEEP_NS"] = slowest * 1e9
    return parameters


# MODEL

def model_runs(folder, parameters):
    lines = [f"    .{name}({value:.9g})" for name, value in parameters.items() if math.isfinite(value)]
    (folder / "params.svh").write_text("// Written by benches/model/run.py from the block runs\n" + ",\n".join(lines) + "\n")
    run(["iverilog", "-g2012", "-I", str(folder), "-o", "model.vvp",
         str(ROOT / "model" / "kotrx_model.sv"), str(HERE / "kotrx_model_bench.sv")], folder, "iverilog.log")

    def model(name, **plusargs):
        arguments = [f"+{key}={value}" for key, value in plusargs.items()]
        run(["vvp", "-n", "model.vvp", f"+out={name}", *arguments], folder, "vvp.log")
        return folder / name

    def emf(dbm):
        return 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))

    # The windows are the transistor runs': one IF period from 20 ns. The two-tone run keeps its
    # 200 ns window from 150 ns, because the model's products settle more slowly than the
    # transistors' (0.5 dB at ss_hot from 20 ns, note Run time).
    window_ns = round((SETTLE_S + 1 / IF_HZ) * 1e9)
    figures = {}
    figures["gain_db"] = measure.gain_db(model("model_chain.txt", emf=CHAIN_EMF, stop_ns=window_ns),
                                         CHAIN_EMF, IF_HZ, SETTLE_S, 1)

    gains = [measure.gain_db(model(f"model_p{index}.txt", emf=emf(power), stop_ns=window_ns),
                             emf(power), IF_HZ, SETTLE_S, 1)
             for index, power in enumerate(POWER_SWEEP_DBM)]
    figures["p1db_dbm"] = compression_point(POWER_SWEEP_DBM, gains)
    write_curve(folder / "compression.csv", "input_dbm,gain_db", zip(POWER_SWEEP_DBM, gains))

    band = [measure.gain_db(model(f"model_band{index}.txt", emf=CHAIN_EMF, frf=rf, flo=rf - IF_HZ, stop_ns=window_ns),
                            CHAIN_EMF, IF_HZ, SETTLE_S, 1) for index, rf in enumerate(BAND_HZ)]
    figures["band_gain_min_db"], figures["band_gain_max_db"] = min(band), max(band)
    write_curve(folder / "band.csv", "rf_hz,gain_db", zip(BAND_HZ, band))

    # Each offset over its shortest whole-period window: 100 ns from 10 MHz up, 200 ns at 5 MHz
    def if_window_s(offset):
        return 1e-7 if abs(offset * 1e-7 - round(offset * 1e-7)) < 1e-9 else 2e-7

    response = [measure.gain_db(model(f"model_if{index}.txt", emf=CHAIN_EMF, flo=RF_HZ - offset,
                                      stop_ns=round((SETTLE_S + if_window_s(offset)) * 1e9)),
                                CHAIN_EMF, offset, SETTLE_S, round(offset * if_window_s(offset)))
                for index, offset in enumerate(IF_SWEEP_HZ)]
    figures["if_bw_mhz"] = bandwidth(IF_SWEEP_HZ, response) / 1e6
    write_curve(folder / "if_response.csv", "if_hz,gain_db", zip(IF_SWEEP_HZ, response))

    two_tone = model("model_two_tone.txt", emf=TWO_TONE_EMF, emf2=TWO_TONE_EMF, frf=2.44e9, frf2=2.445e9, stop_ns=350)
    figures["iip3_dbm"] = measure.iip3_dbm(two_tone, TWO_TONE_EMF, 5e6, 1.5e-7)
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model" / os.environ.get("SIGNOFF_CORNER", "tt"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        prepare(folder)
        # longest first: chain 70 s, balun 60, each mixer drive 45, LNA 20, wake 10 (tt, alone)
        spice(["chain.sp", "balun.sp", "mixer_large.sp", "mixer.sp", "lna.sp", "wake.sp"], folder)
        parameters = block_parameters(folder)
        # An expanding block has no finite IIP3 and is modelled as linear.
        for name, value in parameters.items():
            if math.isfinite(value):
                print(f"{name.lower()} = {value:.6g}")
            else:
                print(f"model: {name} is not finite; the block is modelled as linear", file=sys.stderr)
        figures = model_runs(folder, parameters)
        chain = measure.gain_db(folder / "if.txt", CHAIN_EMF, IF_HZ, SETTLE_S, 1)
    except (MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    model_gain = figures.pop("gain_db")
    print(f"chain_gain_db = {chain:.4f}")
    print(f"model_gain_db = {model_gain:.4f}")
    print(f"gain_error_db = {abs(model_gain - chain):.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"nf_dsb_db = {parameters['NF_DB']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
