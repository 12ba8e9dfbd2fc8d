import concurrent.futures
import json
import os
import sys
import time
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scofab import loop, spice, vco
from scofab.measure import MeasureError, crossings, figure_lines

ROOT = Path(__file__).resolve().parents[1]
WORKERS = 2
FIRST_BANDS = (1, 3)
CODE_SPREAD = 128
BAND_SPAN_PER_CODE = 0.36 / 1023

# RUN LENGTHS
# The settling run gives the loop SETTLE_CYCLES from the first compared edge to the step, and the
# transistor run holds TRANSISTOR_CYCLES compared edges; both leave room for the divider's latency.
SETTLE_CYCLES = 30
AFTER_STEP_CYCLES = 8
TRANSISTOR_CYCLES = 10
LATENCY_ROOM = 2 * loop.PERIOD
TIMING_STEP = loop.PERIOD / 200
RING_SETTLED = 10e-9


def log(text):
    print(text, file=sys.stderr, flush=True)


def includes(extra=""):
    lines = [spice.signoff_includes(),
             f'.include "{ROOT / "spice" / "scofab_pfdcp.spice"}"',
             f'.include "{ROOT / "spice" / "scofab_pll.spice"}"']
    if extra:
        lines.append(f'.include "{extra}"')
    return "\n".join(lines)


def timed(deck, folder, name, costs):
    loop.prepare(folder)
    began = time.time()
    text = spice.run(deck, folder, name)
    costs[name] = {"wall_s": round(time.time() - began, 1), **loop.ngspice_cost(text)}
    log(f"{name}: {costs[name]}")
    return spice.read_table(Path(folder) / "wave.txt")


# PRESET

