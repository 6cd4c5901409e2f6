# ------------------------------------------------------------------------
# model.py  behavioural model of the Kurvane modulator
# ------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

FULL_SCALE = 0.9        # V differential, vrefp - vrefn
FCLK       = 1.024e6    # Hz
OSR        = 128


@dataclass(frozen=True)
class Loop:
    """Capacitor ratios of the drawn loop (Boser-Wooley, two delaying integrators)."""
    a1: float = 0.2     # Cs1 / Cint1, DAC into int1
    b1: float = 0.2     # Cs1 / Cint1, input into int1
    c1: float = 0.5     # Cs2 / Cint2
    a2: float = 0.2     # Cr2 / Cint2


IDEAL = Loop()


def modulate(u, loop=IDEAL, y1=0.0, y2=0.0):
    """Ideal loop: bits v[n] (+1 or -1) for inputs u[n] in volts differential.

    Cycle 0 is the first p1 after reset, from the given integrator states
    (volts differential). y2 = 0 exactly decides +1.
    """
    u = np.asarray(u, dtype=float)
    bits = np.empty(u.size, dtype=np.int8)
    for n, un in enumerate(u):
        v = 1 if y2 >= 0 else -1
        bits[n] = v

        # both integrators update at the end of p2 from the states of p1
        y1, y2 = (y1 + loop.b1 * un - loop.a1 * v * FULL_SCALE,
                  y2 + loop.c1 * y1 - loop.a2 * v * FULL_SCALE)
    return bits
