import json
import math

import numpy as np
import pytest

from bluewell import model
from bluewell.spectrum import power_spectrum, sndr_db

BOLTZMANN = 1.380649e-23
PERIOD = 4e-9


def linear(resistance=30.0, capacitance=1e-12, noise_rms=0.0, gains=(1, 1, 1, 1), offsets=(0, 0, 0, 0)):
    """A switch of constant R and a plate of constant C, fully on from the start of a long track phase."""
    levels = [0.2, 0.6, 1.0]
    drives = [0.0, 0.5, 1.0, 1.5]
    return model.Parameters(
        corner="tt", period=PERIOD, track_time=3.5e-9, source_resistance=50.0,
        levels=levels, drives=drives, resistance=[[resistance] * len(drives) for _ in levels],
        plate_levels=[0.2, 1.0], plate_capacitance=[capacitance, capacitance],
        drive_time=[0.0, 3.5e-9], drive_shape=[1.0, 1.0], drive_mid=[1.0, 1.0], drive_slope=[0.0, 0.0],
        plate_start_mid=[0.6, 0.6], plate_start_slope=[0.0, 0.0], held_error=[0.0],
        noise_rms=noise_rms, jitter_rms=0.0, channel_gain=list(gains), channel_offset=list(offsets))


def complex_bin(samples, tone_bin):
    return np.fft.fft(samples)[tone_bin] / len(samples)


def test_single_pole_attenuation_and_phase():
    parameters = linear()
    count, cycles = 128, 57
    frequency = model.coherent_frequency(cycles, count, PERIOD)
    samples = model.held_samples(parameters, frequency, count)

    # a sine of amplitude 2A sampled at n T has bin value A / (2j) times H
    tau = (50.0 + 30.0) * 1e-12
    expected = 1 / (1 + 1j * 2 * math.pi * frequency * tau)
    measured = complex_bin(samples, cycles) / (2 * model.AMPLITUDE / 2j)
    assert abs(measured) == pytest.approx(abs(expected), rel=2e-5)
    assert np.angle(measured) == pytest.approx(np.angle(expected), rel=1e-3)


def test_doubled_resistance_is_seen():
    count, cycles = 128, 57
    frequency = model.coherent_frequency(cycles, count, PERIOD)
    once = complex_bin(model.held_samples(linear(30.0), frequency, count), cycles)
    twice = complex_bin(model.held_samples(linear(60.0), frequency, count), cycles)
    assert np.angle(twice) < np.angle(once) - 0.01


def test_ktc_noise_gives_its_snr():
    capacitance, temperature = 1e-12, 373.15
    noise = math.sqrt(2 * BOLTZMANN * temperature / capacitance)  # two sides
    parameters = linear(capacitance=capacitance, noise_rms=noise)
    count, cycles = 2048, 913
    frequency = model.coherent_frequency(cycles, count, PERIOD)
    samples = model.held_samples(parameters, frequency, count, noise=True, generator=np.random.default_rng(1))
    signal = (2 * model.AMPLITUDE) ** 2 / 2 * abs(1 / (1 + 1j * 2 * math.pi * frequency * 80e-12)) ** 2
    expected = 10 * math.log10(signal / noise**2)
    assert expected == pytest.approx(68.89, abs=0.01)
    assert sndr_db(samples, cycles) == pytest.approx(expected, abs=0.3)


