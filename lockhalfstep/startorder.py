"""The ring's frequency in windows after its en, for the start-order study."""

import numpy as np

from lockhalfstep import measure
from lockhalfstep.measure import MeasurementError

# windows after en, as in the model bench's drift deck (whose en is at 2 ns)
WINDOWS_S = ((12e-9, 28e-9), (28e-9, 58e-9), (198e-9, 228e-9), (468e-9, 498e-9), (768e-9, 798e-9))


def window_frequencies(edges, en_s, windows=WINDOWS_S):
    """Mean frequency of the rising edges in each window after en_s."""
    edges = np.asarray(edges, float)
    frequencies = []
    for start, stop in windows:
        inside = edges[(edges >= en_s + start) & (edges <= en_s + stop)]
        if inside.size < 4:
            raise MeasurementError(f"only {inside.size} edges from {start * 1e9:.0f} to "
                                   f"{stop * 1e9:.0f} ns after en")
        frequencies.append(measure.frequency(inside))
    return np.array(frequencies)


def shares_pct(frequencies, reference_hz):
    """Each frequency's distance from the reference, in per cent."""
    if not reference_hz > 0:
        raise MeasurementError("the reference frequency must be positive")
    return 100 * (np.asarray(frequencies, float) / reference_hz - 1)
