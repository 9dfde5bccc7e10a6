"""Writes the channel tables in tests/cases: decisions with known answers, in wrdata's layout."""

from pathlib import Path

LOGIC = 1.2
PERIOD = 100e-9
STEP = 25e-9
EDGE = 1e-9
LSB = 0.9 / 256
RATIOS = (20, 13, 7, 5)
VCM = 0.3
GAIN = 0.66 * LSB
SELECT_DELAY = 0.3e-9
VALID_DELAY = 0.5e-9
HERE = Path(__file__).parent

NAMES = (["time", "clk", "reset_top", "latch_clk", "trim_half", "valid", "code_channel1", "code_channel0"]
         + [f"code{index}" for index in range(8)] + [f"above{index}" for index in range(4)]
         + [f"rail{index}" for index in range(4)] + [f"sel{index}" for index in range(4)]
         + ["random_level", "decision", "xchannel.replica", "xchannel.top", "xchannel.vin"])


def compare(channel, code, vin, above, offset=0, cycles=4, trim=0, error=0.0, sampled=0.0, settle=5e-9, others_off=False):
    """One decision: vin in LSB, error the trip error that the comparator's inputs show, sampled the input's error in LSB."""
    return dict(channel=channel, code=code, vin=vin, above=above, offset=offset, cycles=cycles, trim=trim,
                error=error, sampled=sampled, settle=settle, others_off=others_off)


def ramp(moment, start, high):
    return high * min(max((moment - start) / EDGE, 0), 1)


def pulse(moment, start, stop, high):
    """A pulse with 1 ns edges, rising at start and falling at stop."""
    return ramp(moment, start, high) - ramp(moment, stop, high)


def schedule(decisions):
    events = []
    start = 2 * PERIOD
    for decision in decisions:
        sample_start = start + decision["offset"] * PERIOD
        strobe = sample_start + (decision["cycles"] - 2) * PERIOD + 2 * PERIOD
        events.append(dict(decision, start=start, sample=sample_start + 2 * PERIOD, strobe=strobe))
        start = strobe
    return events, start + 2 * PERIOD


def moments(events, end):
    """A coarse grid with each edge's two corners added, as ngspice's breakpoints give."""
    found = {index * STEP for index in range(int(round(end / STEP)) + 1)}
    for clock in range(int(round(end / PERIOD)) + 1):
        found.update({clock * PERIOD, clock * PERIOD + EDGE, (clock + 0.5) * PERIOD, (clock + 0.5) * PERIOD + EDGE})
    for event in events:
        edges = [event["start"], event["start"] + SELECT_DELAY, event["sample"], event["sample"] + 0.5 * PERIOD,
                 event["sample"] + PERIOD, event["strobe"] - 0.5 * PERIOD, event["strobe"] - 0.5 * PERIOD + event["settle"],
                 event["strobe"], event["strobe"] + VALID_DELAY, event["strobe"] + PERIOD + VALID_DELAY]
        found.update(edges)
        found.update(moment + EDGE for moment in edges)
    return sorted({round(moment, 13) for moment in found if moment <= end})