def test_offset_spread_gives_its_spur_at_a_quarter_of_the_rate():
    step = 1e-3
    parameters = linear(offsets=(step, 0, -step, 0))
    count, cycles = 1024, 111
    frequency = model.coherent_frequency(cycles, count, PERIOD / 4)
    samples = model.interleaved_samples(parameters, frequency, count, noise=False)

    # (1/4) (o0 - j o1 - o2 + j o3) at a quarter of the rate
    assert complex_bin(samples, count // 4) == pytest.approx(step / 2, abs=1e-7)
    assert power_spectrum(samples)[count // 2] == pytest.approx(0, abs=1e-14)


def test_gain_spread_gives_its_spurs_about_a_quarter_of_the_rate():
    spread = 0.01
    parameters = linear(gains=(1 + spread, 1, 1 - spread, 1))
    count, cycles = 1024, 111
    frequency = model.coherent_frequency(cycles, count, PERIOD / 4)
    samples = model.interleaved_samples(parameters, frequency, count, noise=False)
    ratio = complex_bin(samples, cycles + count // 4) / complex_bin(samples, cycles)
    assert ratio == pytest.approx(spread / 2, rel=1e-3)
    power = power_spectrum(samples)
    image = count // 4 - cycles
    assert 10 * math.log10(power[image] / power[cycles]) == pytest.approx(20 * math.log10(spread / 2), abs=0.01)


def test_alternating_drive_gives_the_image():
    """A gate drive that alternates from sample to sample moves R, and C R dv/dt alternates with it."""
    parameters = linear()
    parameters.resistance = [[60.0, 40.0, 30.0, 24.0] for _ in parameters.levels]
    parameters.drive_mid = [1.01, 0.99]
    count, cycles = 128, 57
    frequency = model.coherent_frequency(cycles, count, PERIOD)
    power = power_spectrum(model.held_samples(parameters, frequency, count))

    # R alternates by +-0.2 ohm on the 1/R-interpolated table; the image is w C dR relative to the tone
    conductance = 1 / 30.0 + 0.01 * (1 / 24.0 - 1 / 30.0) / 0.5
    step = 1 / conductance - 30.0
    expected = 2 * math.pi * frequency * 1e-12 * abs(step)
    image = count // 2 - cycles
    assert math.sqrt(power[image] / power[cycles]) == pytest.approx(expected, rel=0.03)


def test_held_error_polynomial():
    parameters = linear()
    parameters.held_error = [1e-3, -0.01, 0.0, 0.02]
    assert model.held_error(parameters, np.array([0.4]))[0] == pytest.approx(1e-3 - 0.004 + 0.02 * 0.064)


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    linear().write(path)
    assert model.Parameters.read(path) == linear()


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ParameterError, match="no parameter file"):
        model.Parameters.read(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"corner": "tt", "period": 4e-9')
    with pytest.raises(model.ParameterError, match="not JSON"):
        model.Parameters.read(path)


def test_parameter_file_missing_a_key_fails(tmp_path):
    path = tmp_path / "parameters.json"
    data = linear().__dict__.copy()
    del data["noise_rms"]
    path.write_text(json.dumps(data))
    with pytest.raises(model.ParameterError, match="noise_rms"):
        model.Parameters.read(path)


def test_parameter_file_with_a_bad_value_fails(tmp_path):
    path = tmp_path / "parameters.json"
    data = linear().__dict__.copy()
    data["resistance"][1][2] = "thirty"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ParameterError, match="resistance"):
        model.Parameters.read(path)


def test_sndr_of_a_tone_and_a_spur():
    count = 1024
    n = np.arange(count)
    samples = np.sin(2 * np.pi * 101 * n / count) + 0.01 * np.sin(2 * np.pi * 303 * n / count)
    assert sndr_db(samples, 101) == pytest.approx(40.0, abs=1e-9)
    assert sndr_db(samples, 303) == pytest.approx(-40.0, abs=1e-9)


# CONVERTING LOAD

def test_converted_levels():
    differential = np.array([0.38, -0.06, 0.14, -0.38, 0.02, 0.5])
    assert model.converted(differential) == pytest.approx([0.175, -0.025, 0.075, -0.175, 0.025, 0.175])


def test_conversion_leaves_half_a_step_of_residue_in_eight_levels():
    differential = np.linspace(-0.399, 0.399, 800)
    levels = model.converted(differential)
    assert np.all(np.abs(differential / 2 - levels) <= 0.025 + 1e-12)
    assert np.unique(np.round(levels, 9)).size == 8
    assert np.all(np.diff(levels) >= 0)
    assert model.converted(-differential) == pytest.approx(-levels)


def test_drive_and_plate_start_between_the_classes():
    parameters = linear()
    parameters.drive_mid, parameters.drive_slope = [0.9, 1.1], [0.1, 0.3]
    parameters.plate_start_mid, parameters.plate_start_slope = [0.45, 0.75], [0.8, 0.9]
    assert model.gate_drive(parameters, 1e-9, 0.7, 0.25) == pytest.approx(0.95 + 0.15 * 0.1)
    assert model.plate_start(parameters, 0.5, 0.75) == pytest.approx(0.675 - 0.875 * 0.1)
    assert model.reference_weight(0.575) == pytest.approx(0.4375)
    assert model.gate_drive(parameters, 1e-9, 0.7, 1) == pytest.approx(1.1 + 0.3 * 0.1)


def test_converting_load_starts_each_track_from_the_converted_sample():
    """With the plate starting at the SAR's level and a track phase of two time constants, each held
    difference keeps e**-2 of the distance from the converted previous sample to the input."""
    parameters = linear()
    parameters.track_time = 160e-12
    parameters.plate_start_mid = list(model.REFERENCES)
    count, cycles = 32, 57
    frequency = model.coherent_frequency(cycles, 128, PERIOD)
    converting = model.held_samples(parameters, frequency, count, load="converting")
    stress = model.held_samples(parameters, frequency, count)

    tau = 80e-12
    decay = math.exp(-parameters.track_time / tau)
    response = 1 / (1 + 1j * 2 * math.pi * frequency * tau)

    def steady(t):
        return 2 * model.AMPLITUDE * abs(response) * np.sin(2 * np.pi * frequency * t + np.angle(response))

    expected, starts = [], []
    previous = 2 * model.AMPLITUDE * math.sin(-2 * math.pi * frequency * PERIOD)
    for n in range(count):
        t = n * PERIOD
        starts.append(2 * model.converted(previous))
        previous = steady(t) + (starts[-1] - steady(t - parameters.track_time)) * decay
        expected.append(previous)
    assert converting == pytest.approx(expected, abs=1e-6)

    # the stress load starts both plates alike, so the difference starts from zero
    assert stress == pytest.approx(np.array(expected) - np.array(starts) * decay, abs=1e-6)


def test_unknown_load_fails():
    with pytest.raises(ValueError, match="no SAR load"):
        model.held_samples(linear(), 1e8, 16, load="charge")
