"""The model under the sequencer in Icarus, for the benches that run it."""

import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


class ModelError(Exception):
    pass


def build(bench, folder):
    """Compiles a testbench of model/ with the sequencer and the channel model."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / f"{bench}.vvp"
    sources = [ROOT / "rtl/monitor_ctrl.sv", ROOT / "model/monitor_channel.sv", ROOT / "model/monitor_loop.sv",
               ROOT / f"model/{bench}.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(source) for source in sources],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed on model/{bench}.sv: {done.stderr.strip()}")
    return program


def run(program, arguments, minutes=10):
    """Runs a compiled testbench and returns its output lines; a fatal or an error fails."""
    try:
        done = subprocess.run(["vvp", "-n", str(program)] + list(arguments), capture_output=True, text=True,
                              timeout=60 * minutes)
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"{program.name} ran over {minutes} minutes") from error
    output = done.stdout + done.stderr
    if done.returncode != 0 or "FATAL" in output or "ERROR" in output:
        raise ModelError(f"{program.name} failed: {output.strip()[-2000:]}")
    return done.stdout.splitlines()
