import concurrent.futures
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scofab import loop, spice, standby, vco
from scofab.measure import MeasureError, figure_lines

RUNS = 2


def log(text):
    print(text, file=sys.stderr, flush=True)


def standby_run(includes, band, step, folder):
    """The standby run, again with the step from the ring's own frequency when the ring beats the guess.

    Returns the result and the step of the run that it comes from.
    """
    for attempt in range(RUNS):
        began = time.process_time()
        name = f"standby{attempt}"
        text = spice.run(standby.deck(includes, band, step), folder / name, name)
        cost = time.process_time()
        log(f"{name}: band {band}, code {standby.CODE}, step {step * 1e12:.2f} ps, "
            f"{loop.ngspice_cost(text)}, {cost - began:.1f} s of this process")
        result = standby.read(spice.read_table(folder / name / "wave.txt"), spice.corner()["vdd"])
        try:
            standby.check_steps(result, step)
            return result, step
        except standby.StandbyError as failure:
            if attempt == RUNS - 1:
                raise
            log(f"{name}: {failure}; run again")
            step = standby.step_for(max(result.before_hz, result.after_hz or 0))


def report(result):
    if result.restarted:
        log(f"before {result.before_hz / 1e6:.3f} MHz, after {result.after_hz / 1e6:.3f} MHz, "
            f"en high at {result.wake_s * 1e9:.3f} ns, settled within 1 % {result.restart_s * 1e9:.2f} ns later")
        log(f"ring edges in the whole fb periods after the wake {result.counts}, N = {standby.RATIO}")
    else:
        log(f"before {result.before_hz / 1e6:.3f} MHz, en high at {result.wake_s * 1e9:.3f} ns, and no settled ring "
            f"by the end of the run, so the restart reads as the window of {result.restart_s * 1e9:.2f} ns and the "
            f"frequency and count after the wake are not measured")
    halves = " then ".join(f"{half * 1e6:.1f}" for half in result.standby_halves)
    log(f"bias, DAC and ring {result.running_a * 1e6:.1f} uA running and {halves} uA over the halves of standby")
    if result.standby_a is None:
        log(f"standby current moved by more than {standby.CURRENT_SETTLED * 100:g} % between the halves, "
            f"so it is not a settled figure")


def cold_start_run(includes, band, step, ramp, wait, folder, name):
    """One cold start from a supply ramp; returns the run's name, its step and the ngspice output."""
    run = f"start_{name}"
    text = spice.run(standby.start_deck(includes, band, step, ramp, wait), folder / run, run)
    return {"run": run, "step": step, "text": text}


def main(cold_start):
    includes = spice.signoff_includes()
    corner = spice.corner()
    folder = spice.work_folder()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    missing = [block for block in standby.BLOCKS if not vco.has_cell(netlist, f"scofab_{block}")]
    if missing:
        raise standby.StandbyError(f"the netlist holds no scofab_{', scofab_'.join(missing)}")
    if corner["name"] not in standby.GUESSES:
        raise standby.StandbyError(f"no band guess for corner {corner['name']}")
    band, hertz = standby.GUESSES[corner["name"]]
    kept, _ = standby.cut(standby.TOP.read_text())
    ties = standby.enable_ties(kept)
    log(f"bias enable on {ties.get('bias')}, ring enable on {ties.get('vco')}")
    guessed = standby.step_for(hertz)

    if not cold_start:
        result, _ = standby_run(includes, band, guessed, folder)
        report(result)
        print(figure_lines(result.figures()))
        return

    # COLD START
    # The standby run gives the ring's settled frequency. The settled point and the two ramps run beside it
    # with the guessed step, and a ramp runs again if the standby run had to change the step.
    wait = standby.bias_wait()
    with concurrent.futures.ThreadPoolExecutor(max_workers=1 + len(standby.RAMPS)) as pool:
        standby_job = pool.submit(standby_run, includes, band, guessed, folder)
        ramp_jobs = {name: pool.submit(cold_start_run, includes, band, guessed, ramp, wait, folder, name)
                     for name, ramp in standby.RAMPS.items()}
        final_job = pool.submit(spice.run, standby.start_deck(includes, band, guessed, 0, wait, final=True),
                                folder / "start_final", "start_final")
        result, step = standby_job.result()
        runs = {name: job.result() for name, job in ramp_jobs.items()}
        final_job.result()
    report(result)
    for name, ramp in standby.RAMPS.items():
        if runs[name]["step"] != step:
            log(f"start_{name}: run again with the standby run's step of {step * 1e12:.2f} ps")
            runs[name] = cold_start_run(includes, band, step, ramp, wait, folder, name)

    final = standby.final_values(spice.read_table(folder / "start_final" / "final.txt"))
    log(f"settled point: idac {final['idac'] * 1e6:.3f} uA, vbt probe {final['vbt'] * 1e6:.3f} uA, "
        f"vbn probe {final['vbn'] * 1e6:.3f} uA, vcm {final['vcm'] * 1e3:.2f} mV")
    figures = {}
    starts = {}
    for name, ramp in standby.RAMPS.items():
        run = runs[name]["run"]
        start = standby.read_start(spice.read_table(folder / run / "start.txt"), final, ramp, wait, result.before_hz)
        ring = "not running" if start.ring_error is None else f"{start.ring_error * 100:+.3f} %"
        log(f"{run}: ramp {ramp * 1e6:g} us, {'settled' if start.settled else 'NOT settled'} "
            f"{start.start_s * 1e9:.1f} ns after the supply, {start.last} last, ring after the wait {ring}, "
            f"step across the settle fall {start.settle_step * 100:.4f} %, {loop.ngspice_cost(runs[name]['text'])}")
        figures[f"start_{name}_ns"] = start.start_s * 1e9
        starts[name] = start
    figures["start_ns"] = max(start.start_s for start in starts.values()) * 1e9
    figures["start_settle_step_pct"] = max(start.settle_step for start in starts.values()) * 100
    errors = [abs(start.ring_error) for start in starts.values() if start.ring_error is not None]
    if len(errors) == len(starts):
        figures["start_ring_pct"] = max(errors) * 100
    log(f"bias wait {wait * 1e9:.0f} ns ({standby.bias_cycles()} reference cycles)")
    print(figure_lines(figures))


if __name__ == "__main__":
    try:
        main("--start" in sys.argv[1:])
    except (spice.SimulationError, MeasureError, loop.LoopError, vco.TuningError) as failure:
        print(f"standby bench stopped: {failure}", file=sys.stderr)
        sys.exit(1)
