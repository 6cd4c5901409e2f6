# ------------------------------------------------------------------------
# loopgain.py  loop gain, phase margin and DC gain
# ------------------------------------------------------------------------
import math
from typing import NamedTuple

import numpy as np

from kurvane.measure import MeasureError


class Margin(NamedTuple):
    phase_margin_deg: float
    crossover_hz: float


# ---- return ratio --------------------------------------------------------

def tian_loop_gain(v_forward, v_return, i_source, injected=1.0):
    """Return ratio T(f) from the two AC runs of Tian's method.

    The loop is broken at one wire by a series voltage source Vx and a shunt
    current source Ix, placed as below. The return side is the node driven by
    the stage before the break (an OTA output pin, say) and the forward side
    is the node that carries the signal on around the loop (the wire to the
    feedback capacitor and load).

        Vx  forward  return  dc 0  ac <1 in run V, 0 in run I>
        Ix  0        return  dc 0  ac <0 in run V, 1 in run I>

    Run V supplies v_forward = v(forward) and v_return = v(return). Run I
    supplies i_source = i(Vx), which ngspice counts from the + terminal
    (forward) through the source to the return side. injected is the AC
    value of Ix in run I.

    The two runs follow Tian, Visvanathan, Hantgan and Kundert ("Striving
    for small-signal stability", IEEE Circuits and Devices Magazine, 2001).
    They are combined through the voltage-injection ratio
    Tv = -v(return)/v(forward) and the current-injection ratio
    Ti = i(into return side)/i(into forward side), as
    1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti). Where every feedback path passes the
    break this is the return ratio of the loop, and it is positive real at
    low frequency for negative feedback.

    For a fully differential loop, break both halves, drive Vx and Ix with
    +1 on the p half and -1 on the n half, and pass the differences
    v(forwardp) - v(forwardn), v(returnp) - v(returnn), i(vxp) - i(vxn) and
    injected = 2. For the common-mode loop drive both halves with +1 and pass
    the sums with injected = 2.
    """
    v_forward = np.asarray(v_forward, dtype=complex)
    v_return = np.asarray(v_return, dtype=complex)
    i_forward = -np.asarray(i_source, dtype=complex)
    applied = v_forward - v_return
    if np.any(applied == 0) or injected == 0:
        raise MeasureError("no injection across the break (run V or run I is empty)")
    inverse = v_forward / applied + i_forward / injected
    if np.any(inverse == 0):
        raise MeasureError("loop gain is unbounded at some frequency")
    return 1 / inverse - 1


def blackman_loop_gain(z_open, z_closed):
    """Return ratio from driving-point impedances at one node (Blackman).

    z_open is the impedance with the loop disabled, z_closed with it
    working, so T = z_open / z_closed - 1. Both may be node voltages for
    one AC test current of the same size, since only their ratio counts.
    """
    z_open = np.asarray(z_open, dtype=complex)
    z_closed = np.asarray(z_closed, dtype=complex)
    if np.any(z_closed == 0):
        raise MeasureError("closed-loop impedance is zero at some frequency")
    return z_open / z_closed - 1


# ---- margins -------------------------------------------------------------

def phase_margin(frequency, loop_gain):
    """Phase margin at the first frequency where |T| falls through 1.

    The phase is unwrapped from the lowest frequency, where T must be above
    unity and have a positive real part. The crossover is interpolated
    linearly in log |T| against log f, and the phase likewise.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop_gain.shape or frequency.size < 2:
        raise MeasureError("frequency and loop gain must be 1-D arrays of one length")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be positive and increasing")
    if not np.all(np.isfinite(loop_gain)):
        raise MeasureError("loop gain is not finite")

    magnitude = np.abs(loop_gain)
    if magnitude[0] < 1:
        raise MeasureError(f"|T| = {magnitude[0]:.3g} at the lowest frequency, below unity")
    if loop_gain[0].real <= 0:
        raise MeasureError("T is not positive at the lowest frequency "
                           "(positive feedback, or the break is reversed)")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError(f"|T| never falls below unity up to {frequency[-1]:.3g} Hz")

    k = int(below[0])
    phase = np.unwrap(np.angle(loop_gain))
    log_above, log_below = math.log(magnitude[k - 1]), math.log(magnitude[k])
    fraction = log_above / (log_above - log_below)
    log_f = math.log(frequency[k - 1]) + fraction * math.log(frequency[k] / frequency[k - 1])
    crossover_phase = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return Margin(phase_margin_deg=180 + math.degrees(crossover_phase),
                  crossover_hz=math.exp(log_f))


def dc_gain_db(transfer):
    """Gain in dB of a transfer function at its lowest frequency point."""
    transfer = np.asarray(transfer, dtype=complex)
    if transfer.size == 0:
        raise MeasureError("empty transfer function")
    magnitude = abs(transfer[0])
    if not math.isfinite(magnitude) or magnitude == 0:
        raise MeasureError("transfer is zero or not finite at the lowest frequency")
    return 20 * math.log10(magnitude)
