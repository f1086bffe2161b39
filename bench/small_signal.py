# LOGBIR small-signal benches from a settled power-up

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ngspice  # noqa: E402
import post  # noqa: E402
from measure import MeasureError  # noqa: E402

BENCHES = ("loop", "psrr", "noise")
PARAMETERS = ("cool", "cload")

# Solve the small-signal operating point from the settled power-up
SETTLE = """save ref
set wr_singlescale
set wr_vecnames
option method=gear
tran 1u 2m 0 5u
wrdata {name}_settle.txt ref
wrnodev {name}_state.txt"""


def settled_run(runner, name, params):
    # Settle the power-up, keep its node voltages, and run the deck's small-signal analyses from them
    circuit, control = ngspice.split_deck(ngspice.ROOT / "bench" / f"{name}.spice")
    state = runner.seed(name, runner.deck(f"LOGBIR {name} settle", circuit, params, SETTLE.format(name=name)))
    runner.run(name, runner.deck(f"LOGBIR {name}", circuit + f"\n.include {state}", params, control))


def row_parameters():
    return {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in PARAMETERS if os.environ.get(f"SIGNOFF_{key.upper()}")}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        print(f"usage: small_signal.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    name = sys.argv[1]
    params = row_parameters()
    print(f"{name}: corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}, "
          + ", ".join(f"{key} {value}" for key, value in params.items()), flush=True)
    try:
        runner = ngspice.Runner(limit=2)
        settled_run(runner, name, params)
        post.BENCHES[name](runner.folder)
    except MeasureError as error:
        print(f"error: {name}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