def row(moment, events):
    phase = moment % PERIOD
    values = dict.fromkeys(NAMES[1:], 0.0)
    values["clk"] = pulse(phase, 0, PERIOD / 2, LOGIC)
    values["xchannel.top"] = VCM
    values["xchannel.replica"] = VCM
    values["random_level"] = 1.0
    rails = [0.25 * ratio for ratio in RATIOS]
    decided = 0.0
    for event in events:
        channel, start, sample, strobe = event["channel"], event["start"], event["sample"], event["strobe"]
        latch = strobe - PERIOD / 2
        values["reset_top"] += pulse(moment, start, sample, LOGIC)
        values[f"sel{channel}"] += pulse(moment, start + SELECT_DELAY, sample + PERIOD / 2, LOGIC)
        values["latch_clk"] += pulse(moment, latch, strobe, LOGIC)
        values["trim_half"] += pulse(moment, sample + PERIOD, strobe, LOGIC * event["trim"])
        values["valid"] += pulse(moment, strobe + VALID_DELAY, strobe + PERIOD + VALID_DELAY, 1)
        if start - PERIOD / 2 <= moment < strobe - PERIOD / 2 and not event["offset"]:
            values["random_level"] = 0.0
        if moment >= start:
            rails[channel] = event["vin"] * LSB * RATIOS[channel]
            if event["others_off"]:
                rails = [rail if index == channel else 0.0 for index, rail in enumerate(rails)]
        if start <= moment < strobe:
            values["xchannel.vin"] = (event["vin"] + event["sampled"]) * LSB
        if sample + PERIOD <= moment < strobe:
            threshold = event["code"] + event["trim"] / 2
            values["xchannel.replica"] = VCM + GAIN * (event["vin"] - threshold + event["error"])
        if moment >= latch + event["settle"]:
            decided = LOGIC * event["above"]
        if moment >= strobe + VALID_DELAY:
            code, above = event["code"], event["above"]
            values["code_channel1"], values["code_channel0"] = channel >> 1, channel & 1
            values.update({f"code{index}": code >> index & 1 for index in range(8)})
            values[f"above{channel}"] = int(above)
    values["decision"] = decided
    values.update({f"rail{index}": rail for index, rail in enumerate(rails)})
    return " ".join([f"{moment:.9g}"] + [f"{values[name]:.6g}" for name in NAMES[1:]])


def table(decisions, title):
    events, end = schedule(decisions)
    lines = [f"# {title}, generated by tests/cases/generate.py", " ".join(NAMES)]
    lines += [row(moment, events) for moment in moments(events, end)]
    return "\n".join(lines) + "\n"


# Trip errors of 0.1, -0.2, 0.05 and 0.3 LSB, sampled errors of 0.02, 0, -0.4 and 0.1 LSB, and a shift of
# -0.1 LSB with the other rails off, on compares at random offsets, a trimmed one and three at a fixed instant.
RIGHT = [
    compare(0, 28, 29, True, offset=3, error=0.1, sampled=0.02),
    compare(1, 111, 112, True, offset=7, error=-0.2),
    compare(2, 29, 30, True, offset=1, error=0.05, sampled=-0.4),
    compare(3, 110, 111, True, offset=5, error=0.3, sampled=0.1),
    compare(0, 30, 29, False, error=0.1, sampled=0.02),
    compare(1, 113, 112, False, error=-0.2),
    compare(2, 31, 30, False, offset=2, error=0.05, sampled=-0.4),
    compare(3, 112, 111, False, error=0.3, sampled=0.1),
    compare(0, 28, 29, True, offset=4, error=0.0, others_off=True),
    compare(3, 110, 111.5, True, offset=6, trim=1, error=0.3),
]

CASES = {
    "fast_right.txt": RIGHT,
    # the same with channel 1's first compare answered the wrong way and channel 3's last untrimmed one decided a cycle late
    "fast_wrong.txt": RIGHT[:1] + [dict(RIGHT[1], above=False)] + RIGHT[2:7] + [dict(RIGHT[7], cycles=5)] + RIGHT[8:],
    # conversions 0.2 and 0.7 LSB from the centres of their codes, in both orders
    "convert_rising.txt": [
        compare(0, 71, 71.7, False, cycles=11),
        compare(1, 90, 91.2, False, cycles=11),
    ],
    "convert_falling.txt": [
        compare(1, 90, 91.2, False, cycles=11),
        compare(0, 71, 71.7, False, cycles=11),
    ],
}


ROUND_NAMES = (["time", "clk", "test_busy", "test_fail", "code_test", "valid"] + [f"code{index}" for index in range(8)]
               + ["latch_clk", "xchannel.replica", "xchannel.top"])
ROUND_START = 3 * PERIOD


