# Data-weighted averaging over the DAC units

import numpy as np


class DataWeightedAveraging:
    """Selects count units from a rotating pointer, wrapping at the last unit."""

    def __init__(self, units=8):
        self.units = units
        self.pointer = 0

    def select(self, count):
        """The units that carry this cycle's code, then advance the pointer past them."""
        if not 0 <= count <= self.units:
            raise ValueError(f"a count of {count} does not fit {self.units} units")
        selected = np.zeros(self.units, dtype=bool)
        selected[(self.pointer + np.arange(count)) % self.units] = True
        self.pointer = (self.pointer + count) % self.units
        return selected


def sequence(counts, units=8):
    """SEL rows and the pointer that each row started from, for a list of counts."""
    dwa = DataWeightedAveraging(units)
    rows, pointers = [], []
    for count in counts:
        pointers.append(dwa.pointer)
        rows.append(dwa.select(count))
    return np.array(rows), np.array(pointers)
