import math

import numpy as np
import pytest

from tapro import jitter_budget, model_parameters, noise_decks, phase_noise
from tapro.phase_noise import JitterError
from tapro.waves import WaveformError

CARRIER = 600e6
REFERENCE = 50e6


def flat_timing(level_dbc, carrier=CARRIER, points=400):
    offsets = phase_noise.offsets(points)
    return offsets, np.full_like(offsets, 2 * 10 ** (level_dbc / 10) / (2 * np.pi * carrier) ** 2)


def test_flat_phase_noise_gives_its_closed_form_jitter():
    offsets, timing = flat_timing(-100)
    expected = math.sqrt(2 * 1e-10 * (25e6 - 10e3)) / (2 * math.pi * CARRIER)
    assert phase_noise.rms_jitter(offsets, timing) == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(18.75e-12, rel=1e-3)
    assert np.allclose(phase_noise.phase_noise_dbc(timing, CARRIER), -100)


def test_a_doubled_spectrum_is_caught():
    offsets, timing = flat_timing(-100)
    _, doubled = flat_timing(-100 + 10 * math.log10(2))
    ratio = phase_noise.rms_jitter(offsets, doubled) / phase_noise.rms_jitter(offsets, timing)
    assert ratio == pytest.approx(math.sqrt(2), rel=1e-3)


def test_falling_spectrum_integrates_to_its_closed_form():
    offsets = phase_noise.offsets(2000)
    assert phase_noise.integrate(offsets, 1 / offsets ** 2) == pytest.approx(1 / 10e3 - 1 / 25e6, rel=1e-4)


def synthetic_edges(shifts, period=1.6e-9, drift=2e-19):
    """Rising edges of a ring whose period creeps, kicked after every five cycles and a bit."""
    kicks = 40 * period + (5 + 1 / len(shifts)) * period * np.arange(len(shifts))
    count = np.arange(int(kicks[-1] / period) + 12)
    edges = 0.3e-9 + count * period + drift * count ** 2
    for kick, shift in zip(kicks, shifts):
        edges[edges > kick] += shift
    return edges, kicks


def test_kick_shifts_are_read_against_the_settled_phase_before_each_kick():
    shifts = 1e-12 * np.array([-3.0, 0.5, 5.5, 0.2, -1.0, 2.0])
    edges, kicks = synthetic_edges(shifts)
    phases, sensitivity, residual = phase_noise.kick_sensitivity(edges, kicks, 2e-15)
    assert np.allclose(sensitivity * 2e-15, shifts, atol=2e-15)
    assert residual < 1e-15
    assert np.all((phases >= 0) & (phases < 1))
    assert np.allclose(np.diff(phases) % 1, 1 / len(shifts), atol=0.01)


def test_kick_sign_follows_the_charge():
    edges, kicks = synthetic_edges(1e-12 * np.array([2.0, 2.0, 2.0, 2.0]))
    _, positive, _ = phase_noise.kick_sensitivity(edges, kicks, 2e-15)
    _, negative, _ = phase_noise.kick_sensitivity(edges, kicks, -2e-15)
    assert np.all(positive > 0) and np.allclose(negative, -positive)


def test_kicks_without_settled_edges_fail():
    edges, kicks = synthetic_edges(1e-12 * np.ones(4))
    with pytest.raises(JitterError):
        phase_noise.kick_sensitivity(edges[:30], kicks, 2e-15)
    with pytest.raises(JitterError):
        phase_noise.kick_sensitivity(edges, kicks, 0.0)
    with pytest.raises(JitterError):
        phase_noise.kick_sensitivity(edges[::-1], kicks, 2e-15)


def test_ring_timing_of_white_noise_and_flicker():
    offsets = phase_noise.offsets(50)
    count, h, amplitude = 24, 1e3, 1e-11
    steady = np.full(count, h * amplitude)
    alternating = np.where(np.arange(count) % 2 == 0, 1.0, -1.0) * h * amplitude
    expected = (h * amplitude) ** 2 / (2 * np.pi * offsets) ** 2
    flat = np.repeat(steady[:, None], offsets.size, axis=1)
    assert np.allclose(phase_noise.ring_timing(offsets, [(flat, steady)]), expected)
    # white noise folds from every harmonic, so the sensitivity's sign does not matter
    assert np.allclose(phase_noise.ring_timing(offsets, [(flat * 0, alternating)]), expected)
    # low-frequency noise enters only through the mean, which is zero here
    swinging = np.repeat(alternating[:, None], offsets.size, axis=1)
    assert np.allclose(phase_noise.ring_timing(offsets, [(swinging, np.zeros(count))]), 0)
    # independent devices add in power, one device's coherent share in amplitude
    assert np.allclose(phase_noise.ring_timing(offsets, [(flat, steady)] * 2), 2 * expected)
    assert np.allclose(phase_noise.ring_timing(offsets, [(2 * flat, 2 * steady)]), 4 * expected)


