import argparse
import sys

import numpy

from kazan import measure
from kazan.spice import ROOT, Corner, SimulationError, Simulator, read_table

DECK = ROOT / "benches" / "loop.sp"
BEHAVIOURAL = ROOT / "benches" / "behavioural"
REFERENCE = 80e6
RATIO = 31
PHASE_STEP = 100e-12
STOP = 3e-6
STEP = 8e-12
# the preset holds tune until the tank's amplitude has settled
RELEASE = 30e-9
CLEAR_AT = 1e-9
# the loop filter is designed for 50 uA at 200 MHz/V, so the code keeps their product
DESIGN_PRODUCT = 50e-6 * 200e6
PUMP_STEP = 1.25e-6
PUMP_CODES = 63


def pump_code(kvco):
    return int(min(PUMP_CODES, max(1, round(DESIGN_PRODUCT / abs(kvco) / PUMP_STEP))))


def settings(lock):
    code = pump_code(lock["kvco"])
    params = {"tune_start": f"{lock['tune']:.6f}", "swallow": 1, "band1": lock["band"] >> 1, "band0": lock["band"] & 1}
    params |= {f"code{bit}": (code >> bit) & 1 for bit in range(6)}
    return params | lock.get("stand_in", {}), code


def edges(table, corner):
    time, reference, divided, tank = table[:, 0], table[:, 1], table[:, 2], table[:, 3]
    middle = corner.vdd / 2
    return (measure.crossings(time, reference, middle), measure.crossings(time, divided, middle),
            measure.crossings(time, tank, 0.0))


def start(sim, corner, params, before):
    """The first div_clk edge of the same deck with the reference held low, and whether dn came up before it.

    The pfd's dynamic flip-flops and the counters power up in any state, so dn can be set at once.
    A lone reference edge then clears it, well before the first divided edge.
    """
    run = sim.run("loop_start", DECK.read_text(), params | {"ref_delay": "1", "stop": f"{RELEASE:g}"}, before=before)
    table = run.table("loop.dat")
    divided = edges(table, corner)[1]
    if divided.size == 0:
        raise SimulationError(f"{run.log}: div_clk never rose before the release")
    if divided[0] < CLEAR_AT + 3e-9:
        raise SimulationError(f"{run.log}: div_clk rose at {divided[0] * 1e9:.3g} ns, too early to clear the pfd")
    early = table[numpy.searchsorted(table[:, 0], CLEAR_AT), :]
    return float(divided[0]), early[6] > corner.vdd / 2 and early[5] < corner.vdd / 2


def run_loop(sim, corner, lock, before=(), stop=STOP):
    params, code = settings(lock)
    params["release"] = f"{RELEASE:g}"
    first, clear = start(sim, corner, params, before)
    # the reference crosses mid-supply half its 100 ps edge after the pulse begins
    delay = first - PHASE_STEP - 50e-12
    params |= {"ref_delay": f"{delay:.6e}", "stop": f"{stop:g}", "step": f"{STEP:g}"}
    if clear:
        params["clear_delay"] = f"{CLEAR_AT:g}"
    run = sim.run("loop", DECK.read_text(), params, before=before, minutes=120)
    table = run.table("loop.dat")
    reference, divided, tank = edges(table, corner)
    verdict = measure.lock(reference, divided, tank, RATIO)
    if not run.points:
        raise SimulationError(f"{run.log}: ngspice gave no count of time steps")
    figures = {
        "locked": float(verdict["locked"]),
        "lock_phase_error_ps": verdict["phase_error_max"] * 1e12,
        "lock_frequency_ghz": measure.frequency(tank, stop * 2 / 3, stop) / 1e9,
        "power_mw": run["supply_avg_ma"] * corner.vdd,
        "loop_pump_code": float(code),
        "loop_tune_start_v": lock["tune"],
        "loop_time_steps": float(run.points),
        "loop_cpu_s": run.seconds,
    }
    return figures | {"_table": table, "_verdict": verdict}


def figures(sim, corner, results):
    from kazan.benches import vco

    lock = results.get("vco", {}).get("_lock") or vco.lock_point(sim, corner, results)
    return run_loop(sim, corner, lock)


