import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE.parent / "benches"))
import measure  # noqa: E402

CASES = HERE / "cases"
LO_LEAK = 2.43e9


def write_wave(path, components, stop, offset=0.3):
    """A wrdata file of cosines, sampled on an uneven grid as a transient would be."""
    lines = [" time            vif"]
    time, step = 0.0, 40e-12
    while time <= stop:
        value = offset + 0.02 * math.sin(2 * math.pi * LO_LEAK * time)
        value += sum(amplitude * math.cos(2 * math.pi * frequency * time + phase)
                     for frequency, amplitude, phase in components)
        lines.append(f" {time:.10e}  {value:.10e}")
        step = 30e-12 if step == 40e-12 else 40e-12
        time += step
    path.write_text("\n".join(lines) + "\n")
    return path


def run(*arguments, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(HERE.parent / "benches" / "measure.py"), *arguments],
                          capture_output=True, text=True, env=environment)


# CONVERSION GAIN

def test_gain_known_signal(tmp_path):
    write_wave(tmp_path / "if.txt", [(10e6, 0.0316228, 0.7)], 320e-9)
    value = measure.gain_db(tmp_path / "if.txt", emf=6.32456e-3, frequency=10e6, start=100e-9, periods=2)
    assert value == pytest.approx(20.0, abs=0.05)


def test_gain_halved_output_reads_6_db_less(tmp_path):
    write_wave(tmp_path / "if.txt", [(10e6, 0.0158114, -1.1)], 320e-9)
    value = measure.gain_db(tmp_path / "if.txt", emf=6.32456e-3, frequency=10e6, start=100e-9, periods=2)
    assert value == pytest.approx(13.98, abs=0.05)


def test_gain_ignores_the_other_tone(tmp_path):
    write_wave(tmp_path / "if.txt", [(10e6, 0.01, 0.0), (20e6, 0.05, 0.3)], 320e-9)
    value = measure.gain_db(tmp_path / "if.txt", emf=2e-3, frequency=10e6, start=100e-9, periods=2)
    assert value == pytest.approx(20.0, abs=0.05)


def test_gain_command_prints_its_figure(tmp_path):
    write_wave(tmp_path / "if.txt", [(10e6, 0.0316228, 0.0)], 320e-9)
    result = run("gain", "if.txt", "--emf", "6.32456e-3", "--freq", "1e7", "--start", "1e-7", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.split("=")
    assert name.strip() == "gain_db" and float(value) == pytest.approx(20.0, abs=0.05)


# CLAMP REJECTION

def test_rejection_known_ratio(tmp_path):
    write_wave(tmp_path / "open.txt", [(10e6, 0.1, 0.3)], 320e-9)
    write_wave(tmp_path / "clamped.txt", [(10e6, 0.001, -2.0), (20e6, 0.05, 0.0)], 320e-9)
    value = measure.rejection_db(tmp_path / "open.txt", tmp_path / "clamped.txt", 10e6, 100e-9, 2)
    assert value == pytest.approx(40.0, abs=0.1)


def test_rejection_swapped_files_read_negative(tmp_path):
    write_wave(tmp_path / "open.txt", [(10e6, 0.1, 0.0)], 320e-9)
    write_wave(tmp_path / "clamped.txt", [(10e6, 0.05, 0.0)], 320e-9)
    result = run("rejection", "clamped.txt", "open.txt", "--freq", "1e7", "--start", "1e-7", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.split("=")
    assert name.strip() == "rejection_db" and float(value) == pytest.approx(-6.02, abs=0.05)


# TWO-TONE IIP3

def two_tone(path, fundamental, lower_product, upper_product):
    components = [(10e6, fundamental, 0.2), (15e6, fundamental, 1.0),
                  (5e6, lower_product, 2.0), (20e6, upper_product, -0.5)]
    return write_wave(path, components, 360e-9)


def test_iip3_known_products(tmp_path):
    two_tone(tmp_path / "if.txt", 0.1, 0.001, 0.001)
    emf = 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (-30 / 10))
    value = measure.iip3_dbm(tmp_path / "if.txt", emf=emf, base=5e6, start=150e-9)
    assert value == pytest.approx(-30 + 20, abs=0.1)


@pytest.mark.parametrize("lower, upper", [(0.002, 0.001), (0.001, 0.002)])
def test_iip3_takes_the_worse_product_in_both_orders(tmp_path, lower, upper):
    two_tone(tmp_path / "if.txt", 0.1, lower, upper)
    emf = 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (-30 / 10))
    value = measure.iip3_dbm(tmp_path / "if.txt", emf=emf, base=5e6, start=150e-9)
    assert value == pytest.approx(-30 + 0.5 * 20 * math.log10(0.1 / 0.002), abs=0.1)


def test_port_power_of_emf():
    assert measure.port_dbm(6.32456e-3) == pytest.approx(-40.0, abs=0.01)


# DSB NOISE FIGURE

def test_nf_raises_the_mixer_by_folding():
    value = measure.nf_dsb_db(CASES / "noise_state_a.txt", "rrf", "xmixer", math.pi ** 2 / 8)
    assert value == pytest.approx(10 * math.log10(6 + (math.pi ** 2 / 8 - 1) * 4), abs=0.01)


@pytest.mark.parametrize("order", [("noise_state_a.txt", "noise_state_b.txt"),
                                   ("noise_state_b.txt", "noise_state_a.txt")])
def test_nf_takes_the_worse_state_in_both_orders(order):
    result = run("nf", *order, folder=CASES)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split("=")[1]) == pytest.approx(8.4104, abs=0.01)


# BROKEN INPUTS

@pytest.mark.parametrize("arguments", [
    ("gain", "missing.txt", "--emf", "1e-3", "--freq", "1e7", "--start", "1e-7"),
    ("gain", "wave_garbled.txt", "--emf", "1e-3", "--freq", "1e7", "--start", "0"),
    ("gain", "wave_one_column.txt", "--emf", "1e-3", "--freq", "1e7", "--start", "0"),
    ("iip3", "wave_garbled.txt", "--emf", "1e-3", "--start", "0"),
    ("rejection", "wave_garbled.txt", "wave_one_column.txt", "--freq", "1e7", "--start", "0"),
    ("rejection", "missing.txt", "wave_garbled.txt", "--freq", "1e7", "--start", "0"),
    ("nf", "noise_no_total.txt"),
    ("nf", "noise_no_mixer.txt"),
    ("nf", "noise_state_a.txt", "missing.txt"),
])
def test_broken_input_fails(arguments):
    result = run(*arguments, folder=CASES)
    assert result.returncode != 0
    assert result.stdout == ""


def test_nf_without_a_mixer_device_fails():
    with pytest.raises(measure.MeasureError, match="no device of xmixer"):
        measure.nf_dsb_db(CASES / "noise_no_mixer.txt", "rrf", "xmixer", math.pi ** 2 / 8)


def test_window_outside_the_waveform_fails(tmp_path):
    write_wave(tmp_path / "if.txt", [(10e6, 0.01, 0.0)], 150e-9)
    with pytest.raises(measure.MeasureError):
        measure.gain_db(tmp_path / "if.txt", emf=1e-3, frequency=10e6, start=100e-9, periods=2)
