"""Runs of the SystemVerilog models in Icarus or Verilator, and the figures read from them."""

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np


class ModelError(RuntimeError):
    pass


VERILATOR_MAKE = "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O1"


def sources(root, logic=True):
    """The models, the package first, and the logic where the top needs it."""
    root = Path(root)
    package = root / "model" / "diavern_pkg.sv"
    files = [package] + sorted(path for path in (root / "model").glob("*.sv") if path != package)
    if logic:
        files += sorted((root / "rtl").glob("*.sv"))
    missing = [str(path) for path in files if not path.exists()]
    if missing or len(files) < 2:
        raise ModelError(f"model sources missing: {', '.join(missing) or 'model/'}")
    return files


def build(root, top, folder, simulator="icarus", logic=True, bench=None):
    """Compile benches/model/TOP.sv (or the file bench) with the models; returns the command
    that runs it."""
    folder = Path(folder)
    bench = Path(bench) if bench else Path(root) / "benches" / "model" / f"{top}.sv"
    if not bench.exists():
        raise ModelError(f"{bench} is missing")
    files = [str(path) for path in sources(root, logic)] + [str(bench)]
    log = folder / f"{top}_build.log"
    if simulator == "icarus":
        tool = shutil.which("iverilog")
        if tool is None:
            raise ModelError("iverilog not found")
        output = folder / f"{top}.vvp"
        command = [tool, "-g2012", "-s", top, "-o", str(output)] + files
        result = [shutil.which("vvp") or "vvp", "-n", str(output)]
    elif simulator == "verilator":
        tool = shutil.which("verilator")
        if tool is None:
            raise ModelError("verilator not found")
        work = folder / f"obj_{top}"
        output = work / top
        command = [tool, "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "--top-module", top,
                   "-Mdir", str(work), "-o", top, "-MAKEFLAGS", VERILATOR_MAKE] + files
        result = [str(output)]
    else:
        raise ModelError(f"unknown simulator {simulator}")
    if output.exists():
        output.unlink()
    with open(log, "w") as out:
        proc = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              env=dict(os.environ, TMPDIR="/tmp"))
    if proc.returncode != 0 or not output.exists():
        raise ModelError(f"{top} did not compile, see {log}")
    return result


def run(command, plusargs, folder, name):
    """Run a compiled top with its plusargs; a fatal message or a non-zero exit fails."""
    folder = Path(folder)
    log = folder / f"{name}.log"
    arguments = [f"+{key}={value}" for key, value in plusargs.items()]
    with open(log, "w") as out:
        proc = subprocess.run(command + arguments, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    fatal = [line for line in text.splitlines() if "FATAL" in line or "%Fatal" in line or "%Error" in line]
    if proc.returncode != 0 or fatal:
        raise ModelError(f"{name} failed ({proc.returncode}): " + "; ".join(fatal[:3]))
    return text


def records(text, tag):
    """The fields after tag of every line that starts with it."""
    return [line.split()[1:] for line in text.splitlines() if line.split()[:1] == [tag]]


def record(text, tag):
    rows = records(text, tag)
    if len(rows) != 1:
        raise ModelError(f"expected one '{tag}' line, found {len(rows)}")
    return rows[0]


def edges(text):
    """Rising edge times in s at the PFD inputs from a step run's 'ref' and 'fb' lines."""
    reference = np.array([float(row[0]) for row in records(text, "ref")]) * 1e-12
    feedback = np.array([float(row[0]) for row in records(text, "fb")]) * 1e-12
    if reference.size < 2 or feedback.size < 2:
        raise ModelError("the step run printed too few edges")
    return reference, feedback


def search_deviation(samples, ends, trial):
    """Largest |vctrl - vpre| over the counting window of every search trial.

    samples holds (time, vctrl, vpre) rows of the preset and search; ends holds the time at
    which each trial ends (each band change in the search, and the release); each window
    is the trial time before its end."""
    samples = np.asarray(samples, dtype=float)
    ends = np.asarray(ends, dtype=float)
    if samples.ndim != 2 or samples.shape[1] != 3 or samples.shape[0] == 0:
        raise ModelError("no search samples")
    if ends.size == 0 or not trial > 0:
        raise ModelError("no search trial")
    worst = None
    for end in ends:
        inside = (samples[:, 0] > end - trial) & (samples[:, 0] <= end)
        if np.count_nonzero(inside) < 0.5 * trial / np.median(np.diff(samples[:, 0])):
            raise ModelError(f"the trial ending at {end:.4g} s has too few samples")
        deviation = float(np.max(np.abs(samples[inside, 1] - samples[inside, 2])))
        worst = deviation if worst is None else max(worst, deviation)
    return worst


def settled_index(errors, initial, share=0.05, tail=5):
    """First cycle from which the phase error stays within share of the initial error of its
    final value (the mean of the last tail cycles)."""
    errors = np.asarray(errors, dtype=float)
    if errors.size <= tail or not np.all(np.isfinite(errors)) or initial == 0:
        raise ModelError("too few phase errors, or no initial error")
    final = np.mean(errors[-tail:])
    outside = np.nonzero(np.abs(errors - final) > share * abs(initial))[0]
    if outside.size == 0:
        return 0
    if outside[-1] >= errors.size - tail:
        raise ModelError("the phase error has not settled by the end of the run")
    return int(outside[-1] + 1)


def step_error(transistor, model, share=0.05, tail=5):
    """Largest difference of the two phase-error trajectories, cycle by cycle from the release
    until the transistor loop has settled, as a percentage of the initial phase error.

    Both start at the first reference edge after the release; the model must cover every
    cycle that is compared."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.ndim != 1 or model.ndim != 1 or not np.all(np.isfinite(model)):
        raise ModelError("phase errors must be finite 1-D arrays")
    initial = transistor[0]
    last = settled_index(transistor, initial, share, tail)
    if model.size <= last:
        raise ModelError(f"the model gives {model.size} cycles, {last + 1} are compared")
    difference = np.abs(model[:last + 1] - transistor[:last + 1])
    return 100.0 * float(np.max(difference)) / abs(initial), last
