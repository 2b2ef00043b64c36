import numpy as np


def two_crossings(frequencies, order):
    """A loop gain that falls through 0 dB at 100 kHz, rises back at 1 MHz and falls again at 10 MHz, with
    the margins of the two regions in the given order."""
    magnitude_db = np.select([frequencies < 1e5, frequencies < 1e6, frequencies < 1e7], [20.0, -5.0, 5.0], -20.0)
    phase = np.where(frequencies < 5e5, order[0] - 180.0, order[1] - 180.0)
    phase[frequencies < 1e3] = 0.0
    return 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))