def pulse_widths(time, signal, level):
    rising, falling = measure.crossings(time, signal, level), measure.crossings(time, signal, level, rising=False)
    falling = falling[falling > rising[0]] if rising.size else falling
    count = min(rising.size, falling.size)
    return rising[:count], falling[:count] - rising[:count]


def plot(table, path, vdd=1.8):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    time = table[:, 0]
    reference, divided = measure.crossings(time, table[:, 1], vdd / 2), measure.crossings(time, table[:, 2], vdd / 2)
    reference = reference[(reference > RELEASE) & (reference <= divided[-1])]
    errors = measure.phase_errors(reference, divided)
    figure, axes = pyplot.subplots(4, 1, figsize=(6.4, 7.2), constrained_layout=True)
    # tune carries the tank's second harmonic through the varactors, so it is shown as its mean over each reference cycle
    cumulative = numpy.concatenate([[0], numpy.cumsum(numpy.diff(time) * (table[1:, 4] + table[:-1, 4]) / 2)])
    mean = numpy.diff(numpy.interp(reference, time, cumulative)) / numpy.diff(reference)
    axes[0].plot(reference[1:] * 1e6, mean, linewidth=0.8)
    axes[0].set_ylabel("tune mean (V)")
    axes[1].plot(reference * 1e6, errors * 1e12, ".", markersize=2)
    axes[1].axhspan(-20, 20, color="0.9")
    axes[1].set_ylabel("div - ref (ps)")
    for column, name in ((5, "up"), (6, "dn")):
        starts, widths = pulse_widths(time, table[:, column], vdd / 2)
        axes[2].semilogy(starts * 1e6, widths * 1e12, ".", markersize=2, label=name)
    axes[2].set_ylabel("width at vdd/2 (ps)")
    axes[2].legend(loc="upper right")
    for axis in axes[:3]:
        axis.set_xlabel("time (us)")
    last = divided[-1]
    window = (time > last - 2e-9) & (time < last + 1e-9)
    axes[3].plot((time[window] - last) * 1e9, table[window, 1], label="ref_in")
    axes[3].plot((time[window] - last) * 1e9, table[window, 2], label="div_clk")
    axes[3].set_xlabel("time from the last div_clk edge (ns)")
    axes[3].set_ylabel("V")
    axes[3].legend(loc="upper left")
    figure.savefig(path, dpi=90)


def given_lock(kvco, tune, band):
    """A lock point given by hand, which also sets the stand-in oscillator to 2.48 GHz at that tune."""
    stand_in = {"osc_f0": RATIO * REFERENCE, "osc_v0": tune, "osc_kvco": kvco}
    return {"band": band, "tune": tune, "frequency": RATIO * REFERENCE, "kvco": kvco, "stand_in": stand_in}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kazan.benches.loop")
    parser.add_argument("--behavioural", default="", help="blocks to replace by their stand-ins, or 'all'")
    parser.add_argument("--kvco", type=float, default=-200e6)
    parser.add_argument("--tune", type=float, default=1.0)
    parser.add_argument("--band", type=int, default=0)
    parser.add_argument("--stop", type=float, default=STOP)
    parser.add_argument("--plot", nargs=2, metavar=("TABLE", "PNG"), help="plot a run's loop.dat and stop")
    arguments = parser.parse_args(argv)
    if arguments.plot:
        plot(read_table(arguments.plot[0]), arguments.plot[1])
        return 0
    names = sorted(path.stem for path in BEHAVIOURAL.glob("*.sp")) if arguments.behavioural == "all" else \
        [name for name in arguments.behavioural.split(",") if name]
    corner, sim = Corner.from_environment(), Simulator()
    lock = given_lock(arguments.kvco, arguments.tune, arguments.band)
    try:
        result = run_loop(sim, corner, lock, [BEHAVIOURAL / f"{name}.sp" for name in names], arguments.stop)
    except SimulationError as error:
        print(f"failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if not name.startswith("_"):
            print(f"{name} = {value:.6g}")
    errors = numpy.round(result["_verdict"]["errors"] * 1e12, 1)
    print("last phase errors in ps:", " ".join(map(str, errors[-8:])))
    return 0


if __name__ == "__main__":
    sys.exit(main())
