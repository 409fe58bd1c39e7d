"""Channel filter figures from .ac runs of the IF amplifiers and the filter, driven in quadrature.

With Q at -90 degrees (sign +1) I + jQ is a tone at positive frequency, and at +90 degrees
(sign -1) at negative frequency. Of the complex output B_I + j B_Q, the part at the drive's
own frequency and the part that I/Q mismatch mirrors to the other sign are

    through  = |B_I + sign j B_Q| / 2
    mirrored = |B_I - sign j B_Q| / 2

Every figure is taken against the through response at +2 MHz, and an interferer counts with
both of its parts:

    rejection = 20 log10(wanted / sqrt(through^2 + mirrored^2))
"""

import math
import os
import pathlib
import re
import resource
import sys

import numpy as np

from . import iq, model, model_bench, post

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "chf"

# TRIM
CODES = tuple(range(16))
NOMINAL_CODE = 6
TRIM_TEMP = 27
TRIM_VDD = 1.8
TRIM_POINTS = (1.0e6, 3.0e6)

# RESPONSE
CHANNEL_IF = model.CHANNEL_IF
PASSBAND = (1.0e6, 3.0e6)
ADJACENT = (7e6, -3e6)
ALTERNATE = (12e6, -8e6)
IMAGE = -2e6
GRID_TOLERANCE = 1.0    # Hz, a figure's frequency against the nearest point of the .ac grid

# FILTER SUPPLY
# EN rises after 0.1 us. The bias and every CMFB loop of the receiver settle within 1.5 us of
# EN (the wake rows), so the current is averaged from 2 to 3 us and its two halves must agree.
T_ENABLE = 0.1e-6
POWER_WINDOW = (2e-6, 3e-6)
POWER_AGREEMENT = 0.01

# FILTERED CHAIN
# The record is the one 2 MHz period that starts at T_START. After SETTLE opens at 0.15 us
# the tone's envelope still rings in the filter (slowest pole about 0.23 us). In a 3.3 us
# run at tt, every period starting from 0.70 to 2.8 us read within 0.08 dB of the settled
# gain at 2.402 and 2.480 GHz, and one starting at 0.65 us read 0.13 dB high.
T_START = 0.7e-6
T_STOP = T_START + 1 / CHANNEL_IF

HEADER_LINES = {"temp": re.compile(r"^\.temp\s+\S+[ \t]*$", re.IGNORECASE | re.MULTILINE),
                "vdd": re.compile(r"^\.param\s+vdd\s*=\s*\S+[ \t]*$", re.IGNORECASE | re.MULTILINE)}
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


class ChannelError(ValueError):
    """A record or a figure of the channel filter bench that can't be used."""


# HEADER AND DECKS
def trim_header(text, temp=TRIM_TEMP, vdd=TRIM_VDD):
    """The corner's header at the trim's temperature and supply, its models kept."""
    for name, line in (("temp", f".temp {temp}"), ("vdd", f".param vdd={vdd}")):
        text, count = HEADER_LINES[name].subn(line, text)
        if count != 1:
            raise ChannelError(f"header: {count} lines set {name}, not one")
    return text


def deck_text(text, decks, header, netlist, params):
    """A block deck behind the header, the cells and the bench's parameters, includes made absolute."""
    lines = text.splitlines()
    if not lines:
        raise ChannelError("the deck is empty")
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and not pathlib.Path(match.group(1)).is_absolute():
            line = f".include {(pathlib.Path(decks) / match.group(1)).resolve()}"
        body.append(line)
    values = [f".param {key} = {value!r}" if isinstance(value, float) else f".param {key} = {value}"
              for key, value in params]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + values + body) + "\n"


def write_deck(folder, name, header, params):
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    text = model.read_text(DECKS / f"{name}.sp", name)
    (run / "run.sp").write_text(deck_text(text, DECKS, header, os.environ["SIGNOFF_NETLIST"], params))
    return run


# RECORDS
def read_response(path, least=iq.MIN_POINTS):
    """(frequency, I phasor, Q phasor) from a wrdata record of the two complex CH outputs."""
    try:
        data = iq.read_record(path, 6, least)
    except iq.RecordError as error:
        raise ChannelError(str(error)) from None
    if not np.array_equal(data[:, 0], data[:, 3]):
        raise ChannelError(f"{path}: the I and Q columns are not on one frequency axis")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5]


def sidebands(phasor_i, phasor_q, sign):
    """(through, mirrored) magnitudes of the complex output for a drive at sign * f."""
    through = np.abs(phasor_i + sign * 1j * phasor_q) / 2
    mirrored = np.abs(phasor_i - sign * 1j * phasor_q) / 2
    return through, mirrored


def point(frequency, values, at):
    """values at the grid point at frequency `at`, which must lie on the grid."""
    index = int(np.argmin(np.abs(frequency - at)))
    if abs(frequency[index] - at) > GRID_TOLERANCE:
        raise ChannelError(f"the record has no point at {at / 1e6:g} MHz")
    return values[index]


# TRIM
def code_error_db(frequency, phasor_i, phasor_q):
    """|dB(1.0 MHz) - dB(3.0 MHz)| of the through response at positive frequency."""
    through, _ = sidebands(phasor_i, phasor_q, +1)
    low, high = (point(frequency, through, at) for at in TRIM_POINTS)
    if low <= 0 or high <= 0:
        raise ChannelError("no response at 1.0 or 3.0 MHz")
    return abs(20 * math.log10(low / high))


