# ----------------------------------------------------------------------
# model.py -- behavioural neuron against the extracted column
# ----------------------------------------------------------------------
"""python3 -m altaxon.measure.model [--table CSV] [--cards FILE] [--osdi FILE]

The model bench of signoff/column.toml. The extracted column at 8 LSB
(benches/model.sp) gives its rate and i_na, the current into VMEM held at
V_trip/2. The behavioural neuron (benches/model_neuron.sp), fed i_na by a
bench source, gives the model's rate. Prints rate_khz, extracted_khz,
error_pct, i_na and the periods counted in each run.
"""

import argparse
import math
import os
import pathlib
import sys

from . import characterise, corners, deck, rate, spice

COLUMN_BENCH = pathlib.Path("benches/model.sp")
NEURON_BENCH = pathlib.Path("benches/model_neuron.sp")
CARDS = pathlib.Path("build/models/neuron_corners.spice")
OSDI = pathlib.Path("build/models/neuron.osdi")
COLUMNS = ("time", "v(spike)", "v(vdd)")
ENABLE = 1e-6            # s, EN of the behavioural neuron rises here
PERIODS = 6              # counted in each run
STEP = 10e-9             # s, the neuron's window is a whole multiple of this
ELF = b"\x7fELF"


class ModelError(ValueError):
    """A card file, model, waveform or log that gives no figure."""


# ---------------------------------------------------------------- windows

def hand_period(values, current_na):
    """C_int·V_trip over the current, plus t_reset, in s."""
    if not math.isfinite(current_na) or current_na <= 0:
        raise ModelError(f"i_na = {current_na:g} nA, no current into VMEM")
    return values["c_int_ff"] * 1e-15 * values["v_trip_mv"] * 1e-3 / (current_na * 1e-9) + values["t_reset_ns"] * 1e-9


def neuron_window(values, current_na):
    """Transient length of the behavioural neuron in s, a whole number of STEP.

    It starts from reset at ENABLE, fires after a period and then counts
    PERIODS more, with half a period to spare.
    """
    seconds = ENABLE + (PERIODS + 1.5) * hand_period(values, current_na)
    return math.ceil(seconds / STEP - 1e-6) * STEP


# ---------------------------------------------------------------- figures

def spike_rate(text, window):
    """Rate in Hz and the periods counted, from the rising edges of SPIKE."""
    times, spike, supply = rate.waveform(text, COLUMNS, window)
    edges = rate.rising_edges(times, spike, supply, after=0.0)
    if len(edges) < 2:
        raise ModelError(f"{len(edges)} rising SPIKE edges, at least 2 needed")
    periods = len(edges) - 1
    return periods / (edges[-1] - edges[0]), periods


def figures(model_text, column_text, column_window, neuron_window, held):
    """Figures by name; held is i_na of the column in nA."""
    try:
        extracted, column_periods = spike_rate(column_text, column_window)
    except (rate.RateError, ModelError) as error:
        raise ModelError(f"extracted column: {error}") from None
    try:
        model, model_periods = spike_rate(model_text, neuron_window)
    except (rate.RateError, ModelError) as error:
        raise ModelError(f"behavioural neuron: {error}") from None
    return {"error_pct":         f"{100 * (model / extracted - 1):.4f}",
            "rate_khz":          f"{model * 1e-3:.4f}",
            "extracted_khz":     f"{extracted * 1e-3:.4f}",
            "i_na":              f"{held:.4f}",
            "periods":           f"{model_periods}",
            "extracted_periods": f"{column_periods}"}


# ---------------------------------------------------------------- decks

def neuron_deck(bench, header, cards, corner, parameters):
    """Text of the model's deck: its title, the header, the corner's card, the parameters, the bench."""
    try:
        return characterise.compose(bench, header, None, parameters, f'.lib "{cards}" {corner}')
    except characterise.CharacteriseError as error:
        raise ModelError(f"the neuron bench: {error}") from None


def card_file(path, corner):
    """The card file's absolute path, which must hold a section for the corner."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"can't read the model cards: {error}") from None
    if f".lib {corner}" not in [line.strip() for line in text.splitlines()]:
        raise ModelError(f"{path} has no section .lib {corner}")
    return path.resolve()


def compiled(path):
    """Refuse a missing model or one that is no shared object."""
    try:
        with open(path, "rb") as handle:
            magic = handle.read(len(ELF))
    except OSError as error:
        raise ModelError(f"can't read the compiled model: {error}; make models builds it") from None
    if magic != ELF:
        raise ModelError(f"{path} is not a compiled model (no ELF header)")


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"can't read {path}: {error}") from None


# ---------------------------------------------------------------- command

def run(corner, values, folder, header, netlist, cards, osdi):
    """Both runs in folder; the figures."""
    compiled(osdi)
    cards = card_file(cards, corner)

    parameters = {"vtrip": values["v_trip_mv"] * 1e-3, "cint": values["c_int_ff"] * 1e-15,
                  "treset": values["t_reset_ns"] * 1e-9}
    log = deck.run(folder, characterise.compose(read(COLUMN_BENCH), header, netlist, parameters), "column")
    try:
        held = rate.held_current(log)
        column_window = spice.value(log, "tstop")
    except (rate.RateError, spice.SpiceError) as error:
        raise ModelError(f"extracted column: {error}") from None
    window = neuron_window(values, held)

    text = neuron_deck(read(NEURON_BENCH), header, cards, corner, {"iin": held * 1e-9, "tstop": window})
    deck.run(folder, text, "neuron", init=False)
    return figures(read(folder / "neuron.txt"), read(folder / "column.txt"), column_window, window, held)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="altaxon.measure.model", description=__doc__.splitlines()[0])
    parser.add_argument("--table", type=pathlib.Path, default=corners.TABLE)
    parser.add_argument("--cards", type=pathlib.Path, default=CARDS)
    parser.add_argument("--osdi", type=pathlib.Path, default=OSDI)
    args = parser.parse_args(argv)
    try:
        missing = [name for name in deck.ENVIRONMENT if not os.environ.get(name)]
        if missing:
            raise ModelError(f"{', '.join(missing)} not set; signoff runs this as a bench command")
        corner = os.environ["SIGNOFF_CORNER"]
        values = corners.row(corner, args.table)
        found = run(corner, values, pathlib.Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                    os.environ["SIGNOFF_NETLIST"], args.cards, args.osdi)
    except (ModelError, deck.DeckError, rate.RateError, corners.CornerError,
            characterise.CharacteriseError, spice.SpiceError) as error:
        print(f"altaxon.measure.model: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
