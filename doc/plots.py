"""Draws the datasheet's curves into doc/ from the runs that `make plots` leaves in build/plots."""

import math
import re
import shlex
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

plt.rcParams.update({"font.size": 8, "legend.fontsize": 7})

# The project's measure and bench packages run under this interpreter too.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bench.glitch import DECISIONS, WARM_UP  # noqa: E402
from measure import dnl as dnl_measure  # noqa: E402

DOC = ROOT / "doc"
SIZE = (6.0, 4.0)
DPI = 100
CHANNELS = 4
BLOCKS = ("divider", "mux", "sampler", "dac", "comparator")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
PHASE_LINE = re.compile(r"^phase (\d+)/(\d+): flagged (\S+) fixed, (\S+) random$")


class PlotError(Exception):
    pass


class Run:
    """One signoff sim run kept under build/plots: its command, exit status, log and folder."""

    def __init__(self, runs, bench):
        self.bench = bench
        self.command = read_text(runs / f"{bench}.command").strip()
        status = read_text(runs / f"{bench}.status").strip()
        if not status.isdigit():
            raise PlotError(f"{runs / bench}.status: {status!r} is not an exit status")
        self.status = int(status)
        words = shlex.split(self.command)
        if words[:2] != ["signoff", "sim"] or len(words) < 4 or words[3] != bench:
            raise PlotError(f"{runs / bench}.command: {self.command!r} is not a signoff sim of {bench}")
        self.config = ROOT / words[2]
        self.corners = option(words, "--corner").split(",")
        samples = option(words, "--samples")
        if not samples.isdigit():
            raise PlotError(f"{runs / bench}.command: --samples {samples} is not a count")
        self.samples = int(samples)
        self.folder = ROOT / option(words, "--out")
        if self.folder != (runs / bench).resolve():
            raise PlotError(f"{bench} ran into {self.folder}, not {runs / bench}")
        self.log = read_text(runs / f"{bench}.log").splitlines()

    def schematic_cells(self):
        """The cells that ran on their schematic, from the closing line of signoff's log."""
        found = [line for line in self.log if line.startswith("Not a sign-off. Schematic of ")]
        if len(found) != 1:
            raise PlotError(f"{self.bench}.log: {len(found)} lines name the schematic cells, not one")
        cells = found[0].removeprefix("Not a sign-off. Schematic of ").split(";")[0]
        return {cell.strip() for cell in cells.split(",")}

    def run_folders(self):
        """Each run's folder, by corner or by mismatch sample, as signoff lays them out."""
        if self.samples == 0:
            names = self.corners
        else:
            names = [f"{corner}_sample_{sample}" for corner in self.corners for sample in range(1, self.samples + 1)]
        base = self.folder / "spec" / self.bench
        present = {path.name for path in base.iterdir()} if base.is_dir() else set()
        missing = [name for name in names if name not in present]
        unexpected = sorted(present - set(names))
        if missing or unexpected:
            raise PlotError(f"{base}: runs missing {missing}, unexpected {unexpected}")
        return {name: base / name for name in names}


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: {error}") from None


def option(words, name):
    if words.count(name) != 1 or words.index(name) + 1 >= len(words):
        raise PlotError(f"{shlex.join(words)}: no single {name}")
    return words[words.index(name) + 1]


def figures(path, wanted):
    """The named figures of a run's log, each printed exactly once as "NAME = NUMBER"."""
    found = {}
    for line in read_text(path).splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match or match[1] not in wanted:
            continue
        if match[1] in found:
            raise PlotError(f"{path}: {match[1]} is printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise PlotError(f"{path}: {line.strip()!r} is not a number") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}: {line.strip()!r} is not finite")
        found[match[1]] = value
    missing = [name for name in wanted if name not in found]
    if missing:
        raise PlotError(f"{path} lacks " + ", ".join(missing))
    return found


def limit(config, figure, key):
    """A bound of the one spec row of the configuration, or a file it includes, that judges figure."""
    rows = []
    pending = [config]
    while pending:
        path = pending.pop()
        try:
            table = tomllib.loads(read_text(path))
        except tomllib.TOMLDecodeError as error:
            raise PlotError(f"{path}: {error}") from None
        include = table.get("include", [])
        pending += [ROOT / name for name in ([include] if isinstance(include, str) else include)]
        rows += [row for row in table.get("spec", []) if row.get("figure") == figure]
    if len(rows) != 1 or key not in rows[0]:
        raise PlotError(f"{config}: {len(rows)} spec rows judge {figure}, or none has {key}")
    return rows[0][key]


