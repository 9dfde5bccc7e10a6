"""Decks of the command benches: the project's decks with signoff's models and cells, run by ngspice."""

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Cells that signoff's netlist brings, schematic or extracted
CELLS = {"channel", "divider", "mux", "sampler", "dac", "comparator", "preamp", "latch"}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SimulationError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run this bench through signoff")
    return value


def inline(path):
    """The deck's lines with its includes inlined, less the title and the cells' own files."""
    lines = []
    for line in path.read_text().splitlines()[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            included = (path.parent / words[1]).resolve()
            if included.parent == ROOT / "circuit" and included.stem in CELLS:
                continue
            lines.append(f"* {included.relative_to(ROOT)}")
            lines.extend(inline_file(included))
            continue
        if words and words[0].lower() == ".end":
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def inline_file(path):
    # An included file has no title line, so keep its first line.
    first = path.read_text().splitlines()[:1]
    return [line.replace("$ROOT", str(ROOT)) for line in first] + inline(path)


def assemble(deck, extra=()):
    """A runnable deck: the title, signoff's header and cells, the deck's lines and any extra lines."""
    text = deck.read_text().splitlines()
    lines = [text[0],
             f".include {environment('SIGNOFF_HEADER')}",
             f".include {environment('SIGNOFF_NETLIST')}"]
    lines.extend(extra)
    lines.extend(inline(deck))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def start_file():
    kit = pathlib.Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
    missing = [model for model in models if not (kit / model).is_file()]
    if missing:
        raise SimulationError(f"the kit's compiled models are missing: {', '.join(missing)}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {kit / model}" for model in models]
    return "\n".join(lines) + "\n"


def execute(name, text, folder, minutes=20):
    """Runs a deck in a folder of its own and returns its output; an ngspice error fails."""
    folder = pathlib.Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(start_file())
    (folder / f"{name}.spice").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, capture_output=True,
                              text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran over {minutes} minutes") from error
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}, see {folder / (name + '.log')}")
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "simulation interrupted" in lowered \
                or "timestep too small" in lowered:
            raise SimulationError(f"{name}: {line.strip()}, see {folder / (name + '.log')}")
    return done.stdout, folder


def run(name, text, folder, minutes=20):
    """Runs a deck and returns the figures it printed as name = number, and its folder."""
    output, folder = execute(name, text, folder, minutes)
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{name}: {match.group(1)} printed as {match.group(2)}") from None
    return figures, folder


def require(figures, names, deck):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"{deck} printed no {', '.join(missing)}")
    return [figures[name] for name in names]