def test_ring_timing_rejects_garbled_amplitudes():
    offsets = phase_noise.offsets(50)
    with pytest.raises(JitterError):
        phase_noise.ring_timing(offsets, [(np.ones((24, 49)), np.ones(24))])
    with pytest.raises(JitterError):
        phase_noise.ring_timing(offsets, [(np.ones((24, 50)), np.ones(23))])
    with pytest.raises(JitterError):
        phase_noise.ring_timing(offsets, [(np.full((24, 50), np.nan), np.ones(24))])


class Run:
    """A kick run's figures: a sensitivity of one sign around the cycle, every node at ph0's phase."""

    def __init__(self, nodes=5):
        self.phases = np.linspace(0, 1, 8, endpoint=False)
        self.sensitivity = np.full(8, 1e3)
        self.delays = [0.0] * nodes


def test_ring_devices_add_one_device_coherently_over_nodes():
    frequency = np.geomspace(1e3, 1e10, 36)
    offsets = phase_noise.offsets(20)
    spectra = np.full((2, 5, 24, 36), 1e-22)
    spectra[1, 1:] = 0
    devices = jitter_budget.ring_devices(Run(), frequency, spectra, offsets, 600e6)
    assert np.allclose(devices[0][0], 5 * 1e3 * 1e-11)
    assert np.allclose(devices[1][0], 1e3 * 1e-11)
    assert np.allclose(devices[1][1], 1e3 * 1e-11)
    with pytest.raises(JitterError):
        jitter_budget.ring_devices(Run(nodes=4), frequency, spectra, offsets, 600e6)
    with pytest.raises(JitterError):
        jitter_budget.ring_devices(Run(), frequency, -spectra, offsets, 600e6)


def test_device_names_keep_whole_devices(tmp_path):
    listing = tmp_path / "listing.txt"
    listing.write_text("frequency onoise_spectrum onoise_n.xring.xn1 onoise_n.xring.xn1_flicker "
                       "onoise_n.xring.xn1_idid onoise_n.xring.xp1 onoise_n.xring.xp1_flicker inoise_spectrum\n1 2\n")
    assert noise_decks.device_names(listing) == ["onoise_n.xring.xn1", "onoise_n.xring.xp1"]
    listing.write_text("frequency onoise_spectrum inoise_spectrum\n1 2\n")
    with pytest.raises(JitterError):
        noise_decks.device_names(listing)
    with pytest.raises(JitterError):
        noise_decks.device_names(tmp_path / "missing.txt")


def test_pump_current_noise_refers_to_reference_timing():
    gain, noise_timing = 15e-6, 1e-15
    current = np.array([(noise_timing * gain * REFERENCE) ** 2])
    assert phase_noise.pump_timing(current, gain, REFERENCE)[0] == pytest.approx(noise_timing ** 2)


def test_resistor_noise_at_vctrl_at_low_offsets():
    r1, c0, c2 = 20e3, 39.6e-12, 1e-12
    value = phase_noise.resistor_at_vctrl(np.array([1.0]), r1, c0, c2, 27)[0]
    expected = 4 * phase_noise.BOLTZMANN * 300.15 * r1 * (c0 / (c0 + c2)) ** 2
    assert value == pytest.approx(expected, rel=1e-6)


def test_sampled_edges_hold_their_variance_up_to_half_the_reference():
    offsets = np.geomspace(1.0, REFERENCE / 2, 500)
    spectrum = phase_noise.sampled_edges(offsets, 1e-12, REFERENCE)
    assert phase_noise.rms_jitter(offsets, spectrum) == pytest.approx(1e-12, rel=1e-6)
    with pytest.raises(JitterError):
        phase_noise.sampled_edges(np.array([30e6]), 1e-12, REFERENCE)


def test_edge_rms_of_a_flat_spectrum():
    grid = np.geomspace(1e4, 1e9, 300)
    assert phase_noise.edge_rms(grid, np.full_like(grid, 1e-17), 1e10) == pytest.approx(
        math.sqrt(1e-17 * (1e9 - 1e4)) / 1e10, rel=1e-4)


def test_loop_shaping_passes_reference_noise_and_suppresses_the_ring_in_band():
    offsets = np.array([1e4, 1e8])
    timing = np.ones(2)

    def gain(frequency):
        return (1e6 / np.asarray(frequency)) ** 2

    reference = phase_noise.shaped(offsets, timing, gain, "reference")
    ring = phase_noise.shaped(offsets, timing, gain, "ring")
    assert reference[0] == pytest.approx(1, rel=1e-3) and reference[1] < 1e-7
    assert ring[0] < 1e-7 and ring[1] == pytest.approx(1, rel=1e-3)
    with pytest.raises(JitterError):
        phase_noise.shaped(offsets, timing, gain, "divider")


def test_worst_is_picked_in_both_orders():
    assert phase_noise.worst({8: 5.0, 10: 3.0, 12: 4.0}) == 8
    assert phase_noise.worst({8: 3.0, 10: 4.0, 12: 5.0}) == 12
    with pytest.raises(JitterError):
        phase_noise.worst({})
    with pytest.raises(JitterError):
        phase_noise.worst({8: float("nan"), 10: 1.0})