def round_table(steps, title, fail_step=None, end=True, margins=None):
    """A test round: each step (cycles, code) ends on the edge that sets its code and valid, the round on the last.

    margins gives replica minus top in mV at each step's last compare, whose latch clock rises half a
    period before the step's edge.
    """
    margins = margins or [2.0] * len(steps)
    finishes = []
    moment = ROUND_START
    for cycles, code in steps:
        moment += cycles * PERIOD
        finishes.append((moment, code))
    stop = finishes[-1][0] + 2 * PERIOD
    grid = sorted({round(index * STEP, 13) for index in range(int(round(stop / STEP)) + 1)}
                  | {round(clock * PERIOD + shift, 13) for clock in range(int(round(stop / PERIOD)) + 1)
                     for shift in (0, EDGE, PERIOD / 2, PERIOD / 2 + EDGE, VALID_DELAY, VALID_DELAY + EDGE)})
    lines = [f"# {title}, generated by tests/cases/generate.py", " ".join(ROUND_NAMES)]
    for moment in grid:
        values = dict.fromkeys(ROUND_NAMES[1:], 0.0)
        values["clk"] = pulse(moment % PERIOD, 0, PERIOD / 2, LOGIC)
        last = finishes[-1][0] if end else stop + PERIOD
        values["test_busy"] = pulse(moment, ROUND_START + VALID_DELAY, last + VALID_DELAY, 1)
        values["xchannel.top"] = VCM
        values["xchannel.replica"] = VCM
        for index, (finish, code) in enumerate(finishes):
            values["latch_clk"] += pulse(moment, finish - PERIOD / 2, finish, LOGIC)
            if finish - PERIOD <= moment < finish:
                values["xchannel.replica"] = VCM + 1e-3 * margins[index]
            values["valid"] += pulse(moment, finish + VALID_DELAY, finish + PERIOD + VALID_DELAY, 1)
            if moment >= finish + VALID_DELAY + EDGE:
                values["code_test"] = 1.0
                values.update({f"code{bit}": code >> bit & 1 for bit in range(8)})
            if fail_step is not None and index >= fail_step:
                values["test_fail"] = ramp(moment, finishes[fail_step][0] + VALID_DELAY, 1)
        lines.append(" ".join([f"{moment:.9g}"] + [f"{values[name]:.6g}" for name in ROUND_NAMES[1:]]))
    return "\n".join(lines) + "\n"


# The round's ten conversions: seven carries, the bit 0 compare and two patterns
GOOD_ROUND = [(10, 127), (9, 63), (8, 31), (7, 15), (6, 7), (5, 3), (4, 1), (4, 1), (11, 85), (11, 170)]
# the carries' and bit 0's least margin is 1.8 mV, at bit 3's carry; the patterns end half a unit off
GOOD_MARGINS = [2.3, 2.2, 2.4, 2.1, 1.8, 2.3, 2.5, 2.0, 1.1, -1.2]

ROUNDS = {
    "self_test_pass.txt": dict(steps=GOOD_ROUND, margins=GOOD_MARGINS),
    # bit 3's carry comes back as 6 and the round fails from that step on
    "self_test_fail.txt": dict(steps=GOOD_ROUND[:4] + [(6, 6)] + GOOD_ROUND[5:], fail_step=4,
                               margins=GOOD_MARGINS[:4] + [-0.5] + GOOD_MARGINS[5:]),
    # a round cut short: one conversion fewer
    "self_test_short.txt": dict(steps=GOOD_ROUND[:9]),
    # a round whose end the table does not reach
    "self_test_open.txt": dict(steps=GOOD_ROUND, end=False),
}


WINDOW_NAMES = (["time", "clk", "reset_top", "latch_clk", "trim_half", "valid", "code_channel1", "code_channel0"]
                + [f"code{index}" for index in range(8)] + [f"above{index}" for index in range(4)]
                + [f"above_high{index}" for index in range(4)] + [f"rail{index}" for index in range(4)]
                + [f"sel{index}" for index in range(4)] + ["decision"])


def window(channel, vin, above, above_high, first_settle=5e-9, second_settle=5e-9, compares=2):
    """One window decision at a fixed instant: vin in LSB and the two decisions, the first compare's first."""
    return dict(channel=channel, vin=vin, above=above, above_high=above_high, first_settle=first_settle,
                second_settle=second_settle, compares=compares)


