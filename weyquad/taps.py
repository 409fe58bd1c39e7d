import sys

from . import iq, model
from .post import report

META_TOLERANCE = 1e-5      # ngspice's echo gives six digits


def read_taps(record, flo):
    """The eight tap phasors PH0 to PH7 of one .ac point at the LO.

    The deck writes them with wrdata, so each tap takes three columns: frequency, real and imaginary.
    """
    data = iq.read_record(record, 3 * model.TAPS, least=1)
    if len(data) != 1:
        raise iq.RecordError(f"{record}: {len(data)} frequencies, not one")
    row = data[0]
    if any(abs(frequency / flo - 1) > META_TOLERANCE for frequency in row[0::3]):
        raise iq.RecordError(f"{record}: the taps were taken at {row[0]:g} Hz, not at the LO, {flo:g} Hz")
    return [complex(row[3 * k + 1], row[3 * k + 2]) for k in range(model.TAPS)]


def figures(record, meta):
    """The filter's I-to-Q error at 2LO, signed as the model and the receiver's measurement sign it."""
    try:
        errors = model.tap_errors(read_taps(record, meta["flo"]))
    except model.ModelError as error:
        raise iq.RecordError(f"{record}: {error}") from None
    return {"iq_error_deg": errors["phase_error_deg"]}


def main(argv=None):
    return report(argv, "taps", "taps", ("flo",), figures)


if __name__ == "__main__":
    sys.exit(main())
