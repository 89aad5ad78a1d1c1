import argparse
import math
import sys

from . import bench, measure

F_IN = 1.22e9
GATES = ("v(gp)", "v(gn)")
FIXTURE = bench.Fixture(("benches/inbias.sp",), GATES)

# The gate bias settles 41 to 53 ns after the enable edge over the corners, and within about 70 ns with a
# gate resistor twice as long, so the run leaves well over 100 ns for its final value and the amplitude.
ENABLE = 5e-9
STOP = 250e-9
WINDOW = 40e-9
# A gate with less than this at f_in has lost its drive, and its balance would mean nothing.
FLOOR = 1e-3


def amplitudes(time, positive, negative, f_in, start, stop):
    """Peak volts of the tone at f_in on each gate and their balance in dB (gp over gn)."""
    sides = [measure.swing(time, gate, f_in, start, stop) for gate in (positive, negative)]
    if not all(math.isfinite(side) and side > FLOOR for side in sides):
        raise bench.BenchError(f"no tone at {f_in:g} Hz on a gate: {sides[0]:.3g} and {sides[1]:.3g} V")
    return sides[0], sides[1], 20 * math.log10(sides[0] / sides[1])


def settling(time, positive, negative, f_in, start, stop):
    """Settling of each gate's bias after the enable edge, and the later of the two."""
    times = [bench.bias_settle_time(time, gate, f_in, start, stop) for gate in (positive, negative)]
    return times[0], times[1], max(times)


def gate(arguments):
    """The block driven from 50 ohm a side and woken by enb, with the core's pair on its gates."""
    waves = bench.simulate("inbias_gate", STOP, dict(fin=F_IN, ton=ENABLE), ["v(gp)", "v(gn)", "v(irep)"],
                           fixture=FIXTURE)
    time = waves["time"]
    gp, gn, balance = amplitudes(time, waves["v(gp)"], waves["v(gn)"], F_IN, STOP - WINDOW, STOP)
    settle_gp, settle_gn, settle = settling(time, waves["v(gp)"], waves["v(gn)"], F_IN, ENABLE, STOP)
    bias = float(waves["v(irep)"][time >= STOP - WINDOW].mean())
    if arguments.verbose:
        print(f"gate bias {bias:.4f} V, gp {gp * 1e3:.2f} mV, gn {gn * 1e3:.2f} mV", flush=True)
    bench.show("gp_mv", gp * 1e3)
    bench.show("gn_mv", gn * 1e3)
    bench.show("amplitude_mv", min(gp, gn) * 1e3)
    bench.show("balance_db", balance)
    bench.show("settle_gp_ns", settle_gp * 1e9)
    bench.show("settle_gn_ns", settle_gn * 1e9)
    bench.show("settle_ns", settle * 1e9)
    bench.show("bias_v", bias)


def main():
    parser = argparse.ArgumentParser(description="Runs the input bias block's bench in ngspice and prints its figures.")
    parser.add_argument("-v", "--verbose", action="store_true", help="print the gate bias and both amplitudes too")
    arguments = parser.parse_args()
    return bench.guarded(gate, arguments)


if __name__ == "__main__":
    sys.exit(main())
