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


def main():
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

    # RUN
    # A ring faster than the guess gets a second run with the step from its own frequency.
    step = standby.step_for(hertz)
    for attempt in range(RUNS):
        began = time.process_time()
        name = f"standby{attempt}"
        text = spice.run(standby.deck(includes, band, step), folder / name, name)
        cost = time.process_time()
        log(f"{name}: band {band}, code {standby.CODE}, step {step * 1e12:.2f} ps, "
            f"{loop.ngspice_cost(text)}, {cost - began:.1f} s of this process")
        result = standby.read(spice.read_table(folder / name / "wave.txt"), corner["vdd"])
        try:
            standby.check_steps(result, step)
            break
        except standby.StandbyError as failure:
            if attempt == RUNS - 1:
                raise
            log(f"{name}: {failure}; run again")
            step = standby.step_for(max(result.before_hz, result.after_hz or 0))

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
    print(figure_lines(result.figures()))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, loop.LoopError, vco.TuningError) as failure:
        print(f"standby bench stopped: {failure}", file=sys.stderr)
        sys.exit(1)