def footnote(figure, text, commit):
    lines = textwrap.wrap(f"{text}. Run by make plots at commit {commit}, commands in doc/plots.txt.", 115)
    figure.text(0.01, 0.015, "\n".join(lines), fontsize=6.5, color="0.3", va="bottom")


def save(figure, name):
    path = DOC / name
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    return path


# Trip error

def read_trip(run):
    if run.samples:
        raise PlotError("the trip error plot is of runs without mismatch, not of samples")
    names = [f"trip_error{channel}_lsb" for channel in range(CHANNELS)]
    errors = {}
    for corner, folder in run.run_folders().items():
        found = figures(folder / "post.log", names)
        errors[corner] = [found[name] for name in names]
    schematic = sorted(set(BLOCKS) & set(run.schematic_cells()))
    if schematic:
        raise PlotError(f"fast ran the schematic of {', '.join(schematic)}, not the extraction")
    return errors, limit(run.config, "fast.trip_error_lsb", "max")


def draw_trip(run, errors, bound, commit):
    figure, axes = plt.subplots(figsize=SIZE)
    figure.subplots_adjust(left=0.11, right=0.97, top=0.92, bottom=0.27)
    width = 0.8 / len(errors)
    for index, (corner, values) in enumerate(errors.items()):
        offsets = [channel + (index - (len(errors) - 1) / 2) * width for channel in range(CHANNELS)]
        axes.bar(offsets, values, width, label=f"corner {corner}")
    for sign in (1, -1):
        axes.axhline(sign * bound, color="tab:red", linestyle="--", linewidth=1)
    axes.axhline(0, color="black", linewidth=0.6)
    axes.text(CHANNELS - 0.55, bound, f"limit \u00b1{bound:g} LSB", color="tab:red", fontsize=7,
              ha="right", va="bottom")
    axes.set_xticks(range(CHANNELS), [f"channel {channel}" for channel in range(CHANNELS)])
    axes.set_ylabel("trip error (LSB)")
    axes.set_ylim(-1.25 * bound, 1.25 * bound)
    axes.set_title("Trip error of each channel from the comparator's inputs", fontsize=9)
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.08), ncols=len(errors), frameon=False)
    axes.grid(axis="y", linewidth=0.3)
    footnote(figure, f"fast bench on transistors, every block extracted; corners "
             f"{', '.join(run.corners)}; no mismatch", commit)
    return save(figure, "trip_error.png")


# DNL

def read_dnl(run):
    if not run.samples:
        raise PlotError("the DNL plot is of mismatch samples, and dnl ran none")
    curves = {}
    for name, folder in run.run_folders().items():
        printed = figures(folder / "command.log", ["dnl_lsb"])["dnl_lsb"]
        try:
            found, per_code = dnl_measure.judge(dnl_measure.read(folder / "transfer.txt"))
        except dnl_measure.TransferError as error:
            raise PlotError(f"{folder}: {error}") from None
        # the bench prints six digits; a different value means another transfer
        if not math.isclose(found["dnl_lsb"], printed, rel_tol=1e-5, abs_tol=1e-6):
            raise PlotError(f"{folder}: DNL {found['dnl_lsb']:.6g} LSB from transfer.txt, "
                            f"{printed:.6g} LSB in command.log")
        curves[name] = per_code
    return curves, limit(run.config, "dnl.dnl_lsb", "max")


def draw_dnl(run, curves, bound, commit):
    figure, axes = plt.subplots(figsize=SIZE)
    figure.subplots_adjust(left=0.11, right=0.97, top=0.92, bottom=0.2)
    for per_code in curves.values():
        codes = sorted(per_code)
        axes.plot(codes, [per_code[code] for code in codes], linewidth=0.5, alpha=0.45, color="tab:blue")
    for sign in (1, -1):
        axes.axhline(sign * bound, color="tab:red", linestyle="--", linewidth=1)
    axes.axhline(0, color="black", linewidth=0.6)
    axes.text(254, bound, f"limit \u00b1{bound:g} LSB", color="tab:red", fontsize=7, ha="right", va="bottom")
    worst = max(max(abs(value) for value in per_code.values()) for per_code in curves.values())
    axes.set_xlim(0, 256)
    axes.set_xticks(range(0, 257, 32))
    axes.set_ylim(-1.2 * bound, 1.2 * bound)
    axes.set_xlabel("code")
    axes.set_ylabel("DNL (LSB)")
    axes.set_title(f"DNL of {len(curves)} mismatch samples overlaid, worst {worst:.3f} LSB", fontsize=9)
    axes.grid(linewidth=0.3)
    footnote(figure, f"dnl bench: model with the schematic DAC's capacitances of each sample; "
             f"{len(curves)} mismatch samples at {', '.join(run.corners)}; 0.01 LSB ramp", commit)
    return save(figure, "dnl.png")


