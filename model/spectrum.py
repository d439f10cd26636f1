# Spectrum of a code stream

import math

import numpy as np

from .modulator import BAND_HZ, UNITS

# Use a Hann window over 2^21 points, which leaves 8192 bins in the band. Five seeds of tests/cases/noisy.json
# at -3 dBFS and 1 kHz (about 88 dB) spread by 0.155 dB, against 0.255 dB at 2^20 and 0.92 dB at 2^16.
POINTS = 2 ** 21
FIRST_BIN = 2


def tone_bin(frequency, points, clock_hz):
    """The odd bin nearest the frequency, so that a coherent tone visits every phase."""
    exact = frequency * points / clock_hz
    candidate = 2 * math.floor(exact / 2) + 1
    best = min((candidate, candidate + 2), key=lambda value: abs(value - exact))
    return max(best, 3)


def sine(params, frequency, amplitude_dbfs, points=POINTS):
    """A coherent sine at the bin nearest the frequency, in volts, and its bin."""
    index = tone_bin(frequency, points, params.clock_hz)
    amplitude = params.reference_v * 10 ** (amplitude_dbfs / 20)
    return amplitude * np.sin(2 * np.pi * index * np.arange(points) / points), index


def volts(codes, reference_v):
    codes = np.asarray(codes)
    if codes.ndim != 1 or len(codes) < 2 * UNITS:
        raise ValueError(f"a spectrum needs a list of codes, not the shape {codes.shape}")
    if np.any((codes < 0) | (codes > UNITS)):
        raise ValueError(f"a code lies outside 0 to {UNITS}")
    return (codes - UNITS / 2) / (UNITS / 2) * reference_v


def power_spectrum(values):
    """One-sided power per bin in V^2 with a Hann window, so that a coherent tone's three bins sum to A^2/2."""
    window = np.hanning(len(values) + 1)[:-1]
    spectrum = np.abs(np.fft.rfft(values * window)) ** 2
    return 2 * spectrum / (len(values) * np.sum(window ** 2))


def band_edge(points, clock_hz):
    return int(math.floor(BAND_HZ * points / clock_hz))


def tone_power(spectrum, index):
    return float(np.sum(spectrum[index - 1:index + 2]))


def inband_error(spectrum, points, clock_hz, tones=()):
    """Power in the band, DC and the tones' bins left out."""
    mask = np.zeros(len(spectrum), dtype=bool)
    mask[FIRST_BIN:band_edge(points, clock_hz) + 1] = True
    for index in tones:
        mask[max(index - 1, 0):index + 2] = False
    return float(np.sum(spectrum[mask]))


def harmonics(spectrum, index, points, clock_hz, orders=range(2, 10)):
    """Power of each harmonic of the tone that falls in the band, by order."""
    edge = band_edge(points, clock_hz)
    return {order: tone_power(spectrum, order * index) for order in orders if order * index + 1 <= edge}


def sndr_db(codes, index, params):
    """SNDR in the 10 kHz band of a code stream that carries a coherent tone at the given bin."""
    spectrum = power_spectrum(volts(codes, params.reference_v))
    signal = tone_power(spectrum, index)
    error = inband_error(spectrum, len(codes), params.clock_hz, tones=(index,))
    return 10 * math.log10(signal / error)
