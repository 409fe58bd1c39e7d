"""Low-gain figures of the receiver from its two IF records, weak tone first.

The deck writes weak.txt and weak.meta for the -50 dBm run and strong.txt and
strong.meta for the -20 dBm run, each in the form that post.figures reads.
Compression is the weak gain less the strong gain, so it is positive when the
receiver compresses.
"""

import argparse
import pathlib
import sys

from . import iq, post


def figures(folder):
    """{name: value} from the two records in a run folder."""
    folder = pathlib.Path(folder)
    runs = {}
    for stem in ("weak", "strong"):
        meta = post.read_meta(folder / f"{stem}.meta")
        runs[stem] = post.figures(folder / f"{stem}.txt", meta)
        runs[stem]["emf"] = meta["emf"]
    if runs["strong"]["emf"] <= runs["weak"]["emf"]:
        raise iq.RecordError(
            f"{folder}: the strong record's EMF ({runs['strong']['emf']:g} V) is not above the weak one's ({runs['weak']['emf']:g} V)"
        )
    weak, strong = runs["weak"], runs["strong"]
    return {
        "gain_db": weak["gain_db"],
        "gain_strong_db": strong["gain_db"],
        "compression_db": weak["gain_db"] - strong["gain_db"],
        "irr_db": strong["irr_db"],
        "irr_weak_db": weak["irr_db"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rxlg")
    parser.add_argument("folder", help="the run folder holding weak.txt, weak.meta, strong.txt and strong.meta")
    args = parser.parse_args(argv)
    try:
        found = figures(args.folder)
    except iq.RecordError as error:
        print(f"rxlg: {error}", file=sys.stderr)
        return 1
    return post.print_figures("rxlg", found)


if __name__ == "__main__":
    sys.exit(main())
