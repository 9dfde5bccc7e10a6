"""Logic, window and self-test benches around the channel model and reset test of the sequencer, in Icarus Verilog."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from bench import parameters as model_parameters

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "rtl" / "monitor_ctrl.sv"
MODEL = ROOT / "model" / "monitor_channel.sv"
PARAMETERS = ROOT / "model" / "typical.parameters"
LOGIC_BENCH = ROOT / "bench" / "logic_bench.sv"
RESET_TEST = ROOT / "bench" / "reset_test.sv"
SELF_TEST_BENCH = ROOT / "bench" / "self_test_bench.sv"
WINDOW_BENCH = ROOT / "bench" / "window_bench.sv"
CORNER_PARAMETERS = {corner: ROOT / "model" / f"{corner}.parameters" for corner in ("typical", "slow", "fast")}

# Comparator offset sigma at the pins, comparator_offset_sigma at typical
# from the offset bench's 40 samples (0.457 mV in the clean-clone run at
# f6731bc). The round must pass a good channel at three times it.
OFFSET_SIGMA = 0.457e-3
BITS = 8

# Noise seed of the model
SEED = 1


class BenchError(Exception):
    pass


def figure(text, name):
    """The count printed once as 'name = N'."""
    found = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{len(found)} lines '{name} = ...' where the run prints one")
    value = found[0].strip()
    if not re.fullmatch(r"[0-9]+", value):
        raise BenchError(f"'{name} = {value}' is not a count")
    return int(value)


def run(command, log, **options):
    try:
        result = subprocess.run([str(word) for word in command], capture_output=True, text=True, **options)
    except OSError as error:
        raise BenchError(f"{command[0]}: {error.strerror}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}\n{tail}")
    return result.stdout


def simulate(name, sources, folder, plusargs=()):
    """Compiles the sources with iverilog, runs them with vvp in folder and returns what the run printed."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", program, *[Path(source).resolve() for source in sources]],
        folder / f"{name}_compile.log")
    return run(["vvp", "-n", program, *plusargs], folder / f"{name}.log", cwd=folder)


def logic_bench(folder, sequencer=SEQUENCER, parameters=PARAMETERS):
    text = simulate("logic_bench", [LOGIC_BENCH, sequencer, MODEL], folder,
                    [f"+parameters={Path(parameters).resolve()}", f"+seed={SEED}"])
    if figure(text, "checks") == 0:
        raise BenchError("the logic bench made no check")
    return text, figure(text, "failures")


def window_bench(folder, sequencer=SEQUENCER, parameters=PARAMETERS, bench=WINDOW_BENCH):
    text = simulate("window_bench", [bench, sequencer, MODEL], folder,
                    [f"+parameters={Path(parameters).resolve()}", f"+seed={SEED}"])
    if figure(text, "checks") == 0:
        raise BenchError("the window bench made no check")
    return text, figure(text, "failures")


class Case:
    """One run of the test round: a parameter change or a stuck node, and what the round must do.

    expect is "pass" (test_fail must stay low), "caught" (it must rise) or
    "resolution" (a fault below the round's stated resolution, reported
    either way and a listed miss when unseen).
    """

    def __init__(self, name, expect, corner="typical", change=None, plusargs=()):
        self.name = name
        self.expect = expect
        self.corner = corner
        self.change = change or {}
        self.plusargs = tuple(plusargs)


def unit(values):
    return sum(values[f"capacitance{bit}"] for bit in range(BITS)) / (2 ** BITS - 1)


def self_test_cases():
    """Good channels at each corner and at plus and minus three sigma of offset, then the faults."""
    cases = []
    for corner in CORNER_PARAMETERS:
        cases.append(Case(f"good channel, {corner}", "pass", corner))
        for sign, label in ((1, "plus"), (-1, "minus")):
            cases.append(Case(f"good channel, {corner}, offset {label} three sigma", "pass", corner,
                              {"offset": lambda values, sign=sign: values["offset"] + sign * 3 * OFFSET_SIGMA}))

    def scaled(bit, units):
        name = f"capacitance{bit}"
        return {name: lambda values: max(values[name] + units * unit(values), 0.0)}

    for bit in range(1, BITS):
        cases.append(Case(f"bit {bit} light by one unit", "resolution", change=scaled(bit, -1)))
        cases.append(Case(f"bit {bit} light by two units", "caught", change=scaled(bit, -2)))
        cases.append(Case(f"bit {bit} open", "caught", change={f"capacitance{bit}": lambda values: 0.0}))
        cases.append(Case(f"bit {bit - 1} heavy by two units", "caught", change=scaled(bit - 1, 2)))
    cases.append(Case("bit 0 open", "resolution", change={"capacitance0": lambda values: 0.0}))
    for value in (0, 1):
        cases.append(Case(f"comparator stuck at {value}", "caught", plusargs=[f"+stuck_decision={value}"]))
    for bit in range(BITS):
        for value in (0, 1):
            cases.append(Case(f"DAC bit {bit} stuck at {value}", "resolution" if bit == 0 else "caught",
                              plusargs=[f"+stuck_bit={bit}", f"+stuck_value={value}"]))
    return cases


