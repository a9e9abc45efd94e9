"""Elapsed time of every run folder of a sign-off run, by bench.

    python3 -m motlane.run_times SPEC

SPEC is the spec folder of a run (build/signoff/NAME/spec). A run's time is from its first command file
(*.cmd) to the last file that it wrote, which is close to its CPU time because every run is one thread.
"""

import argparse
import sys
from pathlib import Path

from .command_line import operand


class TimesError(Exception):
    pass


def run_times(spec):
    spec = Path(spec)
    if not spec.is_dir():
        raise TimesError(f"{spec} is not a folder")
    times = {}
    for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        commands = list(folder.glob("*.cmd"))
        files = [path for path in folder.rglob("*") if path.is_file()]
        if not commands:
            continue
        start = min(path.stat().st_mtime for path in commands)
        end = max(path.stat().st_mtime for path in files)
        times.setdefault(folder.parent.name, []).append(end - start)
    if not times:
        raise TimesError(f"{spec} holds no run folder with a command file")
    return times


def report(times):
    lines = ["bench | runs | mean_s | longest_s | sum_min"]
    total = 0.0
    for bench, values in sorted(times.items(), key=lambda item: -sum(item[1])):
        total += sum(values)
        lines.append(f"{bench} | {len(values)} | {sum(values) / len(values):.1f} | {max(values):.1f} | "
                     f"{sum(values) / 60:.1f}")
    lines.append(f"all runs | {sum(len(values) for values in times.values())} | | | {total / 60:.1f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", type=operand, help="spec folder of a sign-off run")
    args = parser.parse_args(argv)
    try:
        sys.stdout.write(report(run_times(args.spec)))
    except (TimesError, OSError) as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
