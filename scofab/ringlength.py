"""Range and jitter budget of the ring with its inverters at other lengths, from copies of the netlist."""

import argparse
import concurrent.futures
import json
import re
import sys
import time
from dataclasses import asdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scofab import jitter, model, vco  # noqa: E402

INVERTERS = re.compile(r"^(\s*x[np][ab][123]\s.*?\bl=)(\S+)", re.I | re.M)
RANGE_SETTINGS = {"range_top": [(0, 256, 0.0), (0, 768, 0.0), (0, 1023, 0.0)],
                  "range_bottom": [(7, 0, 0.0), (7, 256, 0.0), (7, 768, 0.0)]}


def with_length(netlist_text, length):
    """The netlist with the ring's twelve inverters at the given length (um); nothing else changes."""
    found = re.search(r"^\s*\.subckt\s+scofab_vco\b.*?^\s*\.ends", netlist_text, re.I | re.M | re.S)
    if not found:
        raise jitter.JitterError("the netlist has no scofab_vco")
    ring, count = INVERTERS.subn(lambda match: f"{match.group(1)}{length:g}", found.group(0))
    if count != 12:
        raise jitter.JitterError(f"found {count} ring inverters, twelve expected")
    return netlist_text[:found.start()] + ring + netlist_text[found.end():]


def ring_fit(folder, includes, vdd, base, workers=2):
    """The base fit with the ring's parameters refitted, and the range points, for one netlist."""
    settings = {**model.RING_SETTINGS, **RANGE_SETTINGS}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {name: pool.submit(model.ring_run, value, folder / "ring", name, includes, vdd)
                for name, value in settings.items()}
        points = {name: job.result() for name, job in jobs.items()}
    fitted = [(point.band, point.code, point.offset, point.frequency) for name in model.RING_SETTINGS
              for point in points[name] if (point.band, point.code, point.offset) in model.FITTED]
    parameters = model.fit_ring(fitted, base.dac)
    fit = model.Fit(**{**asdict(base), **parameters})
    ranges = {f"band{point.band}_code{point.code}_mhz": point.frequency / 1e6
              for name in RANGE_SETTINGS for point in points[name]}
    return fit, ranges


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--folder", default="build/ring-length")
    parser.add_argument("--lengths", type=float, nargs="+", default=[0.15, 0.30])
    parser.add_argument("--fit", help="fit.json of a model bench run at the same corner, in place of a new fit")
    parser.add_argument("--budget", help="budget.json of that run, which stands for the drawn length")
    parser.add_argument("--drawn", type=float, default=0.15, help="length (um) in the netlist as given")
    parser.add_argument("--ratio", type=int, default=jitter.RATIO, help="N, which sets the budget's frequency")
    options = parser.parse_args(arguments)
    folder = Path(options.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(options.netlist).read_text()

    # BASE FIT
    began = time.time()
    includes = f'.include "{Path(options.header).resolve()}"\n.include "{Path(options.netlist).resolve()}"'
    if options.fit:
        base = model.Fit(**json.loads(Path(options.fit).read_text()))
    else:
        base, _ = model.fit_corner(folder / "base", includes, options.vdd, log=print)
        print(f"base fit: {time.time() - began:.0f} s")

    summary = {}
    guess = vco.GUESS_HZ
    for length in options.lengths:
        run = folder / f"l{length:g}"
        run.mkdir(parents=True, exist_ok=True)
        netlist = run / "cells.spice"
        netlist.write_text(with_length(text, length))
        includes = f'.include "{Path(options.header).resolve()}"\n.include "{netlist}"'
        started = time.time()
        # The run windows are sized from a guessed frequency, which falls about as the inverters lengthen.
        vco.GUESS_HZ = guess * options.drawn / length
        if length == options.drawn:
            with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
                jobs = {name: pool.submit(model.ring_run, value, run / "ring", name, includes, options.vdd)
                        for name, value in RANGE_SETTINGS.items()}
                ranges = {f"band{point.band}_code{point.code}_mhz": point.frequency / 1e6
                          for job in jobs.values() for point in job.result()}
            fit = base
        else:
            fit, ranges = ring_fit(run, includes, options.vdd, base)
        fitted = time.time()
        print(f"L = {length:g} um: " + json.dumps(ranges) + f", ring fit {fit.ring_hz / 1e6:.1f} MHz "
              f"x (I / {fit.ring_amps * 1e6:.2f} uA)^{fit.ring_exponent:.3f} / (1 + {fit.band_step:.4f} band), "
              f"{fitted - started:.0f} s", flush=True)
        if options.budget and length == options.drawn:
            result = jitter.Budget(**json.loads(Path(options.budget).read_text()))
        else:
            result = jitter.budget(run / "jitter", Path(options.header).resolve(), netlist, options.vdd, fit,
                                   ratio=options.ratio)
        summary[f"{length:g}"] = {"ranges_mhz": ranges, "fit": {key: value for key, value in asdict(fit).items()
                                                              if key.startswith("ring") or key in ("band_step", "gm")},
                                  "budget": asdict(result), "fit_s": round(fitted - started),
                                  "budget_s": round(time.time() - fitted)}
        print(json.dumps(summary[f"{length:g}"]["ranges_mhz"]), f"total {result.total_ps:.2f} ps (estimate)",
              json.dumps({key: round(value, 3) for key, value in result.sources_ps.items()}))
    (folder / "summary.json").write_text(json.dumps(summary, indent=1, default=float))


if __name__ == "__main__":
    try:
        main()
    except (jitter.JitterError, model.ModelError, vco.TuningError, ValueError, RuntimeError) as failure:
        print(f"ring length comparison stopped: {failure}", file=sys.stderr)
        sys.exit(1)
