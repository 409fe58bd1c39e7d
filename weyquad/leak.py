"""LO and 2LO power that the receiver sends back into the 50 ohm RF source.

The deck writes rfin.txt (wrdata of the RFIN voltage: time, volts) and rfin.meta
(flo, start, stop). With the source EMF at zero, the RFIN voltage stands across the
source resistance, so a tone of amplitude V delivers V^2 / (2 R) into it.
"""

import math
import sys

from . import iq
from .post import report

SOURCE_OHMS = 50.0


def dbm(amplitude, resistance=SOURCE_OHMS):
    """Power of a sine of peak amplitude (volts) across a resistance, in dBm."""
    if amplitude <= 0:
        raise iq.RecordError("the record holds no tone at that frequency")
    return 10 * math.log10(amplitude**2 / (2 * resistance) / 1e-3)


def figures(record, meta):
    data = iq.read_record(record, 2)
    found = {}
    for name, harmonic in (("lo_rf_dbm", 1), ("lo2_rf_dbm", 2)):
        phasor, _, _ = iq.fit_tone(data[:, 0], data[:, 1], harmonic * meta["flo"], meta["start"], meta["stop"])
        found[name] = dbm(abs(phasor))
    return found


def main(argv=None):
    return report(argv, "leak", "rfin", ("flo", "start", "stop"), figures)


if __name__ == "__main__":
    sys.exit(main())
