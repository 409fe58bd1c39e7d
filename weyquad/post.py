"""Gain and image rejection of a receiver run, from the IF record its deck wrote.

The deck writes two files in its run folder: if.txt (wrdata of the differential I and
Q outputs, so four columns: time, I, time, Q) and if.meta (one line of name and value
pairs: fif, emf, start, stop). Gain is taken against the available RF voltage, half
the source EMF, and is the lower of I and Q.
"""

import argparse
import math
import pathlib
import sys

from . import iq

META_KEYS = ("fif", "emf", "start", "stop")


def read_meta(path, keys=META_KEYS):
    try:
        words = pathlib.Path(path).read_text().split()
    except OSError as error:
        raise iq.RecordError(f"{path}: can't read the run's parameters ({error.strerror})") from None
    if len(words) % 2:
        raise iq.RecordError(f"{path}: expected name and value pairs, got {' '.join(words)!r}")
    meta = {}
    for name, value in zip(words[::2], words[1::2]):
        try:
            meta[name.lower()] = float(value)
        except ValueError:
            raise iq.RecordError(f"{path}: {name} = {value!r} is not a number") from None
    if missing := [key for key in keys if key not in meta]:
        raise iq.RecordError(f"{path}: no {', '.join(missing)}")
    return meta


def figures(record, meta):
    """{name: value} of one run."""
    data = iq.read_record(record, 4)
    if not (abs(data[:, 0] - data[:, 2]) <= 1e-15).all():
        raise iq.RecordError(f"{record}: the I and Q columns are not on one time axis")
    time = data[:, 0]
    found = {}
    phasors = {}
    for name, column in (("i", 1), ("q", 3)):
        phasor, offset, drift = iq.fit_tone(time, data[:, column], meta["fif"], meta["start"], meta["stop"])
        phasors[name] = phasor
        found[f"gain_{name}_db"] = iq.gain_db(phasor, meta["emf"] / 2)
        found[f"if_offset_{name}_mv"] = offset * 1e3
    found["gain_db"] = min(found["gain_i_db"], found["gain_q_db"])
    found["irr_db"] = iq.image_rejection_db(phasors["i"], phasors["q"])
    found["iq_phase_deg"], found["iq_gain_db"] = iq.quadrature_errors(phasors["i"], phasors["q"])
    return found


def report(argv, name, stem, keys, compute):
    """Command line of a post script: compute figures from FOLDER/stem.txt and .meta, print them."""
    parser = argparse.ArgumentParser(prog=name)
    parser.add_argument("folder", help=f"the run folder holding {stem}.txt and {stem}.meta")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder)
    try:
        found = compute(folder / f"{stem}.txt", read_meta(folder / f"{stem}.meta", keys))
    except iq.RecordError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return print_figures(name, found)


def print_figures(name, found):
    """Print each figure as "name = value"; 1 and nothing more at the first that is not finite."""
    for figure, value in found.items():
        if not math.isfinite(value):
            print(f"{name}: {figure} is {value}, which no run of a real receiver gives", file=sys.stderr)
            return 1
        print(f"{figure} = {value:.6g}")
    return 0


def main(argv=None):
    return report(argv, "post", "if", META_KEYS, figures)


if __name__ == "__main__":
    sys.exit(main())
