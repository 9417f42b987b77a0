import math
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE.parent / "benches"))
sys.path.insert(0, str(HERE.parent / "benches" / "model"))
import run as model_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = HERE / "cases"


def cubic_gain(amplitude, iip3):
    """Fundamental gain of y = x - 4 x^3 / (3 iip3^2) at a peak input amplitude."""
    return 1 - amplitude ** 2 / iip3 ** 2


def write_tone(path, frequency, amplitude, stop, step=2e-12, offset=1.2):
    lines = ["time v"]
    time = 0.0
    while time <= stop * (1 + 1e-12):
        lines.append(f"{time:.10e} {offset + amplitude * math.sin(2 * math.pi * frequency * time):.10e}")
        time += step
    path.write_text("\n".join(lines) + "\n")
    return path


# IIP3 FROM COMPRESSION

def test_iip3_of_a_known_cubic():
    iip3 = 0.8
    small, large = 0.01, 0.2
    value = model_bench.iip3_from_compression(small, small * cubic_gain(small, iip3),
                                              large, large * cubic_gain(large, iip3))
    assert value == pytest.approx(iip3, rel=1e-3)


def test_iip3_tells_a_factor_of_two():
    drives = 0.01, 0.2
    for iip3 in (0.5, 1.0):
        small, large = (drive * cubic_gain(drive, iip3) for drive in drives)
        assert model_bench.iip3_from_compression(drives[0], small, drives[1], large) == pytest.approx(iip3, rel=1e-6)


def test_expansion_has_no_finite_iip3():
    assert model_bench.iip3_from_compression(0.01, 0.09, 0.1, 1.1) == math.inf


def test_iip3_drives_in_the_wrong_order_fail():
    with pytest.raises(MeasureError):
        model_bench.iip3_from_compression(0.2, 0.19, 0.01, 0.01)


def test_iip3_without_response_fails():
    with pytest.raises(MeasureError):
        model_bench.iip3_from_compression(0.01, 0.0, 0.2, 0.15)


# BAND

def test_band_fit_of_a_known_band_pass():
    centre, quality = model_bench.band_fit(2.44e9, 2.0e9, 3.0e9)
    assert centre == 2.44e9
    assert quality == pytest.approx(2.44)


def test_band_pass_is_3_db_down_at_its_half_power_points():
    centre, quality = 2.44e9, 4.0
    upper = centre * (1 / (2 * quality) + math.sqrt(1 + 1 / (4 * quality ** 2)))
    assert model_bench.band_pass(centre, centre, quality) == pytest.approx(1.0)
    assert model_bench.band_pass(upper, centre, quality) == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_band_fit_outside_the_points_fails():
    with pytest.raises(MeasureError):
        model_bench.band_fit(3.2e9, 2.0e9, 3.0e9)


# COMPRESSION POINT AND BANDWIDTH

def test_compression_point_of_a_known_curve():
    powers = list(range(-40, -9))
    gains = [25 - 0.1 * max(0, power + 30) for power in powers]
    assert model_bench.compression_point(powers, gains) == pytest.approx(-20.0)


def test_compression_point_reads_the_same_in_either_order():
    powers = [-40, -30, -25, -20, -15]
    gains = [25.0, 24.9, 24.5, 23.5, 21.0]
    forward = model_bench.compression_point(powers, gains)
    backward = model_bench.compression_point(powers[::-1], gains[::-1])
    assert forward == backward == pytest.approx(-22.5)


def test_compression_point_beyond_the_sweep_fails():
    with pytest.raises(MeasureError):
        model_bench.compression_point([-40, -30, -20], [25.0, 24.8, 24.5])


def test_bandwidth_of_a_single_pole():
    pole = 70e6
    frequencies = [5e6, 10e6, 20e6, 40e6, 60e6, 80e6, 100e6]
    gains = [-10 * math.log10(1 + (f / pole) ** 2) for f in frequencies]
    assert model_bench.bandwidth(frequencies, gains) == pytest.approx(pole, rel=0.03)
    assert model_bench.bandwidth(frequencies[::-1], gains[::-1]) == pytest.approx(pole, rel=0.03)