def window_table(decisions, title):
    stop = (2 + 5 * len(decisions) + 2) * PERIOD
    grid = sorted({round(index * STEP, 13) for index in range(int(round(stop / STEP)) + 1)}
                  | {round(clock * PERIOD / 2 + shift, 13) for clock in range(int(round(2 * stop / PERIOD)) + 1)
                     for shift in (0, EDGE, VALID_DELAY, VALID_DELAY + EDGE, SELECT_DELAY, SELECT_DELAY + EDGE,
                                   5e-9, 5e-9 + EDGE, 45e-9, 45e-9 + EDGE, 49.8e-9, 49.9e-9)})
    lines = [f"# {title}, generated by tests/cases/generate.py", " ".join(WINDOW_NAMES)]
    for moment in grid:
        values = dict.fromkeys(WINDOW_NAMES[1:], 0.0)
        values["clk"] = pulse(moment % PERIOD, 0, PERIOD / 2, LOGIC)
        rails = [0.25 * ratio for ratio in RATIOS]
        decided = 0.0
        for number, event in enumerate(decisions):
            channel = event["channel"]
            start = (2 + 5 * number) * PERIOD
            sample, strobe = start + 2 * PERIOD, start + 5 * PERIOD
            values["reset_top"] += pulse(moment, start, sample, LOGIC)
            values[f"sel{channel}"] += pulse(moment, start + SELECT_DELAY, sample + PERIOD / 2, LOGIC)
            latches = [start + 3.5 * PERIOD, start + 4.5 * PERIOD][2 - event["compares"]:]
            for latch in latches:
                values["latch_clk"] += pulse(moment, latch, latch + PERIOD / 2, LOGIC)
            values["valid"] += pulse(moment, strobe + VALID_DELAY, strobe + PERIOD + VALID_DELAY, 1)
            if moment >= start:
                rails[channel] = event["vin"] * LSB * RATIOS[channel]
            if moment >= start + 3.5 * PERIOD + event["first_settle"]:
                decided = LOGIC * event["above"]
            if moment >= start + 4.5 * PERIOD + event["second_settle"]:
                decided = LOGIC * event["above_high"]
            if moment >= strobe + VALID_DELAY:
                values["code_channel1"], values["code_channel0"] = channel >> 1, channel & 1
                values[f"above{channel}"] = int(event["above"])
                values[f"above_high{channel}"] = int(event["above_high"])
        values["decision"] = decided
        values.update({f"rail{index}": rail for index, rail in enumerate(rails)})
        lines.append(" ".join([f"{moment:.9g}"] + [f"{values[name]:.6g}" for name in WINDOW_NAMES[1:]]))
    return "\n".join(lines) + "\n"


# Channel 0 with codes 30 and 110, channel 1 with 40 and 100 and its undervoltage compare trimmed, each
# 1 LSB either side of both codes
WINDOW_RIGHT = [
    window(0, 29, False, False), window(1, 39.5, False, False),
    window(0, 31, True, False), window(1, 41.5, True, False),
    window(0, 109, True, False), window(1, 99, True, False),
    window(0, 111, True, True), window(1, 101, True, True),
]

WINDOWS = {
    "window_right.txt": WINDOW_RIGHT,
    # channel 0's second decision below its overvoltage code settled 0.65 ns before its edge, and channel 1's
    # overvoltage compare answered the wrong way
    "window_wrong.txt": WINDOW_RIGHT[:4] + [dict(WINDOW_RIGHT[4], second_settle=49.9e-9),
                                            dict(WINDOW_RIGHT[5], above_high=True)] + WINDOW_RIGHT[6:],
    # one compare on a sample
    "window_single.txt": WINDOW_RIGHT[:3] + [dict(WINDOW_RIGHT[3], compares=1)] + WINDOW_RIGHT[4:],
}


def main():
    for name, decisions in CASES.items():
        (HERE / name).write_text(table(decisions, name))
    for name, settings in ROUNDS.items():
        (HERE / name).write_text(round_table(title=name, **settings))
    for name, decisions in WINDOWS.items():
        (HERE / name).write_text(window_table(decisions, name))


if __name__ == "__main__":
    main()
