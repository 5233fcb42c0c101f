# Synthetic oscillator edges

import numpy as np


def rising_edges(t, frequency):
    """Times at which the phase of an oscillator of the sampled frequency crosses each whole cycle."""
    step = t[1] - t[0]
    phase = np.concatenate(([0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2) * step))
    whole = np.floor(phase)
    index = np.nonzero(np.diff(whole) > 0)[0]
    return t[index] + (whole[index + 1] - phase[index]) / (phase[index + 1] - phase[index]) * step
