#!/usr/bin/env python3
"""logic bench: the cases of benches/logic around the real-number models, and the reset test, in Icarus."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from diavern import logicbench  # noqa: E402

CASES = ROOT / "benches" / "logic"
OUTPUT_BITS = 347


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def sources(folder):
    """SystemVerilog files of a folder, packages first because Icarus wants them declared before use."""
    files = sorted(Path(folder).glob("*.sv"))
    if not files:
        raise BenchError(f"no SystemVerilog files in {folder}")
    return sorted(files, key=lambda path: not re.search(r"^\s*package\b", path.read_text(), re.M))


def compile_top(top, files, folder):
    image = folder / f"{top}.vvp"
    # the cases include their shared tasks from the bench folder
    command = ["iverilog", "-g2012", "-I", str(ROOT / "benches" / "logic"), "-o", str(image), "-s", top]
    command += [str(path) for path in files]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{top} does not compile:\n{result.stderr.strip()}")
    return image


def simulate(top, image, folder, plusargs):
    result = subprocess.run(["vvp", "-n", str(image)] + plusargs, capture_output=True, text=True, cwd=folder)
    log = result.stdout + result.stderr
    (folder / f"{top}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{top} stopped with exit code {result.returncode}:\n{log[-2000:]}")
    return log


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", help="run folder, default $SIGNOFF_DIR or build/dev/logic")
    parser.add_argument("--model", default=str(ROOT / "model"), help="folder of the real-number models")
    parser.add_argument("--loop-params", help="default MODEL/params_tt.txt")
    parser.add_argument("--monitor-params", help="default MODEL/monitor_params_tt.txt")
    parser.add_argument("--case", action="append", help="run only this case (name of its file), repeatable")
    args = parser.parse_args()

    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "dev" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    model = Path(args.model).resolve()
    loop_params = Path(args.loop_params or model / "params_tt.txt").resolve()
    monitor_params = Path(args.monitor_params or model / "monitor_params_tt.txt").resolve()
    for path in (loop_params, monitor_params):
        if not path.is_file():
            raise BenchError(f"no parameter file {path}")
    plusargs = [f"+loop_params={loop_params}", f"+monitor_params={monitor_params}"]

    rtl = sources(ROOT / "rtl")
    shared = rtl + sources(model) + [CASES / "harness.sv"]
    cases = sorted(CASES.glob("case_*.sv"))
    if args.case:
        wanted = {name.removesuffix(".sv") for name in args.case}
        cases = [path for path in cases if path.stem in wanted]
        if len(cases) != len(wanted):
            raise BenchError(f"unknown case among {sorted(wanted)}")
    if not cases:
        raise BenchError(f"no case files in {CASES}")

    start = cpu_seconds()
    failures = 0
    for path in cases:
        before = cpu_seconds()
        image = compile_top(path.stem, shared + [path], folder)
        count = logicbench.case_failures(path.stem, simulate(path.stem, image, folder, plusargs))
        failures += count
        print(f"{path.stem}: {count} failed checks, {cpu_seconds() - before:.1f} CPU-s")

    image = compile_top("reset_test", rtl + [CASES / "reset_test.sv"], folder)
    unknown = logicbench.reset_unknown(simulate("reset_test", image, folder, []), OUTPUT_BITS)

    print(f"failures = {failures}")
    print(f"reset_unknown_outputs = {unknown}")
    print(f"cases = {len(cases)}")
    print(f"cpu_s = {cpu_seconds() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, logicbench.LogicBenchError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
