import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "ctrl"
SOURCES = [ROOT / "rtl" / "chiq_ctrl.sv"]
TOPLEVEL = "chiq_ctrl"
MODULE = "controller_bench"
COUNTS = "bench_counts.txt"
FIGURES = ("failures", "checks", "unknown_outputs")
COUNT_LINE = re.compile(r"^(\w+)\s*=\s*(\d+)$")


class LogicError(RuntimeError):
    pass


def parse_counts(text):
    counts = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        match = COUNT_LINE.match(line)
        if not match or match.group(1) not in FIGURES:
            raise LogicError(f"line {number}: cannot read {line!r}")
        name, value = match.group(1), int(match.group(2))
        if name in counts:
            raise LogicError(f"line {number}: {name} given twice")
        counts[name] = value
    missing = [name for name in FIGURES if name not in counts]
    if missing:
        raise LogicError(f"no {', '.join(missing)} in the bench's counts")
    if counts["checks"] == 0:
        raise LogicError("the bench counted no checks")
    if counts["failures"] > counts["checks"]:
        raise LogicError(f"{counts['failures']} failures in {counts['checks']} checks")
    return counts


def simulate(folder):
    from cocotb_tools.runner import get_runner

    # the runner hands this path to the simulator's Python
    for path in (ROOT, BENCH):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))

    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel=TOPLEVEL, build_dir=folder / "sim_build", build_args=["-Wall"],
                 always=True, log_file=folder / "build.log")
    runner.test(test_module=MODULE, hdl_toplevel=TOPLEVEL, build_dir=folder / "sim_build", test_dir=folder,
                log_file=folder / "bench.log")


def run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    counts = folder / COUNTS
    counts.unlink(missing_ok=True)

    # a failing check also fails the cocotb test, so only the counts say whether the bench finished
    try:
        simulate(folder)
    except (SystemExit, ImportError, OSError, RuntimeError, ValueError) as error:
        if not counts.exists():
            raise LogicError(f"the simulation did not run through ({error}), logs in {folder}") from None

    try:
        return parse_counts(counts.read_text())
    except OSError:
        raise LogicError(f"the bench did not finish, no {counts}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="controller bench and reset test in Icarus")
    parser.add_argument("--folder", help="work folder, default $SIGNOFF_DIR or build/work/logic")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / "logic")
    try:
        counts = run(folder.resolve())
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {counts[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