# False trips

def read_glitch(run):
    # A share prints to four decimals, so 0.0000 means no flag only while one
    # flag in all the counted decisions still prints as 0.0001 or more.
    if 1 / (DECISIONS - WARM_UP) < 5e-5:
        raise PlotError(f"one flag in {DECISIONS - WARM_UP} decisions would print as 0.0000")
    folders = run.run_folders()
    if len(folders) != 1:
        raise PlotError(f"glitch ran {len(folders)} times, not once")
    path = next(iter(folders.values())) / "command.log"
    lines = read_text(path).splitlines()
    phases = {}
    denominators = set()
    for line in lines:
        if not line.startswith("phase "):
            continue
        match = PHASE_LINE.match(line.strip())
        if not match:
            raise PlotError(f"{path}: cannot read {line!r}")
        try:
            shares = (float(match[3]), float(match[4]))
        except ValueError:
            raise PlotError(f"{path}: cannot read {line!r}") from None
        if not all(0 <= share <= 1 for share in shares) or int(match[1]) in phases:
            raise PlotError(f"{path}: {line!r} is out of range or repeated")
        phases[int(match[1])] = shares
        denominators.add(int(match[2]))
    if len(denominators) != 1 or sorted(phases) != list(range(next(iter(denominators)))):
        raise PlotError(f"{path}: the phase lines do not cover one turn exactly once")
    found = figures(path, ["fixed_probability", "random_probability", "ratio"])
    bound = any(line.startswith("glitch: no false trip under random sampling") for line in lines)
    return phases, next(iter(denominators)), found, bound, limit(run.config, "glitch.ratio", "min")


def draw_glitch(run, phases, turn, found, bound, goal, commit):
    counted = DECISIONS - WARM_UP
    floor = 1 / counted
    figure, axes = plt.subplots(figsize=SIZE)
    figure.subplots_adjust(left=0.11, right=0.97, top=0.92, bottom=0.31)
    positions = [phase / turn for phase in sorted(phases)]
    # the two series sit a little apart so that their markers at the floor both show
    series = [("fixed", 0, "tab:red", "o", -0.006), ("random", 1, "tab:blue", "s", 0.006)]
    drawn_floor = False
    for label, index, colour, marker, shift in series:
        values = [phases[phase][index] for phase in sorted(phases)]
        seen = [(x + shift, value) for x, value in zip(positions, values) if value > 0]
        unseen = [x + shift for x, value in zip(positions, values) if value == 0]
        if seen:
            axes.plot(*zip(*seen), marker=marker, linestyle="none", color=colour, markersize=4,
                      label=f"{label} instant")
        if unseen:
            axes.plot(unseen, [floor] * len(unseen), marker="v", linestyle="none", markerfacecolor="none",
                      color=colour, markersize=5, label=f"{label}, none flagged")
            drawn_floor = True
    mean_random = "random, mean (bound)" if bound else "random, mean"
    axes.axhline(found["fixed_probability"], color="tab:red", linestyle="--", linewidth=0.8, label="fixed, mean")
    axes.axhline(found["random_probability"], color="tab:blue", linestyle="--", linewidth=0.8, label=mean_random)
    if drawn_floor:
        axes.axhline(floor, color="0.5", linestyle=":", linewidth=0.8, label=f"1 in {counted}")
    axes.set_yscale("log")
    low = min([floor] + [value for shares in phases.values() for value in shares if value > 0])
    axes.set_ylim(low / 3, 1.5)
    axes.set_xlim(-0.04, 1.0)
    axes.set_xlabel("phase of the disturbance (turns)")
    axes.set_ylabel("decisions flagged (probability)")
    relation = "at least " if bound else ""
    axes.set_title(f"False trips, fixed-instant over random sampling {relation}{found['ratio']:.3g} times "
                   f"(goal at least {goal:g})", fontsize=9)
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.13), ncols=3, frameon=False)
    axes.grid(linewidth=0.3, which="major")
    footnote(figure, f"glitch bench: model with parameters measured at {', '.join(run.corners)}; "
             f"{counted} decisions a phase", commit)
    return save(figure, "false_trips.png")


