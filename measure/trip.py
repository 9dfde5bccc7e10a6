"""Trip points of the transistor channel and of the model, and their difference in LSB."""

import pathlib

from . import decisions as channel
from . import fast
from . import model as channel_model
from . import table as tables


class TripError(Exception):
    pass


def interpolate(rail_above, rail_below, difference_above, difference_below, offset=0.0):
    """Rail voltage where the comparator decides, between a compare above and one below.

    The comparator flips where its input difference plus its own offset
    crosses zero, so the offset that the offset bench measures at the same
    corner moves the trip as it moves the model's.
    """
    difference_above += offset
    difference_below += offset
    if rail_above <= rail_below:
        raise TripError(f"the rail above threshold, {rail_above} V, is not above the one below, {rail_below} V")
    if difference_above <= difference_below:
        raise TripError(f"the comparator saw {difference_above * 1e3:.3f} mV above threshold and"
                        f" {difference_below * 1e3:.3f} mV below it")
    error = (difference_above + difference_below) / (difference_above - difference_below)
    return 0.5 * (rail_above + rail_below) - 0.5 * error * (rail_above - rail_below)


def transistor_trips(table, logic_supply, lsb, offset=0.0):
    """Trip rail of each channel and code from one compare 1 LSB above and one 1 LSB below the code."""
    compares = fast.probe(table, channel.read(table, logic_supply), logic_supply)
    sides = {}
    for compare in compares:
        decision = compare.decision
        if decision.trim:
            raise TripError(f"channel {decision.channel} compared with trim_half set")
        distance = fast.distance(decision, lsb)
        if not 0.75 <= abs(distance) <= 1.25:
            raise TripError(f"channel {decision.channel} code {decision.code}: input {distance:+.2f} LSB from the code")
        side = "above" if distance > 0 else "below"
        key = (decision.channel, decision.code)
        if side in sides.setdefault(key, {}):
            raise TripError(f"channel {decision.channel} code {decision.code} has two compares {side}")
        rail = decision.vin * channel.RATIOS[decision.channel]
        sides[key][side] = (rail, compare.difference)
    trips = {}
    for key, found in sorted(sides.items()):
        if set(found) != {"above", "below"}:
            raise TripError(f"channel {key[0]} code {key[1]} lacks a compare on one side")
        (rail_above, difference_above), (rail_below, difference_below) = found["above"], found["below"]
        trips[key] = interpolate(rail_above, rail_below, difference_above, difference_below, offset)
    return trips


def build_model(folder):
    """Compiles the model's trip search with the sequencer, once for a run."""
    try:
        return channel_model.build("trip_search", folder)
    except channel_model.ModelError as error:
        raise TripError(str(error)) from None


def model_trips(program, parameters, codes):
    """Trip rail of the noiseless model for a threshold code on each channel, by bisection under the sequencer."""
    if len(codes) != 4:
        raise TripError("the trip search takes one code for each of the four channels")
    if not pathlib.Path(parameters).is_file():
        raise TripError(f"no parameter file {parameters}")
    arguments = [f"+parameters={parameters}", "+noiseless"] + [f"+code{index}={code}" for index, code in enumerate(codes)]
    try:
        lines = channel_model.run(program, arguments)
    except channel_model.ModelError as error:
        raise TripError(str(error)) from None
    trips = {}
    for line in lines:
        words = line.split()
        if not words or words[0] != "trip":
            continue
        if len(words) != 4:
            raise TripError(f"cannot read the trip search's line {line!r}")
        try:
            trips[(int(words[1]), int(words[2]))] = float(words[3])
        except ValueError:
            raise TripError(f"cannot read the trip search's line {line!r}") from None
    expected = {(index, code) for index, code in enumerate(codes)}
    if set(trips) != expected:
        raise TripError(f"the trip search gave {sorted(trips)} where {sorted(expected)} were asked for")
    return trips


def errors(model, transistor, ratios, lsb):
    """Model minus transistor trip point of each channel and code, in LSB at the divided input."""
    if set(model) != set(transistor) or not model:
        raise TripError(f"the model ran {sorted(model)} and the transistors {sorted(transistor)}")
    return {key: (model[key] - transistor[key]) * ratios[key[0]] / lsb for key in sorted(model)}


def worst(found):
    if not found:
        raise TripError("no trip error to judge")
    return max(abs(value) for value in found.values())


def read_table(path):
    try:
        return tables.read(path)
    except (OSError, tables.TableError) as error:
        raise TripError(f"cannot read the transistor run's table: {error}") from None