def case_parameters(case, folder, corner_parameters):
    source = Path(corner_parameters[case.corner])
    try:
        values = model_parameters.read(source)
    except (OSError, model_parameters.ParameterError) as error:
        raise BenchError(f"parameter set of {case.corner}: {error}") from None
    if not case.change:
        return source
    for name, change in case.change.items():
        if name not in values:
            raise BenchError(f"{source} lacks {name}")
        values[name] = change(values)
    path = Path(folder) / (re.sub(r"[^a-z0-9]+", "_", case.name.lower()).strip("_") + ".parameters")
    model_parameters.write(values, path, [f"{case.name}: {source.name} changed"])
    return path


def self_test(folder, sequencer=SEQUENCER, corner_parameters=None, cases=None):
    """The round between channels, then each case's round; returns the report lines, failures and misses."""
    corner_parameters = corner_parameters or CORNER_PARAMETERS
    folder = Path(folder).resolve() / "self_test"
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "self_test_bench.vvp"
    run(["iverilog", "-g2012", "-o", program, SELF_TEST_BENCH, Path(sequencer).resolve(), MODEL],
        folder / "self_test_compile.log")

    def round_run(name, parameters, plusargs):
        text = run(["vvp", "-n", program, f"+parameters={Path(parameters).resolve()}", f"+seed={SEED}", *plusargs],
                   folder / f"{name}.log", cwd=folder)
        if figure(text, "checks") == 0:
            raise BenchError(f"the self-test bench made no check in {name}")
        return text

    lines = []
    text = round_run("sequence", corner_parameters["typical"], ["+scenario=sequence"])
    lines += [line for line in text.splitlines() if line.startswith("FAIL")]
    failures = figure(text, "failures")
    misses = 0
    for index, case in enumerate(cases if cases is not None else self_test_cases()):
        parameters = case_parameters(case, folder, corner_parameters)
        text = round_run(f"case{index}", parameters, ["+scenario=round", *case.plusargs])
        lines += [line for line in text.splitlines() if line.startswith("FAIL")]
        failures += figure(text, "failures")
        failed = figure(text, "test_fail")
        if failed not in (0, 1):
            raise BenchError(f"test_fail = {failed} in {case.name}")
        if case.expect == "pass":
            verdict = "passed" if not failed else "FAIL: a good channel failed the round"
            failures += failed
        elif case.expect == "caught":
            verdict = "caught" if failed else "FAIL: not caught"
            failures += not failed
        else:
            verdict = "caught" if failed else "listed miss, below the round's resolution"
            misses += not failed
        lines.append(f"self-test case {case.name}: test_fail {failed}, round of "
                     f"{figure(text, 'round_cycles')} cycles, {verdict}")
    return lines, failures, misses


def reset_test(folder, sequencer=SEQUENCER):
    text = simulate("reset_test", [RESET_TEST, sequencer], folder)
    if figure(text, "reset_checks") == 0:
        raise BenchError("the reset test made no check")
    return text, figure(text, "reset_unknowns")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", "build/logic")),
                        help="work folder, $SIGNOFF_DIR when signoff runs it")
    parser.add_argument("--sequencer", type=Path, default=SEQUENCER, help="sequencer source")
    parser.add_argument("--parameters", type=Path, default=PARAMETERS, help="model parameter set")
    options = parser.parse_args(argv)
    try:
        bench_text, failures = logic_bench(options.folder, options.sequencer, options.parameters)
        window_text, window_failures = window_bench(options.folder, options.sequencer, options.parameters)
        reset_text, unknowns = reset_test(options.folder, options.sequencer)
        test_lines, test_failures, misses = self_test(options.folder, options.sequencer)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    # Failed checks and coverage as the benches printed them, then the figures.
    # The sweep's trace stays in the window bench's log, for the datasheet's plot.
    for line in (bench_text + window_text + reset_text).splitlines():
        if line.startswith("sweep trace"):
            continue
        if " = " not in line and "$finish" not in line:
            print(line)
    for line in test_lines:
        print(line)
    print(f"self_test_misses = {misses}")
    print(f"failures = {failures + window_failures + test_failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