# Window hysteresis

WINDOW_CODES = (40, 52)
WINDOW_HYSTERESIS = 3
WINDOW_RATIO = 20
TRACE_LINE = re.compile(r"^sweep trace (\S+) ([01]) ([01]) ([01])$")


def read_window(run):
    """The sweep's trace from the window bench's log: divided input in LSB, under, over and flag after each decision."""
    folders = run.run_folders()
    if len(folders) != 1:
        raise PlotError(f"the window plot is of one logic run, and {len(folders)} ran")
    trace = []
    for line in read_text(next(iter(folders.values())) / "window_bench.log").splitlines():
        if not line.startswith("sweep trace"):
            continue
        match = TRACE_LINE.match(line.strip())
        if not match:
            raise PlotError(f"cannot read the sweep's line {line!r}")
        trace.append((float(match[1]), int(match[2]), int(match[3]), int(match[4])))
    if len(trace) < 100:
        raise PlotError(f"the window bench's log holds {len(trace)} decisions of the sweep")
    # from the decision where both flags have left their reset value
    cleared = [index for index, (_, under, over, _) in enumerate(trace) if not under and not over]
    if not cleared:
        raise PlotError("the sweep never clears both flags")
    return (trace[cleared[0]:],)


def draw_window(run, trace, commit):
    lsb = 0.9 / 256
    figure, axes = plt.subplots(figsize=SIZE)
    figure.subplots_adjust(left=0.11, right=0.97, top=0.92, bottom=0.25)
    rails = [WINDOW_RATIO * lsb * position for position, *_ in trace]
    for index, (name, offset) in enumerate((("under", 3.0), ("over", 1.5), ("flag", 0.0))):
        levels = [offset + values[index + 1] for values in trace]
        axes.plot(rails, levels, linewidth=1.2, label=name)
    low, high = WINDOW_CODES
    for code, text in ((low, "undervoltage code"), (low + WINDOW_HYSTERESIS, "moved while under"),
                       (high - WINDOW_HYSTERESIS, "moved while over"), (high, "overvoltage code")):
        rail = WINDOW_RATIO * lsb * code
        axes.axvline(rail, color="0.5", linestyle="--", linewidth=0.7)
        axes.text(rail, 4.15, f"{text}\n{code}", fontsize=6, ha="center", va="bottom", color="0.3")
    axes.set_yticks([0, 1, 1.5, 2.5, 3, 4], ["flag 0", "flag 1", "over 0", "over 1", "under 0", "under 1"])
    axes.set_ylim(-0.3, 4.9)
    axes.set_xlabel("rail0 (V), divided 1:20")
    axes.set_title("Window flags of a rail swept down and back up", fontsize=9)
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.12), ncols=3, frameon=False)
    axes.grid(axis="x", linewidth=0.3)
    footnote(figure, f"logic bench, window sweep: model with parameters measured at typical, codes {low} and "
             f"{high}, hysteresis {WINDOW_HYSTERESIS}, each level held for 10 decisions, from the decision where "
             f"both flags have cleared from reset", commit)
    return save(figure, "window_hysteresis.png")


def main(argv):
    if len(argv) != 1:
        print("usage: plots.py RUNS (the folder of make plots' runs)", file=sys.stderr)
        return 2
    runs = Path(argv[0]).resolve()
    try:
        commit = read_text(runs / "commit").strip()
        if not commit:
            raise PlotError(f"{runs / 'commit'} is empty")
        fast, dnl, glitch, logic = Run(runs, "fast"), Run(runs, "dnl"), Run(runs, "glitch"), Run(runs, "logic")
        trip = read_trip(fast)
        curves = read_dnl(dnl)
        false_trips = read_glitch(glitch)
        window = read_window(logic)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    drawn = [
        (draw_trip(fast, *trip, commit), fast),
        (draw_dnl(dnl, *curves, commit), dnl),
        (draw_glitch(glitch, *false_trips, commit), glitch),
        (draw_window(logic, *window, commit), logic),
    ]
    lines = [f"The plots of the datasheet, drawn by doc/plots.py from `make plots` at commit {commit}.", ""]
    for path, run in drawn:
        lines += [path.relative_to(ROOT).as_posix(), f"    {run.command}", f"    signoff exited with {run.status}"]
    lines += ["", "The layout images doc/*_layout.png are drawn by `make layout-image`, not by this target."]
    (DOC / "plots.txt").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