def preset(cell_includes, vdd, folder, costs):
    """Band and code for the target at vcm, and a stand-in ring fitted at that code."""
    def points(batch):
        began = time.time()
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            found = list(pool.map(lambda point: vco.run_point(*point, folder=folder / "ring", includes=cell_includes,
                                                              vdd=vdd, prescaler=True), batch))
        for point in found:
            log(f"ring band {point.band} code {point.code} {point.offset * 1e3:+.0f} mV: "
                f"{point.frequency / 1e6:.2f} MHz")
        costs.setdefault("ring_points_s", []).append(round(time.time() - began, 1))
        return found

    first = points([(band, 512, 0.0) for band in FIRST_BANDS])
    band = loop.band_guess(*[(point.band, point.frequency) for point in first])
    known = [(point.code, point.frequency) for point in first if point.band == band]
    guess = 512 if not known else round(512 + (loop.TARGET_HZ / known[0][1] - 1) / BAND_SPAN_PER_CODE)
    low = min(max(guess - CODE_SPREAD // 2, 0), 1023 - CODE_SPREAD)
    batch = [(band, low, 0.0), (band, low + CODE_SPREAD, 0.0)]
    tuning = known + [(point.code, point.frequency) for point in points(batch)]
    code, hertz_per_code = loop.code_for(tuning)
    if not 256 <= code <= 767:
        log(f"band {band} reaches the target at code {code}, outside the middle half")
    centre, raised = points([(band, code, 0.0), (band, code, vco.KVP_STEP)])

    dac_folder = folder / "dac"
    text = spice.run(loop.dac_deck(cell_includes, [code, min(code + 64, 1023), max(code - 64, 0)]), dac_folder, "dac")
    amps = spice.measures(text, ["i(vsink0)", "i(vsink1)", "i(vsink2)"])
    span = min(code + 64, 1023) - max(code - 64, 0)
    amps_per_code = (amps["i(vsink1)"] - amps["i(vsink2)"]) / span
    log(f"DAC {amps['i(vsink0)'] * 1e6:.3f} uA at code {code}, {amps_per_code * 1e9:.2f} nA per LSB")
    ring = loop.ring_fit(code, centre.frequency, hertz_per_code, amps["i(vsink0)"], amps_per_code,
                         raised.frequency, vco.KVP_STEP)
    log(f"preset band {band} code {code}: {centre.frequency / 1e6:.2f} MHz, "
        f"{hertz_per_code / 1e6:.3f} MHz per LSB, Kvp/f {ring.kvp:.3f} per V")
    return {"band": band, "code": code, "ring": ring, "hertz": centre.frequency, "hertz_per_code": hertz_per_code}


# SETTLING RUN

def settle(band, code, ring, folder, costs, vdd):
    """Acquisition from -1 ns and the 200 ps step, with the ring and dividers as the fitted stand-in."""
    top = folder / "scofab_pll_mixed.spice"
    top.parent.mkdir(parents=True, exist_ok=True)
    top.write_text(loop.stand_in_top(["vco", "prescaler", "counter"], ring=ring))
    step_request = loop.DIVIDER_RELEASE + LATENCY_ROOM + (SETTLE_CYCLES + 0.5) * loop.PERIOD
    stop = step_request + AFTER_STEP_CYCLES * loop.PERIOD
    deck = loop.deck(includes(top), band, code, stop, loop.triggered_reference(loop.START_LEAD, step_request),
                     top="scofab_pll_mixed", save=[f"v({name})" for name in loop.THERM] + ["v(xpll.vcm)"],
                     max_step=TIMING_STEP, ring_model=True)
    wave = timed(deck, folder, "settle", costs)

    level = vdd / 2
    ref_edges, errors = loop.compared(wave, level)
    window, held = loop.last_cycles(ref_edges, errors, step_request)
    hold, mean = loop.hold_figures(held)
    begin, end = window[0], window[-1] + loop.PERIOD
    source_edges = loop.edges(wave, "ref_in", level)
    buffer_delay = loop.phase_errors(window, source_edges[source_edges > loop.DIVIDER_RELEASE])
    after = ref_edges > step_request
    offset = wave["v(xpll.vprop)"] - wave["v(xpll.vcm)"]
    lowest = numpy.interp(window - 0.3e-9, wave["time"], offset)
    decay = loop.decay_time(wave["time"], offset, window[-2] + 2e-9, window[-1] - 1e-9)
    log("settling run errors (ps): " + " ".join(f"{value * 1e12:.0f}" for value in errors))
    log(f"vprop - vcm before the UP pulse {numpy.mean(lowest) * 1e3:.2f} mV, decay {decay * 1e9:.1f} ns")
    return {
        "vcm": loop.mean_value(wave, "v(xpll.vcm)", begin, end),
        "lowest_offset": float(numpy.mean(lowest)),
        "decay": decay,
        "start_error": float(errors[0]),
        "hold": hold,
        "mean_error": float(numpy.mean(held)),
        "spe": mean,
        "buffer_delay": -float(numpy.mean(buffer_delay)),
        "code": float(numpy.mean(loop.code_at(wave, window + loop.PERIOD / 4, level))),
        "vprop": loop.mean_value(wave, "v(xpll.vprop)", begin, end),
        "step_peak": float(numpy.max(numpy.abs(errors[after]))) if numpy.any(after) else float("nan"),
    }


# TRANSISTOR RUN

def ring_check(band, code, folder, costs, vdd):
    """Frequency of the transistor ring inside the loop deck at vprop = vcm, before the first fb edge.

    The top level loads the ring differently from the oscillator bench, so the stand-in's frequency is
    checked in the loop deck itself. The run stops at the divider's first fb edge, before the pump acts.
    """
    limit = loop.DIVIDER_RELEASE + LATENCY_ROOM
    probe = loop.deck(includes(), band, code, limit, loop.fixed_reference(1.0), save=["v(clk_out)"],
                      stop_at_fb=vdd / 2)
    wave = timed(probe, folder, "ring_check", costs)
    ring_edges = loop.edges(wave, "clk_out", vdd / 2)
    fb_edges = loop.edges(wave, "fb", vdd / 2)
    end = fb_edges[0] if fb_edges.size else limit
    ring_edges = ring_edges[(ring_edges > RING_SETTLED) & (ring_edges < end)]
    if ring_edges.size < 5:
        raise MeasureError(f"only {ring_edges.size} ring edges between {RING_SETTLED * 1e9:.0f} ns and the first fb")
    return (ring_edges.size - 1) / (ring_edges[-1] - ring_edges[0])


def transistors(band, settled, preset_fit, checked, folder, costs, vdd):
    """Ten reference cycles on transistors alone, started at the settled code, vprop and phase.

    The start code is the settled code moved by the difference between the ring in the loop deck and its
    stand-in. A run to the divider's first fb edge at that code times the start, and the last run is the
    same deck with the reference placed so that its first edge leads that fb edge by the settled error.
    """
    cp_text = (ROOT / "spice" / "scofab_cp.spice").read_text()
    up_vector, dn_vector = loop.switch_vectors(cp_text)
    level = vdd / 2
    limit = loop.DIVIDER_RELEASE + LATENCY_ROOM
    save = ["v(clk_out)", up_vector, dn_vector]
    first_guess = loop.DIVIDER_RELEASE + 2e-9
    vprop = settled["vcm"] + settled["lowest_offset"] * numpy.exp(first_guess / settled["decay"])

    difference = checked - preset_fit["hertz"]
    code = min(max(int(round(settled["code"] - difference / preset_fit["hertz_per_code"])), 0), 1023)
    log(f"ring in the loop deck at code {preset_fit['code']}: {checked / 1e6:.3f} MHz against "
        f"{preset_fit['hertz'] / 1e6:.3f} MHz on the oscillator bench, start code {code}")
    probe = loop.deck(includes(), band, code, limit, loop.fixed_reference(1.0), save=save, stop_at_fb=level,
                      vprop=vprop)
    found = loop.edges(timed(probe, folder / "first_fb", "first_fb", costs), "fb", level)
    if found.size == 0:
        raise MeasureError(f"no fb edge by {limit * 1e9:.0f} ns")
    fb_time = float(found[0])
    first_edge = fb_time - settled["mean_error"] - settled["buffer_delay"] - loop.REFERENCE_EDGE / 2
    log(f"first fb edge at {fb_time * 1e9:.4f} ns, reference starts at {first_edge * 1e9:.4f} ns")

    stop = first_edge + (TRANSISTOR_CYCLES + 0.75) * loop.PERIOD
    deck = loop.deck(includes(), band, code, stop, loop.fixed_reference(first_edge), save=save, vprop=vprop)
    wave = timed(deck, folder / "run", "transistors", costs)

    ref_edges, errors = loop.compared(wave, level)
    window, held = loop.first_cycles(ref_edges, errors, TRANSISTOR_CYCLES)
    hold, mean = loop.hold_figures(held)
    boundaries = numpy.append(window, window[-1] + loop.PERIOD) - loop.PERIOD / 2
    begin, end = boundaries[0], boundaries[-1]
    if end > wave["time"][-1]:
        raise MeasureError("the transistor run stops inside its ten cycles")
    up, dn = loop.pump_charges(wave, up_vector, dn_vector, boundaries)
    fb_edges = loop.edges(wave, "fb", level)
    ring_edges = crossings(wave["time"], wave["v(clk_out)"], level, "rise")
    updates = loop.code_updates(wave["time"], [wave[f"v({name})"] for name in loop.BINARY], level)
    decided = fb_edges[fb_edges > ref_edges[0] - loop.PERIOD / 2]
    counted = fb_edges[fb_edges > begin][:TRANSISTOR_CYCLES + 1]
    log("transistor run errors (ps): " + " ".join(f"{value * 1e12:.0f}" for value in held))
    log("UP charge (fC): " + " ".join(f"{value * 1e15:.1f}" for value in up))
    log("DN charge (fC): " + " ".join(f"{value * 1e15:.2f}" for value in dn))
    return {
        "hold_error_ps": hold * 1e12,
        "spe_ps": mean * 1e12,
        "power_mw": loop.mean_power(wave, vdd, begin, end) * 1e3,
        "dn_charge_fc": float(numpy.sum(dn)) / TRANSISTOR_CYCLES * 1e15,
        "decision_to_dac_ns": loop.decision_to_dac(decided, updates[updates > decided[0]]) * 1e9,
        "count_misses": loop.count_misses(counted, ring_edges),
        "wrong_sign_cycles": loop.wrong_sign_cycles(held, up, dn),
        "start_error_ps": float(held[0]) * 1e12,
        "start_code": code,
    }


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.work_folder()
    cell_includes = spice.signoff_includes()
    costs = {}
    began = time.time()
    texts = [Path(os.environ["SIGNOFF_NETLIST"]).read_text()] + \
            [(ROOT / "spice" / name).read_text() for name in ("scofab_pfdcp.spice", "scofab_pll.spice")]
    costs["devices"] = loop.device_count(texts, "scofab_pll")

    preset_fit = preset(cell_includes, vdd, folder, costs)
    band = preset_fit["band"]
    # The settling run and the ring check need nothing from each other, so they run side by side.
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        settling = pool.submit(settle, band, preset_fit["code"], preset_fit["ring"], folder / "settle", costs, vdd)
        checking = pool.submit(ring_check, band, preset_fit["code"], folder / "ring_check", costs, vdd)
        settled, checked = settling.result(), checking.result()
    log(f"settled at code {settled['code']:.2f}, vprop {settled['vprop']:.4f} V, "
        f"mean error {settled['mean_error'] * 1e12:.1f} ps, buffer {settled['buffer_delay'] * 1e12:.1f} ps")
    measured = transistors(band, settled, preset_fit, checked, folder / "transistors", costs, vdd)

    costs["total_wall_s"] = round(time.time() - began, 1)
    (folder / "loop_costs.json").write_text(json.dumps(costs, indent=2))
    figures = {
        "hold_error_ps": measured["hold_error_ps"],
        "spe_ps": measured["spe_ps"],
        "power_mw": measured["power_mw"],
        "dn_charge_fc": measured["dn_charge_fc"],
        "decision_to_dac_ns": measured["decision_to_dac_ns"],
        "count_misses": measured["count_misses"],
        "wrong_sign_cycles": measured["wrong_sign_cycles"],
        "start_error_ps": measured["start_error_ps"],
        "settle_start_error_ps": settled["start_error"] * 1e12,
        "settle_hold_error_ps": settled["hold"] * 1e12,
        "settle_spe_ps": settled["spe"] * 1e12,
        "settle_step_peak_ps": settled["step_peak"] * 1e12,
    }
    print(figure_lines(figures))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, loop.LoopError, vco.TuningError) as failure:
        log(f"loop bench stopped: {failure}")
        sys.exit(1)
