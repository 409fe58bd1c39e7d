"""Gain and image rejection at the CH outputs, from the record of the filtered receiver deck.

The deck writes ch.txt (wrdata of the differential CH I, CH Q, IF I and IF Q outputs, so
eight columns) and ch.meta (fch, fimage, emf, image_emf, start, stop). Both tones are fitted
together, with offset and drift, over a window of whole periods of each. For a real pair of
phasors A_I and A_Q at frequency f, the complex signal I + jQ holds (A_I + j A_Q)/2 at +f and
(A_I - j A_Q)*/2 at -f. With IFI leading IFQ, the wanted tone sits at +fch and the image at
-fimage, and its mirror from I/Q error at +fimage.

Image rejection at the CH outputs is the wanted power at +fch over the image's power at both
-fimage and +fimage, each taken per unit of its own source EMF:

    IRR = 10 log10( |A_I + j A_Q|^2 / 4 / (emf/2)^2  /  (|B_I|^2 + |B_Q|^2) / 2 / (image_emf/2)^2 )

where A are the wanted tone's CH phasors and B the image tone's, since the two components of
the image together hold (|B_I|^2 + |B_Q|^2)/2.
"""

import math
import sys

import numpy as np

from . import iq, post

META_KEYS = ("fch", "fimage", "emf", "image_emf", "start", "stop")
COLUMNS = 8


def fit_tones(time, value, frequencies, start, stop):
    """Phasors of the tones at frequencies, fitted together with offset and drift over start to stop."""
    for frequency in frequencies:
        periods = (stop - start) * frequency
        if periods < 1 - iq.WHOLE_PERIODS or abs(periods - round(periods)) > iq.WHOLE_PERIODS:
            raise iq.RecordError(f"the window holds {periods:.3f} periods of {frequency:g} Hz, not a whole number")
    grid, samples = iq.window(time, value, start, stop)
    columns = [np.ones_like(grid), grid - 0.5 * (start + stop)]
    for frequency in frequencies:
        omega = 2 * math.pi * frequency
        columns += [np.cos(omega * grid), np.sin(omega * grid)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    return [complex(solution[2 + 2 * n], -solution[3 + 2 * n]) for n in range(len(frequencies))]


def upper(phasor_i, phasor_q):
    """Amplitude of the +f part of I + jQ."""
    return abs(phasor_i + 1j * phasor_q) / 2


def lower(phasor_i, phasor_q):
    """Amplitude of the -f part of I + jQ."""
    return abs(phasor_i - 1j * phasor_q) / 2


def image_rejection_db(wanted, image, emf, image_emf):
    """Wanted power at +f over the image's power at both signs, each per unit of its source EMF.

    wanted and image are (I phasor, Q phasor) pairs at the CH outputs.
    """
    if emf <= 0 or image_emf <= 0:
        raise iq.RecordError("the wanted and image tones both need a source EMF")
    signal = (upper(*wanted) / (emf / 2)) ** 2
    leak = (upper(*image) ** 2 + lower(*image) ** 2) / (image_emf / 2) ** 2
    if signal == 0:
        raise iq.RecordError("the CH outputs hold no wanted tone")
    if leak == 0:
        return math.inf
    return 10 * math.log10(signal / leak)


def figures(record, meta):
    """{name: value} of one run: gain at the CH and IF outputs and, with an image tone, its rejection."""
    data = iq.read_record(record, COLUMNS)
    if not all((abs(data[:, 0] - data[:, column]) <= 1e-15).all() for column in (2, 4, 6)):
        raise iq.RecordError(f"{record}: the four outputs are not on one time axis")
    time = data[:, 0]
    with_image = meta["image_emf"] > 0
    tones = [meta["fch"], meta["fimage"]] if with_image else [meta["fch"]]
    phasors = {name: fit_tones(time, data[:, column], tones, meta["start"], meta["stop"])
               for name, column in (("ch_i", 1), ("ch_q", 3), ("if_i", 5), ("if_q", 7))}

    found = {}
    for stage in ("ch", "if"):
        wanted_i, wanted_q = phasors[f"{stage}_i"][0], phasors[f"{stage}_q"][0]
        found[f"{stage}_gain_i_db"] = iq.gain_db(wanted_i, meta["emf"] / 2)
        found[f"{stage}_gain_q_db"] = iq.gain_db(wanted_q, meta["emf"] / 2)
    found["gain_db"] = min(found["ch_gain_i_db"], found["ch_gain_q_db"])
    found["if_gain_db"] = min(found["if_gain_i_db"], found["if_gain_q_db"])
    if with_image:
        found["irr_db"] = image_rejection_db((phasors["ch_i"][0], phasors["ch_q"][0]),
                                             (phasors["ch_i"][1], phasors["ch_q"][1]), meta["emf"], meta["image_emf"])
        # The mixers' own: the image tone at -fimage over its mirror at +fimage, at the IF pins.
        found["if_irr_db"] = -iq.image_rejection_db(phasors["if_i"][1], phasors["if_q"][1])
    return found


def main(argv=None):
    return post.report(argv, "filtered", "ch", META_KEYS, figures)


if __name__ == "__main__":
    sys.exit(main())
