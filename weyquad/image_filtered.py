import pathlib
import sys

from . import curves, sweeps

IMAGE_ROWS = ("filtered_image_rejection", "filtered_image_rejection_samples")
REFERENCE_ROW = "image_rejection"
FIGURES = ("gain_db", "if_gain_db", "if_irr_db", "irr_db")


# RESULTS
def sample_of(where):
    words = where.split()
    return int(words[words.index("sample") + 1]) if "sample" in words else None


def image_results(values, out, corner):
    """[(sample or None, {figure: value})] of one corner's filtered runs, the nominal run first.

    Image rejection comes from values.csv and the other figures from each run's post.log,
    because signoff sim prints a range over the samples, not each one.
    """
    places = {}
    for value in values:
        if value.row not in IMAGE_ROWS or value.where.split()[0] != corner:
            continue
        held = places.setdefault(value.where, value.value)
        if held != value.value:
            raise sweeps.SweepError(f"image rejection at {value.where} is {held:g} in one row and {value.value:g} in another")
    results = []
    for where, irr in places.items():
        try:
            figures = curves.logged_figures(curves.run_folder(out, "filtered", where) / "post.log", FIGURES)
        except curves.CurveError as error:
            raise sweeps.SweepError(str(error)) from None
        if abs(figures["irr_db"] - irr) > 1e-4 * max(1.0, abs(irr)):
            raise sweeps.SweepError(f"filtered at {where}: post.log holds irr_db {figures['irr_db']:g}, values.csv {irr:g}")
        results.append((sample_of(where), figures))
    return sorted(results, key=lambda result: -1 if result[0] is None else result[0])


def worst(results):
    """The result with the lowest image rejection."""
    if not results:
        raise sweeps.SweepError("no image rejection to take the worst of")
    return min(results, key=lambda result: result[1]["irr_db"])


# NOTE
def opening(args, codes, reference):
    return ("The channel filter passes +2 MHz of I + jQ and takes the band at -2 MHz off it, so the receiver's "
            "image rejection at the CH outputs is that of the mixers and the filter together. The image's main part "
            "lands at the negative IF, where the filter rejects it, and the mixers' I/Q error leaves a mirror at the "
            "positive IF, which the filter passes.\n\n"
            f"``make image-filtered`` runs the whole receiver (``sweeps/filtered.sp``) with the wanted channel at "
            f"{float(args.frf) / 1e9:g} GHz, a wanted tone at +2 MHz IF and an image tone at -2.5 MHz IF "
            "(RF at 2 LO - 2.5 MHz), each -50 dBm available, in series behind one 50 ohm source. "
            "It records the CH and IF outputs for 2 us after 1.25 us of settling, which holds whole periods of both "
            f"IFs, at {sweeps.listing(args.corners)}, and on {args.samples} mismatch samples at {args.sample_corner} "
            f"(``--seed {args.seed}``). Every corner runs at its own temperature and supply.\n\n"
            "The figure is the wanted tone's power at +2 MHz over the image tone's power at the CH outputs, both its "
            "parts at -2.5 MHz and +2.5 MHz, each per unit of its own source EMF. Both tones are fitted together "
            "with offset and drift over the 2 us record (``weyquad/filtered.py``). The mixers' own image rejection "
            "is read at the IF pins from the same record, as the image tone at -2.5 MHz over its mirror at +2.5 MHz. "
            "Gain is the lower of CH I and CH Q against the available RF voltage.\n\n"
            "CHF_TUNE holds each corner's code by the factory rule, taken from the model: the model's filter "
            "with R and C simulated at 27 C and 1.8 V with the corner's process, and the code whose responses at "
            f"1.0 and 3.0 MHz are closest to equal ({', '.join(f'{corner} {code}' for corner, code in codes.items())}). "
            "The mismatch samples hold their corner's code, found without mismatch.\n\n"
            f"No row judges this figure. For comparison, the specification's image rejection at the IF pins is "
            f"{reference.limit}.\n\n")


