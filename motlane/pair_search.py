"""Pair search bench: benches/pair_sparam.sp with the sign-off header, run again under other solver settings when an operating point fails."""

import argparse
import os
import sys
from pathlib import Path

from motlane import sim

DECK = sim.ROOT / "benches" / "pair_sparam.sp"
# A cold operating point of the pair fails at one point under one way of solving and converges under
# another, and ngspice then reports an error that voids the run or the deck prints no figure, so the deck
# is run again with the settings that follow every reset in it replaced: direct Newton first on KLU, then
# gmin stepping alone and direct Newton first on Sparse. The figures do not depend on the way (same
# operating point).
ALTERNATIVES = [
    ["option klu", "optran 1 1 1 10n 20u 0", "option itl2=100"],
    ["optran 0 1 1 10n 20u 0", "option itl2=200", "option gminfactor=3"],
    ["optran 1 1 1 10n 20u 0", "option itl2=100"],
]


class SearchError(Exception):
    pass


def deck(folder, settings=None):
    """The deck with the sign-off header and the pair's netlist, with settings in place of the deck's own."""
    text = DECK.read_text()
    title, body = text.split("\n", 1)
    if ".include ../spice/pair_core.spice" not in body:
        raise SearchError(f"{DECK} no longer includes ../spice/pair_core.spice")
    body = body.replace(".include ../spice/pair_core.spice", "")
    if settings is not None:
        lines = body.split("\n")
        result = []
        index = 0
        changed = 0
        while index < len(lines):
            result.append(lines[index])
            if lines[index].strip() == "reset":
                indent = lines[index][:len(lines[index]) - len(lines[index].lstrip())]
                index += 1
                start = index
                while index < len(lines) and lines[index].strip().startswith(("optran ", "option ")):
                    index += 1
                if index == start:
                    raise SearchError(f"{DECK}: no solver settings after a reset")
                result += [indent + line for line in settings]
                changed += 1
                continue
            index += 1
        if not changed:
            raise SearchError(f"{DECK}: no reset")
        body = "\n".join(result)
    return sim.bench_head("* " + title, folder, "pair_core.spice") + body


def run(folder, prefix="search"):
    """The deck's printed figures, from the first way of solving that gives them."""
    folder = Path(folder)
    failures = []
    for attempt, settings in enumerate([None] + ALTERNATIVES):
        name = prefix if attempt == 0 else f"{prefix}_{attempt}"
        try:
            output = sim.run(deck(folder, settings), folder, name)
        except sim.SimulationError as error:
            failures.append(str(error))
            continue
        values = sim.parse(output)
        if "code_a" not in values:
            failures.append(f"{folder / name}.log: no figures")
            continue
        return output, values, attempt
    raise SearchError("every way of solving failed: " + "; ".join(failures))


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=__doc__.splitlines()[0],
        epilog="signoff runs the bench and sets $SIGNOFF_HEADER and $SIGNOFF_NETLIST. The run folder is "
               "$SIGNOFF_DIR, or build/pair_search if it is not set.")
    parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/pair_search"))
    try:
        _, values, attempt = run(folder)
    except (SearchError, sim.SimulationError) as error:
        print(f"pair search failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"solver_attempt = {attempt}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
