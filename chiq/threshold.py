import argparse
import os
import re
import sys

TRIAL_LINE = re.compile(r"^trial\s+charge_fc=(\S+)\s+pumped=(\S+)\s*$")


class TrialError(ValueError):
    pass


def parse_trials(text):
    trials = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith("trial"):
            continue
        match = TRIAL_LINE.match(line)
        if not match:
            raise TrialError(f"line {number}: cannot read {line!r}")
        try:
            charge, pumped = float(match.group(1)), int(float(match.group(2)))
        except ValueError as error:
            raise TrialError(f"line {number}: {error}") from None
        if pumped not in (0, 1) or charge != charge:
            raise TrialError(f"line {number}: {line!r}")
        trials.append((charge, pumped))
    if not trials:
        raise TrialError("no trial lines")
    return trials


def threshold(trials, resolution_fc):
    fired = [charge for charge, pumped in trials if pumped]
    held = [charge for charge, pumped in trials if not pumped]
    if not fired or not held:
        raise TrialError("the trials do not bracket the threshold")
    lowest_fired, highest_held = min(fired), max(held)
    if highest_held >= lowest_fired:
        raise TrialError(f"{highest_held:.4g} fC held but {lowest_fired:.4g} fC pumped")
    if lowest_fired - highest_held > resolution_fc * (1 + 1e-6):
        raise TrialError(f"bracket {highest_held:.4g} to {lowest_fired:.4g} fC is wider than {resolution_fc} fC")
    return lowest_fired


def main(argv=None):
    parser = argparse.ArgumentParser(description="pump threshold from a bisection log")
    parser.add_argument("--log", help="run log, default $SIGNOFF_DIR/run.log")
    parser.add_argument("--resolution", type=float, default=0.05, help="fC")
    arguments = parser.parse_args(argv)
    path = arguments.log or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path) as handle:
            value = threshold(parse_trials(handle.read()), arguments.resolution)
    except (OSError, TrialError) as error:
        print(f"threshold: {error}", file=sys.stderr)
        return 1
    print(f"threshold_fc = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
