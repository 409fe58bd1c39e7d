"""Tone fit and I/Q figures of the receiver's IF records.

The fit is the three-parameter sine fit of IEEE Std 1057 at a known frequency, with
a linear drift term added:

    y(t) = c + d (t - t_mid) + a cos(w t) + b sin(w t)

and the tone's phasor is A = a - j b, so that y = Re(A exp(j w t)) plus offset and
drift. For RF above twice the LO, IFI leads IFQ by 90 degrees, so the wanted
sideband gives A_Q = -j A_I and the image A_Q = +j A_I. Image rejection is then

    IRR = 10 log10(|A_I + j A_Q|^2 / |A_I - j A_Q|^2)

with that sign fixed: a receiver whose I and Q are swapped reads negative.
"""

import math

import numpy as np

SAMPLES = 8192          # uniform grid for the fit
WHOLE_PERIODS = 0.01    # tolerance on the record length, in IF periods
MIN_POINTS = 64


class RecordError(ValueError):
    """A record that can't give a figure: missing, short, garbled or cut."""


def read_record(path, columns, least=MIN_POINTS):
    """Rows of numbers from an ngspice wrdata file, checked for shape and a rising first column."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"{path}: can't read the record ({error.strerror})") from None
    if len(lines) < least:
        raise RecordError(f"{path}: {len(lines)} rows, fewer than {least}")
    for number, words in enumerate(lines, 1):
        if len(words) != columns:
            raise RecordError(f"{path}: line {number} has {len(words)} columns, not {columns}")
    try:
        data = np.array(lines, dtype=float)
    except ValueError:
        bad = next(n for n, words in enumerate(lines, 1) if not all(_is_number(word) for word in words))
        raise RecordError(f"{path}: line {bad} holds something that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: the record holds nan or inf")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise RecordError(f"{path}: the first column does not rise monotonically")
    return data


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def window(time, value, start, stop):
    """The samples from start to stop, which must lie inside the record."""
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise RecordError(f"the window {start:g} to {stop:g} s is not inside the record ({time[0]:g} to {time[-1]:g} s)")
    grid = np.linspace(start, stop, SAMPLES, endpoint=False)
    return grid, np.interp(grid, time, value)


def fit_tone(time, value, frequency, start, stop):
    """(phasor, offset, drift per second) of the tone at frequency over start to stop.

    The window must hold a whole number of periods, so that offset and drift do not
    leak into the tone.
    """
    periods = (stop - start) * frequency
    if periods < 1 - WHOLE_PERIODS or abs(periods - round(periods)) > WHOLE_PERIODS:
        raise RecordError(f"the window holds {periods:.3f} periods of {frequency:g} Hz, not a whole number")
    grid, samples = window(time, value, start, stop)
    middle = 0.5 * (start + stop)
    omega = 2 * math.pi * frequency
    basis = np.column_stack([np.ones_like(grid), grid - middle, np.cos(omega * grid), np.sin(omega * grid)])
    (offset, drift, cosine, sine), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return complex(cosine, -sine), offset, drift


def gain_db(phasor, reference):
    """Amplitude gain of a phasor over a reference amplitude, in dB."""
    if reference <= 0 or abs(phasor) == 0:
        raise RecordError("a gain needs a positive reference and a tone")
    return 20 * math.log10(abs(phasor) / reference)


def image_rejection_db(phasor_i, phasor_q):
    """IRR with IFI leading IFQ for the wanted sideband; negative if the order is reversed."""
    wanted, image = abs(phasor_i + 1j * phasor_q), abs(phasor_i - 1j * phasor_q)
    if wanted == 0 and image == 0:
        raise RecordError("neither I nor Q holds the tone")
    if image == 0:
        return math.inf
    if wanted == 0:
        return -math.inf
    return 20 * math.log10(wanted / image)


def quadrature_errors(phasor_i, phasor_q):
    """(phase error in degrees, Q over I gain in dB); the phase error is 0 when Q lags I by exactly 90 degrees."""
    ratio = phasor_q / phasor_i * 1j
    return math.degrees(math.atan2(ratio.imag, ratio.real)), 20 * math.log10(abs(ratio))
