"""Logic bench around the channel model and reset test of the sequencer, both in Icarus Verilog."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "rtl" / "monitor_ctrl.sv"
MODEL = ROOT / "model" / "monitor_channel.sv"
PARAMETERS = ROOT / "model" / "typical.parameters"
LOGIC_BENCH = ROOT / "bench" / "logic_bench.sv"
RESET_TEST = ROOT / "bench" / "reset_test.sv"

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
        reset_text, unknowns = reset_test(options.folder, options.sequencer)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    # Failed checks and coverage as the benches printed them, then the figures
    for line in (bench_text + reset_text).splitlines():
        if " = " not in line and "$finish" not in line:
            print(line)
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
