import argparse
import sys

from . import bench, measure

CORE = bench.Fixture(("benches/core.sp",), ("v(v1)", "v(v2)"))


def core(arguments):
    """The core alone: band trim on its own free run, then locked at 1.19, 1.22 and 1.25 GHz in."""
    code, _ = bench.trim(arguments.verbose, fixture=CORE)
    stop = bench.LOCKED_STOP
    states = []
    for f_in in bench.CHANNELS:
        waves, is_locked = bench.locked_at(f"core{f_in / 1e9:.2f}", code, f_in, stop, list(CORE.outputs), fixture=CORE)
        states.append(is_locked)
        if arguments.verbose:
            time, resonator = bench.differential(waves, CORE)
            swing = measure.swing(time, resonator, 2 * f_in, stop - 40e-9, stop) / 2
            print(f"channel {f_in / 1e9:.2f} GHz in: {'locked' if is_locked else 'not locked'}, "
                  f"{swing * 1e3:.0f} mV peak per resonator node", flush=True)
    bench.show("locked", int(all(states)))


def main():
    parser = argparse.ArgumentParser(description="Runs the core's bench in ngspice and prints its figures.")
    parser.add_argument("-v", "--verbose", action="store_true", help="print each run's figures too")
    arguments = parser.parse_args()
    return bench.guarded(core, arguments)


if __name__ == "__main__":
    sys.exit(main())
