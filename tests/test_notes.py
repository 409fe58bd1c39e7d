import pathlib

import pytest

from weyquad import curves, sweeps

ROOT = pathlib.Path(__file__).parent.parent
DOC = ROOT / "doc"
LO_DBM = ["5", "6", "7", "8", "9", "10", "11"]


def sweeps_run(*argv):
    args = sweeps.parse(["--out", "build/sweeps/x", "--doc", "doc/x.rst", *argv])
    return args, sweeps.load_config(args.config, ROOT)


def curves_run(*argv):
    args = curves.parse(["--out", "build/sweeps/x", "--doc", "doc/x.rst", *argv])
    return args, sweeps.load_config(args.config, ROOT)


def openings():
    yield "crossings.rst", sweeps.crossings_opening()

    args, _ = sweeps_run("lo-sweep", "--corners", "tt", "slow_hot", "--dbm", *LO_DBM, "--frf", "2.44e9")
    nominal = sweeps.deck_parameter(ROOT / sweeps.RX_DECK, "lo_emf")
    yield "lo_sweep.rst", sweeps.lo_sweep_opening(nominal, args.dbm, args.frf, args.corners)

    args, config = sweeps_run("mismatch", "--corners", "tt", "slow_hot", "--samples", "50", "--seed", "0", "--frf", "2.44e9")
    yield "mismatch.rst", sweeps.mismatch_opening(args.frf, args.samples, args.seed, args.corners,
                                                  config.rows["image_rejection_mismatch"])

    args, config = curves_run("gain-irr")
    yield "gain_irr.rst", curves.gain_irr_opening(args.frf, args.corners, config.rows["conversion_gain"],
                                                  config.rows["image_rejection"])

    args, config = curves_run("lna-curves")
    yield "lna_curves.rst", curves.lna_curves_opening(args.corners, config.rows["s11"], config.rows["lna_noise_figure"])

    args, config = curves_run("pad-s11", "--cpad", "0")
    yield "pad_s11.rst", curves.pad_s11_opening(args.corners, config.rows["s11"])

    yield "wake_trace.rst", curves.wake_trace_opening()


@pytest.mark.parametrize("note, opening", list(openings()), ids=lambda value: value if value.endswith(".rst") else "")
def test_committed_note_opens_as_its_generator_writes(note, opening):
    assert opening.startswith("``make ") or "``make " in opening
    assert opening in (DOC / note).read_text()