def image_filtered(args):
    config = sweeps.load_config(args.config)
    for name in (sweeps.CODE_ROW, *IMAGE_ROWS, REFERENCE_ROW):
        if name not in config.rows:
            raise sweeps.SweepError(f"{args.config} has no row {name}")
    corners = list(dict.fromkeys([*args.corners, args.sample_corner]))
    code_run, codes = sweeps.model_codes(args, corners)

    runs, lines, summary, faults = [code_run], [], [], []
    for corner in corners:
        samples = args.samples if corner == args.sample_corner else 0
        command = [args.signoff, "sim", args.config, "filtered", "--corner", corner, "--at", f"chf_code={codes[corner]}",
                   "--at", f"frf={args.frf}", "--samples", samples, "--seed", args.seed, "-j", args.jobs]
        runs.append(sweeps.simulate(command, pathlib.Path(args.out) / corner))
        results = image_results(runs[-1].values(), runs[-1].out, corner)

        nominal = [figures for sample, figures in results if sample is None]
        drawn = [(sample, figures) for sample, figures in results if sample is not None]
        if len(nominal) != 1 or len(drawn) != samples:
            faults.append(f"{corner}: {len(nominal)} nominal runs and {len(drawn)} of {samples} samples gave figures")
        for sample, figures in results:
            lines.append([corner, "nominal" if sample is None else f"sample {sample}", str(codes[corner]),
                          sweeps.number(figures["gain_db"]), sweeps.number(figures["if_gain_db"]),
                          sweeps.number(figures["if_irr_db"]), sweeps.number(figures["irr_db"])])
        if nominal:
            summary.append([corner, "nominal", "", sweeps.number(nominal[0]["irr_db"])])
        if drawn:
            sample, figures = worst(drawn)
            summary.append([corner, f"{len(drawn)} samples", f"sample {sample}", sweeps.number(figures["irr_db"])])
        for sample, figures in results:
            print(f"{corner} {'nominal' if sample is None else f'sample {sample}'}: code {codes[corner]}, "
                  f"irr_db {figures['irr_db']:.4g}, gain_db {figures['gain_db']:.4g}, if_irr_db {figures['if_irr_db']:.4g}")

    text = (sweeps.title("Image rejection at the CH outputs") + "\n"
            + ".. Generated by python3 -m weyquad.image_filtered (make image-filtered). A new run overwrites this file.\n\n"
            + opening(args, codes, config.rows[REFERENCE_ROW])
            + sweeps.title("Summary", "-") + "\n"
            + sweeps.table(["Corner", "Runs", "Worst at", "Image rejection at the CH outputs (dB)"], summary) + "\n"
            + sweeps.title("Every run", "-") + "\n"
            + sweeps.table(["Corner", "Run", "CHF_TUNE", "CH gain (dB)", "IF gain at 2 MHz (dB)",
                            "Mixers' image rejection, IF pins (dB)", "Image rejection, CH outputs (dB)"], lines) + "\n")
    for fault in faults:
        text += f"Not measured: {fault}.\n\n"
    text += sweeps.runs_section(runs, "image-filtered", "weyquad.image_filtered")
    pathlib.Path(args.doc).write_text(text)
    print(f"{args.doc}: written")
    for fault in faults:
        print(f"  {fault}", file=sys.stderr)
    return 1 if faults else 0


def main(argv=None):
    parser = sweeps.sweep_parser("weyquad.image_filtered")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--samples", type=int, default=8)
    parser.add_argument("--sample-corner", default="slow_hot")
    parser.add_argument("--seed", type=int, default=0)
    parser.add_argument("--frf", default="2.44e9")
    args = parser.parse_args(argv)
    args.corners = list(dict.fromkeys(args.corners))
    try:
        return image_filtered(args)
    except sweeps.SweepError as error:
        print(f"image_filtered: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