def test_bandwidth_beyond_the_sweep_fails():
    with pytest.raises(MeasureError):
        model_bench.bandwidth([5e6, 10e6, 20e6], [0.0, -0.1, -0.5])


# TONES AND NOISE FILES

def test_tone_over_the_last_periods(tmp_path):
    path = write_tone(tmp_path / "tone.txt", 2.44e9, 0.125, 6e-9)
    assert model_bench.tone(path, 2.44e9, 10) == pytest.approx(0.125, rel=2e-3)


def test_tone_of_a_garbled_file_fails():
    with pytest.raises(MeasureError):
        model_bench.tone(CASES / "wave_garbled.txt", 10e6, 2)


def test_noise_parts_of_a_state_file():
    total, own = model_bench.noise_parts(CASES / "noise_state_a.txt", "xmixer")
    assert 0 < own < total


def test_noise_parts_without_the_block_fail():
    with pytest.raises(MeasureError):
        model_bench.noise_parts(CASES / "noise_no_mixer.txt", "xmixer")


def test_noise_parts_without_a_total_fail():
    with pytest.raises(MeasureError):
        model_bench.noise_parts(CASES / "noise_no_total.txt", "xmixer")


def test_printed_figure_that_is_missing_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("balun_gain = 1.4\n")
    with pytest.raises(MeasureError):
        model_bench.printed(log, ["balun_gain", "static_gain"])


# WAKE-UP FITS

def delayed_rise(delay, tau, release=100e-9, stop=3e-6, step=1e-9):
    times = [index * step for index in range(int(stop / step) + 1)]
    values = [0.0 if time < release + delay else 0.2 * (1 - math.exp(-(time - release - delay) / tau))
              for time in times]
    return times, values


def test_settling_of_a_known_delayed_rise():
    times, values = delayed_rise(200e-9, 60e-9)
    delay, tau = model_bench.settling(times, values, 100e-9, 2.6e-6, 0.2)
    assert delay == pytest.approx(200e-9, abs=3e-9)
    assert tau == pytest.approx(60e-9, rel=0.03)


def test_settling_tells_a_factor_of_two_in_tau():
    slow = model_bench.settling(*delayed_rise(50e-9, 80e-9), 100e-9, 2.6e-6, 0.2)[1]
    fast = model_bench.settling(*delayed_rise(50e-9, 40e-9), 100e-9, 2.6e-6, 0.2)[1]
    assert slow / fast == pytest.approx(2.0, rel=0.05)


def test_settling_of_a_current_already_there_fails():
    times = [index * 1e-9 for index in range(3000)]
    with pytest.raises(MeasureError):
        model_bench.settling(times, [0.2] * 3000, 100e-9, 2.6e-6, 0.2)


def test_decay_of_a_known_fall():
    times = [index * 1e-10 for index in range(20000)]
    values = [0.5 if time < 1e-6 else 0.5 * math.exp(-(time - 1e-6) / 20e-9) for time in times]
    assert model_bench.decay(times, values, 1e-6, 0.5) == pytest.approx(20e-9, rel=0.02)


def test_decay_that_never_ends_fails():
    times = [index * 1e-9 for index in range(100)]
    with pytest.raises(MeasureError):
        model_bench.decay(times, [0.5] * 100, 10e-9, 0.5)


def test_columns_are_read_by_name(tmp_path):
    path = tmp_path / "drops.txt"
    path.write_text(" time ref mixer\n 0 0.1 0.6\n 1e-9 0.12 0.65\n")
    columns = model_bench.read_columns(path)
    assert columns["mixer"] == [0.6, 0.65]
    assert columns["ref"] == [0.1, 0.12]


def test_columns_with_a_short_line_fail(tmp_path):
    path = tmp_path / "drops.txt"
    path.write_text(" time ref mixer\n 0 0.1 0.6\n 1e-9 0.12\n")
    with pytest.raises(MeasureError):
        model_bench.read_columns(path)


def test_columns_of_a_garbled_file_fail():
    with pytest.raises(MeasureError):
        model_bench.read_columns(CASES / "wave_garbled.txt")