def pick_code(errors):
    """The code with the smallest error, the lower code on a tie; every code must be there."""
    if missing := [code for code in CODES if code not in errors]:
        raise ChannelError(f"no search result for code {', '.join(map(str, missing))}")
    for code in CODES:
        if not math.isfinite(errors[code]):
            raise ChannelError(f"code {code}: the search gives {errors[code]}")
    return min(CODES, key=lambda code: (errors[code], code))


def search(run):
    errors = {code: code_error_db(*read_response(run / f"search{code}.txt", len(TRIM_POINTS) + 1))
              for code in CODES}
    return pick_code(errors)


# RESPONSE
def rejection_db(wanted, through, mirrored):
    """Wanted over an interferer's whole output, in dB."""
    unwanted = math.hypot(through, mirrored)
    if wanted <= 0 or unwanted <= 0:
        raise ChannelError("a rejection needs a wanted and an unwanted response")
    return 20 * math.log10(wanted / unwanted)


def response_figures(positive, negative):
    """passband_db, adjacent_db, alternate_db and image_db from the two .ac records.

    positive and negative are (frequency, I phasor, Q phasor) of the runs with Q at -90 and at
    +90 degrees, on positive frequencies.
    """
    sides = {+1: positive, -1: negative}
    parts = {sign: (record[0], *sidebands(record[1], record[2], sign)) for sign, record in sides.items()}

    def at(signed):
        sign = 1 if signed > 0 else -1
        frequency, through, mirrored = parts[sign]
        return point(frequency, through, abs(signed)), point(frequency, mirrored, abs(signed))

    wanted, _ = at(CHANNEL_IF)
    if wanted <= 0:
        raise ChannelError("no response at +2 MHz")
    frequency, through, _ = parts[+1]
    band = (frequency >= PASSBAND[0] - GRID_TOLERANCE) & (frequency <= PASSBAND[1] + GRID_TOLERANCE)
    for edge in PASSBAND:
        point(frequency, through, edge)
    if np.any(through[band] <= 0):
        raise ChannelError("the passband holds a point with no response")
    deviation = np.abs(20 * np.log10(through[band] / wanted))
    return {"passband_db": float(deviation.max()),
            "adjacent_db": min(rejection_db(wanted, *at(f)) for f in ADJACENT),
            "alternate_db": min(rejection_db(wanted, *at(f)) for f in ALTERNATE),
            "image_db": rejection_db(wanted, *at(IMAGE))}


def settled_power(first_mw, second_mw, agreement=POWER_AGREEMENT):
    """The second half's power, once the two halves agree; the filter must draw power."""
    for value in (first_mw, second_mw):
        if not math.isfinite(value) or value <= 0:
            raise ChannelError(f"the filter's supply reads {value} mW")
    if abs(second_mw / first_mw - 1) > agreement:
        raise ChannelError(f"the filter's power moves from {first_mw:.4g} to {second_mw:.4g} mW "
                           f"over the window, so it has not settled")
    return second_mw


# FILTERED CHAIN
def chain_figures(run):
    try:
        found = post.figures(run / "ch.txt", post.read_meta(run / "ch.meta"))
    except iq.RecordError as error:
        raise ChannelError(f"chain: {error}") from None
    return found["gain_db"]


def model_error(found, chain_gain_db):
    gain = found.get("gain_db") if isinstance(found, dict) else None
    if not isinstance(gain, (int, float)) or not math.isfinite(gain):
        raise ChannelError(f"model: the filtered chain's gain is {gain!r}, not a gain in dB")
    return {"model_chain_gain_db": gain, "model_error_db": gain - chain_gain_db}


# BENCH
def run_bench(folder, header, frf, started):
    trim = folder / "trim_header.spice"
    trim.write_text(trim_header(model.read_text(header, "header")))
    run = write_deck(folder, "search", trim, [("chf_code", NOMINAL_CODE)])
    model_bench.simulate(run)
    code = search(run)

    # The chain needs only the code, so it runs beside the response and the model's blocks.
    if frf:
        chain = write_deck(folder, "chain", header, [("frf", frf), ("chf_code", code),
                                                     ("t_start", T_START), ("t_stop", T_STOP)])
        started.append((chain, *model_bench.start(chain)))

    run = write_deck(folder, "response", header,
                     [("chf_code", code), ("t_enable", T_ENABLE), ("t_power_from", POWER_WINDOW[0]),
                      ("t_power_to", POWER_WINDOW[1]), ("t_stop", POWER_WINDOW[1])])
    printed = model.read_figures(model_bench.simulate(run), ["power_first_mw", "power_second_mw"], "response")
    found = {"code": code}
    found.update(response_figures(read_response(run / "positive.txt"), read_response(run / "negative.txt")))
    found["power_mw"] = settled_power(printed["power_first_mw"], printed["power_second_mw"])

    if frf:
        modelled = model_bench.filtered_chain(folder / "model", frf, code)
        model_bench.finish(*started[0])
        found["chain_gain_db"] = chain_figures(started[0][0])
        found.update(model_error(modelled, found["chain_gain_db"]))
    return found


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            print(f"chf: {name} is not set; run this bench through signoff", file=sys.stderr)
            return 1
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    started = []
    try:
        frf = float(os.environ["SIGNOFF_FRF"]) if os.environ.get("SIGNOFF_FRF") else None
        found = run_bench(folder, os.environ["SIGNOFF_HEADER"], frf, started)
    except (ChannelError, model.ModelError, model_bench.BenchError, OSError, ValueError) as error:
        print(f"chf: {error}", file=sys.stderr)
        return 1
    finally:
        for _, process, log in started:
            if process.poll() is None:
                process.kill()
                process.wait()
            log.close()

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    found["cpu_s"] = usage.ru_utime + usage.ru_stime
    return post.print_figures("chf", found)


if __name__ == "__main__":
    sys.exit(main())
