import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kotsa import design, devices, equations, spice, specification

ROOT = Path(__file__).resolve().parent.parent
RESULT_LINE = re.compile(r"^(?P<bench>\w+) (?P<where>[^:]+): (?P<items>.+)$")
# signoff sim shortens a long line of figures to its first few and "and N more"
MORE = re.compile(r" and \d+ more$")
RANGE = re.compile(r"[-+0-9.eE]+\.\.[-+0-9.eE]+")
LOG_FIGURE = re.compile(r"^(?P<name>\w+)\s*=\s*(?P<value>[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
# a Monte Carlo prints a summary line under this suffix, and sample_figures reads each sample's log
MISMATCH = " mismatch"
SAMPLE_RUN = re.compile(r"_sample_(\d+)$")
# signoff sim would otherwise take every core
JOBS = 2


def bench_figures(output, bench):
    """{where: {figure: value or None}} from the lines that `signoff sim` prints for one bench. A bench
    whose rows all have a Monte Carlo prints only its summary lines, and gives {}; sample_figures
    reads its samples."""
    found, sampled = {}, False
    for line in output.splitlines():
        match = RESULT_LINE.match(line.strip())
        if not match or match["bench"] != bench:
            continue
        if match["where"].strip().endswith(MISMATCH):
            sampled = True
            continue
        figures = {}
        for item in MORE.sub("", match["items"]).split(", "):
            name, _, text = item.partition("=")
            if not name or not text:
                raise ValueError(f"unreadable figure {item!r} in {line!r}")
            # a figure printed more than once in a run shows as its range, and the run's log gives each value
            if RANGE.fullmatch(text.strip()):
                continue
            figures[name.strip()] = None if text.strip() == "none" else float(text)
        found[match["where"].strip()] = figures
    if not found and not sampled:
        raise ValueError(f"signoff sim printed no figures for the bench {bench!r}")
    return found


def log_figures(path):
    """{figure: value} of every "name = number" line in a run's log, the last one of a name kept."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no run log {path}")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = LOG_FIGURE.match(line.strip())
        if match:
            figures[match["name"]] = float(match["value"])
    if not figures:
        raise ValueError(f"{path} holds no figure")
    return figures


def sample_figures(runs, bench, where):
    """log_figures of each mismatch sample of one condition of a bench, in the order of the samples."""
    folder = Path(runs) / "spec" / bench
    prefix = where.replace(" vex=", "_vex_")
    logs = {int(SAMPLE_RUN.search(path.parent.name)[1]): path
            for path in folder.glob(f"{prefix}_sample_*/run.log") if SAMPLE_RUN.search(path.parent.name)}
    if not logs:
        raise ValueError(f"no mismatch samples of {bench} at {where} under {folder}")
    return [log_figures(logs[index]) for index in sorted(logs)]


# runs of the committed benches and cells, kept for the whole session so that no bench corner runs twice
RUNS = {}
# The latency bench's threshold sweep in 10 mV steps takes four fifths of each run. A test that reads
# only the latency runs a copy that sweeps in 100 mV steps, which leaves the latency the same to the
# last printed digit.
FINE_SWEEP = "dc vprobe_sense 0 1.2 10m"
COARSE_SWEEP = "dc vprobe_sense 0 1.2 100m"


def latency_only_decks():
    """decks for simulate_bench: the latency bench with its threshold swept in 100 mV steps."""
    text = (ROOT / "benches" / "latency.sp").read_text()
    if text.count(FINE_SWEEP) != 1:
        pytest.fail(f"benches/latency.sp no longer holds the line {FINE_SWEEP!r} once")
    return {"latency.sp": text.replace(FINE_SWEEP, COARSE_SWEEP)}


# The dead-time bench prints its dead time from the first run, before the later cases, which take
# three quarters of a run. A test that reads only the dead time runs a copy that skips them.
LATER_CASES = "set in_window = $&in_window"


def dead_time_only_decks():
    """decks for simulate_bench: the dead-time bench without its later cases, which print failing."""
    text = (ROOT / "benches" / "deadtime.sp").read_text()
    if text.count(LATER_CASES) != 1:
        pytest.fail(f"benches/deadtime.sp no longer holds the line {LATER_CASES!r} once")
    return {"deadtime.sp": text.replace(LATER_CASES, "set in_window = 0")}


def simulate_bench(folder, bench, corner, netlists=None, at=None, may_miss=False, timeout=300, decks=None,
                   samples=None):
    """Run `signoff sim` on the schematic in a copy of the project's configuration, benches and cells,
    with any cell netlists replaced by netlists ({cell: text}) and any bench decks by decks ({file name
    in benches/: text}); returns bench_figures of its output, with
    every figure of each run's log added, since the printed line shortens a long list. The runs and
    spec/values.csv go under folder/runs. signoff sim exits 1 when a row is missed, which may_miss
    accepts. samples = 0 leaves out the Monte Carlo of a row that has one."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    key = None if netlists or decks else (bench, corner, at, samples)
    folder = Path(folder)
    if key in RUNS:
        found, missed, runs = RUNS[key]
        if missed and not may_miss:
            pytest.fail(f"signoff sim of {bench} at {corner} missed a row:\n{missed}")
        # callers that read the run's files find them under their own folder
        if runs != folder / "runs":
            shutil.copytree(runs, folder / "runs", dirs_exist_ok=True)
        return found
    for part in ("signoff", "benches", "cells"):
        shutil.copytree(ROOT / part, folder / part)
    for cell, text in (netlists or {}).items():
        (folder / "cells" / f"{cell}.spice").write_text(text)
    for name, text in (decks or {}).items():
        (folder / "benches" / name).write_text(text)
    runs = folder / "runs"
    command = ["signoff", "sim", "-j", str(JOBS), "signoff/quench_frontend.toml", bench, "--schematic",
               "--corner", corner, "--out", str(runs)]
    if at:
        command += ["--at", at]
    if samples is not None:
        command += ["--samples", str(samples)]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{' '.join(command)} ran past {timeout} s")
    output = result.stdout + result.stderr
    missed = result.returncode == 1 and re.search(r"^row \w+, missed", output, re.MULTILINE)
    if result.returncode != 0 and not (may_miss and missed):
        pytest.fail(f"{' '.join(command)} exited {result.returncode}:\n{output[-2000:]}")
    found = bench_figures(output, bench)
    for where, figures in found.items():
        run = where.replace(" vex=", "_vex_")
        for name, value in log_figures(runs / "spec" / bench / run / "run.log").items():
            figures.setdefault(name, value)
    if key:
        RUNS[key] = (found, output[-2000:] if missed else "", runs)
    return found


def model_section(process):
    """The model library's section for a process as deck lines, each include by its whole path. A .lib
    line makes ngspice read the files of every section of the library, about 3 s a run, so the tests'
    own decks take these lines instead."""
    library = spice.model_library()
    lines, inside = [], False
    for line in library.read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", process]:
            inside = True
        elif words[:2] == [".endl", process]:
            break
        elif inside and words[:1] == [".include"]:
            lines.append(f".include {library.parent / words[1]}")
        elif inside and line.strip() and not line.startswith("*"):
            lines.append(line)
    if not lines:
        raise ValueError(f"{library} has no section {process}")
    return "\n".join(lines)


def deck_defines(deck, names):
    """The define lines of a bench deck, so that a test runs the measures the bench runs; names must be
    among the functions they define."""
    lines = [line.strip() for line in Path(deck).read_text().splitlines() if line.strip().startswith("define ")]
    missing = set(names) - {line.split()[1].split("(")[0] for line in lines}
    assert not missing, f"{deck} defines no {', '.join(sorted(missing))}"
    return "\n".join(lines)


def deck_lines(deck, first, last):
    """A bench deck's own lines from the one that starts with first to the next one that starts with last."""
    lines = [line.strip() for line in Path(deck).read_text().splitlines()]
    begin = next((index for index, line in enumerate(lines) if line.startswith(first)), None)
    end = next((index for index, line in enumerate(lines) if begin is not None and index > begin
                and line.startswith(last)), None)
    assert begin is not None and end is not None, f"{deck} has no lines {first!r} to {last!r}"
    return "\n".join(lines[begin:end + 1])


def run_on_waves(folder, deck, names, waves, body, stop="10n", netlist=""):
    """figures that body prints after a run to stop of planted pwl sources ({node: wave}) and any
    netlist lines, with the define lines of the bench deck, which must define names."""
    sources = "\n".join(f"v{node} {node} 0 pwl({wave})\nr{node} {node} 0 1k" for node, wave in waves.items())
    text = f"""measures of {Path(deck).name}
{sources}
{netlist}
.control
{deck_defines(deck, names)}
tran 10p {stop} 0 50p
{body}
.endc
.end
"""
    return spice.figures(spice.run(text, folder))


def run_on_wave(folder, deck, names, wave, body):
    """run_on_waves for a 10 ns run of one planted source on the node wave."""
    return run_on_waves(folder, deck, names, {"wave": wave}, body)


def patched_copy(folder, patch):
    """folder holding copies of design/ and cells/ with a planted fault's patch applied; the patch
    must say that it is a deliberate test bug."""
    assert Path(patch).read_text().lower().startswith("deliberate test bug"), f"{patch} does not say what it is"
    folder = Path(folder)
    for part in ("design", "cells"):
        shutil.copytree(ROOT / part, folder / part)
    applied = subprocess.run(["patch", "-p1", "--fuzz=0", "-i", str(patch)], cwd=folder, capture_output=True,
                             text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return folder


def committed_circuit(wiring=None):
    """The equations' circuit of the committed design point, on the schematic that the benches
    simulate unless another wiring is given."""
    return equations.Circuit(devices.Tables(), design.load_block(ROOT / "design" / "quench_frontend.yaml"),
                             wiring=wiring or equations.Wiring.schematic())


def condition(corner, vex=None):
    return equations.Condition.of(specification.load().corners[corner], vex=vex)


def compare(simulated, predicted, what):
    """(simulated over predicted, a message naming both) for a bench figure set beside its equation."""
    value = simulated / predicted
    message = f"{what}: simulated {simulated:.4g}, predicted {predicted:.4g}, ratio {value:.3f}"
    print(message)
    return value, message
