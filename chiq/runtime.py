import argparse
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "signoff"


class RunTimeError(RuntimeError):
    pass


def run_minutes(folder):
    """Minutes from a run's command file, written as it starts, to the last file it wrote."""
    commands = list(folder.glob("*.cmd"))
    if not commands:
        raise RunTimeError(f"{folder} holds no command file")
    written = [path for path in folder.iterdir() if path.is_file() and path.suffix != ".cmd"]
    if not written:
        raise RunTimeError(f"{folder} holds nothing that its run wrote")
    start = min(path.stat().st_mtime for path in commands)
    end = max(path.stat().st_mtime for path in written)
    if end < start:
        raise RunTimeError(f"{folder} ends before it starts")
    return (end - start) / 60


def bench_minutes(top):
    """Run minutes of every bench under a sign-off run's folder, summed over its corners and samples.

    A run folder spec/BENCH/POINT holds a command file. A run inside a planted fault's copy, under
    faults/NAME/run/spec, counts under that fault."""
    totals = defaultdict(float)
    counts = defaultdict(int)
    for folder in sorted({command.parent for command in top.rglob("*.cmd")}):
        parts = folder.relative_to(top).parts
        if len(parts) < 3 or parts[-3] != "spec":
            continue
        bench = parts[-2]
        if parts[0] == "faults" and len(parts) == 6:
            bench = f"{bench}, fault {parts[1]}"
        elif len(parts) != 3:
            raise RunTimeError(f"{folder} is not a run folder of a bench or of a fault")
        totals[bench] += run_minutes(folder)
        counts[bench] += 1
    if not totals:
        raise RunTimeError(f"no bench runs under {top}")
    return dict(totals), dict(counts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="run minutes of each bench of the last sign-off runs")
    parser.add_argument("configs", nargs="+", help="names of the run folders under build/signoff")
    arguments = parser.parse_args(argv)
    try:
        rows = []
        for config in arguments.configs:
            totals, counts = bench_minutes(RUNS / config)
            rows += [(minutes, config, bench, counts[bench]) for bench, minutes in totals.items()]
    except (OSError, RunTimeError) as error:
        print(f"runtime: {error}", file=sys.stderr)
        return 1
    for minutes, config, bench, count in sorted(rows, reverse=True):
        print(f"{config:10s} {bench:40s} {count:3d} runs {minutes:7.1f} min")
    print(f"{'':10s} {'all':40s} {sum(row[3] for row in rows):3d} runs {sum(row[0] for row in rows):7.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