def test_dither_of_a_sawtooth_on_c2_alone():
    charge, c2, kvco = 2e-15, 1e-12, 360e6
    period = 1 / REFERENCE
    # a huge R1 leaves C2 alone, charged by a short pulse and drained by the bleed
    peak, rms = phase_noise.dither(charge / period, 1e-3, 0.0, 1e15, 1.0, c2, kvco, CARRIER, REFERENCE)
    expected = kvco * (charge / c2) * period / (8 * CARRIER)
    assert peak == pytest.approx(expected, rel=0.02)
    double, _ = phase_noise.dither(2 * charge / period, 1e-3, 0.0, 1e15, 1.0, c2, kvco, CARRIER, REFERENCE)
    assert double == pytest.approx(2 * peak, rel=1e-3)
    assert 0 < rms < peak


def test_phase_noise_table_round_trip_and_garbled(tmp_path):
    offsets = phase_noise.offsets(20)
    shaped = {name: np.full(20, 1e-30) for name in jitter_budget.SOURCES}
    shaped["total"] = np.full(20, 5e-30)
    path = tmp_path / "phase_noise_n12.txt"
    jitter_budget.write_table(path, offsets, shaped, CARRIER)
    carrier, columns = jitter_budget.read_table(path)
    assert carrier == CARRIER
    assert np.allclose(columns["total"], phase_noise.phase_noise_dbc(shaped["total"], CARRIER))
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[2], "garbled")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(JitterError):
        jitter_budget.read_table(path)


def test_kick_deck_injects_the_charge_into_ph0():
    top = "cph0 ph0 vss 4f\ncph1 ph1 vss 4f\ncph2 ph2 vss 4f\ncph3 ph3 vss 4f\ncph4 ph4 vss 4f\n" \
          "ctune tune vss 10f\ncvbn vbn vss 10f\ncvbp vbp vss 10f\ncclkdiv clkdiv vss 5f\ncdiv2 div2 vss 5f\n" \
          "cref ref vss 20f\n"
    schedule = noise_decks.KickSchedule(1 / CARRIER, count=20)
    deck = noise_decks.kick_deck([], top, 3, 0.58, schedule)
    line = next(line for line in deck.splitlines() if line.startswith("ikick"))
    assert line.split()[1:3] == ["0", "ph0"]
    words = line[line.index("(") + 1:line.rindex(")")].split()
    times, currents = np.array(words[0::2], float), np.array(words[1::2], float)
    pulses = np.trapezoid(currents, times) if hasattr(np, "trapezoid") else np.trapz(currents, times)
    assert pulses == pytest.approx(noise_decks.START_CHARGE + 20 * noise_decks.KICK_CHARGE, rel=1e-3)


def test_missing_noise_tables_fail(tmp_path):
    with pytest.raises(WaveformError):
        noise_decks.ring_spectra(tmp_path, ["onoise_n.xring.xn1"])
    with pytest.raises(WaveformError):
        noise_decks.Sources(tmp_path / "sources.txt", [3, 4])


def test_dither_takes_the_static_currents_size_of_either_sign():
    charge, c2, kvco = 2e-15, 1e-12, 360e6
    period = 1 / REFERENCE
    drawn = phase_noise.dither(charge / period, 1e-3, 0.0, 1e15, 1.0, c2, kvco, CARRIER, REFERENCE)
    charged = phase_noise.dither(-charge / period, 1e-3, 0.0, 1e15, 1.0, c2, kvco, CARRIER, REFERENCE)
    assert charged == pytest.approx(drawn, rel=1e-9)
    silent = phase_noise.dither(0.0, 1e-3, 0.0, 1e15, 1.0, c2, kvco, CARRIER, REFERENCE)
    assert silent == pytest.approx((0, 0), abs=1e-18)
    with pytest.raises(JitterError):
        phase_noise.dither(float("nan"), 1e-3, 0.0, 1e15, 1.0, c2, kvco, CARRIER, REFERENCE)


def test_the_pump_duty_follows_the_static_current_to_either_side():
    values = model_parameters.typical()
    phases, charges = model_parameters.detector_table(values)
    for code in range(8):
        for k in range(model_parameters.STATIC_POINTS):
            values[f"static_vctrl_on_a_{code}_{k}"] = -charges[21] * REFERENCE
            values[f"static_zero_on_a_{code}_{k}"] = 0.0
    width = phases[21] + values["up_clear_s"] - values["up_set_s"]
    assert jitter_budget.pump_duty(values, 3, 0.6, REFERENCE) == pytest.approx(width * REFERENCE, rel=1e-6)
    # a static current into the filter is returned by DN pulses, on the other side of zero
    for code in range(8):
        for k in range(model_parameters.STATIC_POINTS):
            values[f"static_vctrl_on_a_{code}_{k}"] = -charges[3] * REFERENCE
    width = -phases[3] + values["dn_clear_s"] - values["dn_set_s"]
    assert jitter_budget.pump_duty(values, 3, 0.6, REFERENCE) == pytest.approx(width * REFERENCE, rel=1e-6)
