"""Closed-loop decks around scofab_pll and the figures taken from their waveforms."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy

from scofab.measure import MeasureError, charge, crossings

ROOT = Path(__file__).resolve().parents[1]
VVP = ROOT / "build" / "cosim" / "scofab_integ.vvp"

RATIO = 20
REFERENCE_HZ = 50e6
PERIOD = 1 / REFERENCE_HZ
TARGET_HZ = RATIO * REFERENCE_HZ

# START
# The pump is on from the operating point, because enabling it later upsets the shared bias. The bench
# clocks the preset into the logic with two pulses of its own, so that the detector sees no reference edge
# before the divider's first fb edge. The first compared pair is that fb edge and the first ref edge.
PRESET_CLOCK = 0.5e-9
LOGIC_RELEASE = 5e-9
DIVIDER_RELEASE = 20e-9
START_LEAD = 1e-9

# LOCK STATE
# A transistor run starts from the settling run's node voltages at the same point of the reference cycle on
# every slow node that the two decks share. The vcm buffer corrects a lasting current error only slowly, so
# an .ic on vprop alone pulls vcm a few mV low for tens of ns, and the ring's frequency moves with it.
STATE_NODES = ("xpll.vprop", "xpll.vcm", "xpll.xbias.ota1", "xpll.xbias.zero", "xpll.xpfdcp.xcp.vdum")

# STIMULUS
SOURCE_OHMS = 50
PIN_OHMS = 1000
REFERENCE_EDGE = 100e-12
CODE_EDGE = 50e-12
LOGIC_DELAY = 300e-12
SPINE_NEAR = 0.25e-12
SPINE_OHMS = 100
SPINE_FAR = 0.25e-12

# RUN
TRIM = 16
STEP = 200e-12
HOLD_CYCLES = 20
STEPS_PER_CYCLE = 50

BLOCKS = ("bias", "refbuf", "pfdcp", "bbpd", "dac", "vco", "outbuf", "prescaler", "counter")
THERM = [f"therm{index}" for index in range(31)]
BINARY = [f"bin{index}" for index in range(5)]


class LoopError(ValueError):
    pass


# CODES

def code_bits(code, width=10):
    if not 0 <= code < 1 << width or int(code) != code:
        raise LoopError(f"code {code} does not fit in {width} bits")
    return [code >> bit & 1 for bit in range(width)]


def ratio_pins(ratio):
    """Program and swallow counts for N = 2P + S, as levels on p0..p3 and s."""
    program, swallow = divmod(ratio, 2)
    if not 6 <= program <= 10:
        raise LoopError(f"N = {ratio} needs P = {program}, outside 6 to 10")
    return code_bits(program, 4), swallow


def wrap(words, first, width=110):
    lines, line = [], first
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+ " + word
        else:
            line += " " + word
    lines.append(line)
    return "\n".join(lines)


# TOP LEVEL WITH STAND-INS

# The DAC's output conductance moves its current by about 0.4 uA/V, which is a few tenths of an LSB for a
# tenth of a volt. The DAC is fitted into DAC_VOLTS, and the stand-in ring's input resistor holds its idac
# node at the same voltage at the preset code.
DAC_VOLTS = 0.75


@dataclass
class RingFit:
    """Ring stand-in at the preset band: frequency at 100 uA, slope with idac, proportional gain, input resistor."""
    fmid: float
    slope: float
    kvp: float
    rin: float = 7e3

    def parameters(self):
        return f"fmid={self.fmid:.6g} slope={self.slope:.6g} kvp={self.kvp:.6g} rin={self.rin:.6g}"


def stand_in_top(models, ratio=RATIO, ring=None, top=None, parameters=None):
    """scofab_pll with the named blocks replaced by their stand-ins in benches/models, as scofab_pll_mixed.

    With the ring, prescaler and counter all named, one phase integrator stands in for the three and the
    wire loads left on no block are dropped.
    """
    models = list(models)
    unknown = set(models) - set(BLOCKS)
    if unknown:
        raise LoopError(f"no stand-in for {sorted(unknown)}")
    text = Path(top or ROOT / "spice" / "scofab_pll.spice").read_text()
    text, count = re.subn(r"^\.subckt\s+scofab_pll\b", ".subckt scofab_pll_mixed", text, flags=re.M | re.I)
    if count != 1:
        raise LoopError("scofab_pll.spice holds no .subckt scofab_pll line")
    lines = re.sub(r"\n\+", " ", text).split("\n")

    def instance(block):
        found = [index for index, line in enumerate(lines)
                 if re.match(rf"^x{block}\s", line) and line.split()[-1] == f"scofab_{block}"]
        if len(found) != 1:
            raise LoopError(f"scofab_pll.spice has no single instance x{block} of scofab_{block}")
        return found[0]

    files = []
    if {"vco", "prescaler", "counter"} <= set(models):
        if ring is None:
            raise LoopError("the phase stand-in needs a ring fit")
        words = lines[instance("vco")].split()
        idac, vprop, vcm, en, out = words[1], words[2], words[3], words[7], words[10]
        counter = lines[instance("counter")].split()
        fb, rst = counter[8], counter[9]
        lines[instance("vco")] = (f"xvco {idac} {vprop} {vcm} {en} {rst} {out} {fb} vdd vss scofab_ring_divider_model "
                                  f"{ring.parameters()} ratio={ratio}")
        del lines[instance("prescaler")]
        del lines[instance("counter")]
        files.append("scofab_ring_divider_model.sp")
        models = [block for block in models if block not in ("vco", "prescaler", "counter")]
        used = " ".join(line for line in lines if not line.startswith("cw_"))
        lines = [line for line in lines
                 if not line.startswith("cw_") or re.search(rf"\b{re.escape(line.split()[1])}\b", used)]
    extra = {"vco": ring.parameters() if ring else "", "counter": f"ratio={ratio}", **(parameters or {})}
    for block in models:
        index = instance(block)
        words = lines[index].split()
        lines[index] = " ".join(words[:-1] + [f"scofab_{block}_model", extra.get(block, "")]).rstrip()
        files.append(f"scofab_{block}_model.sp")
    includes = [f'.include "{ROOT / "benches" / "models" / name}"' for name in files]
    return "\n".join(includes + lines)


# DECK

PRESET_LINES = [f"gear{bit}" for bit in range(3, -1, -1)] + [f"preset{bit}" for bit in range(9, -1, -1)] + \
               [f"fraction{bit}" for bit in range(10, -1, -1)]


def preset_sources(code, fraction=0, gear=0):
    """Digital levels for the integral path's preset: gear, code and fraction, as PRESET_LINES names them."""
    levels = {**{f"gear{bit}": value for bit, value in enumerate(code_bits(gear, 4))},
              **{f"preset{bit}": value for bit, value in enumerate(code_bits(code))},
              **{f"fraction{bit}": value for bit, value in enumerate(code_bits(fraction, 11))}}
    lines = [f"a{name} {name} {'preset_high' if levels[name] else 'preset_low'}" for name in PRESET_LINES]
    return lines + [".model preset_high d_pullup", ".model preset_low d_pulldown"]


def triggered_reference(lead, step_request):
    """Reference started lead after the first fb edge, with a 200 ps step taken after step_request."""
    return [
        f"vstep step_request 0 pwl(0 0 {step_request:g} 0 {step_request + 10e-12:g} {{vdd}})",
        "asense_bench [step_request fb] [dstep_request dfb] bench_sense",
        "",
        "* The first fb edge sets seen. After the lead, armed starts a NAND ring of exactly one reference",
        "* period, and armed AND ring gives the clock, whose first rising edge is armed itself.",
        "aseen dseen_data dfb null null dseen null bench_flop",
        "aseen_data dseen_data bench_high",
        ".model bench_high d_pullup",
        ".model bench_flop d_dff clk_delay=1p rise_delay=1p fall_delay=1p",
        "aarm dseen darmed bench_arm",
        f".model bench_arm d_buffer rise_delay={lead:.6g} fall_delay={lead:.6g}",
        "aring [darmed dring] dring bench_ring",
        f".model bench_ring d_nand rise_delay={PERIOD / 2:g} fall_delay={PERIOD / 2:g}",
        "aclock [darmed dring] dclock_now bench_and",
        "alate dclock_now dclock_late bench_late",
        f".model bench_late d_buffer rise_delay={STEP:g} fall_delay={STEP:g}",
        "",
        "* The step is taken on a falling edge, where both clocks are low or the late one is still high.",
        "astepped dstep_request ~dclock_now null null dstepped null bench_flop",
        "anow [dclock_now ~dstepped] dpick_now bench_and",
        "alate_pick [dclock_late dstepped] dpick_late bench_and",
        ".model bench_and d_and rise_delay=1p fall_delay=1p",
        "areference [dpick_now dpick_late] dreference bench_or",
        ".model bench_or d_or rise_delay=1p fall_delay=1p",
        "adrive_reference [dreference] [ref_source] bench_reference",
        f".model bench_reference dac_bridge out_low=0 out_high={{vdd}} t_rise={REFERENCE_EDGE:g} "
        f"t_fall={REFERENCE_EDGE:g}",
        f"rref ref_source ref_in {SOURCE_OHMS}",
    ]


def fixed_reference(first_edge):
    """Free-running reference whose first edge starts at first_edge."""
    return [
        f"vref ref_source 0 pulse(0 {{vdd}} {first_edge:.6g} {REFERENCE_EDGE:g} {REFERENCE_EDGE:g} "
        f"{PERIOD / 2 - REFERENCE_EDGE:g} {PERIOD:g})",
        f"rref ref_source ref_in {SOURCE_OHMS}",
    ]


def stepped_reference(first_edge, cycles, step_cycle=None):
    """Reference of cycles rising edges from first_edge, each edge from step_cycle on taken STEP late."""
    points = ["0 0"]
    for cycle in range(cycles):
        rise = first_edge + cycle * PERIOD + (STEP if step_cycle is not None and cycle >= step_cycle else 0.0)
        fall = rise + PERIOD / 2
        points += [f"{rise:.6e} 0", f"{rise + REFERENCE_EDGE:.6e} {{vdd}}", f"{fall:.6e} {{vdd}}",
                   f"{fall + REFERENCE_EDGE:.6e} 0"]
    return [pwl_source("vref ref_source 0", points), f"rref ref_source ref_in {SOURCE_OHMS}"]


def pwl_source(head, points):
    return wrap([f"pwl({points[0]}"] + points[1:-1] + [f"{points[-1]})"], head)


def edge_grid(centres, before, after, step):
    """A source whose corners force a time point every step from before ahead of each centre to after past it.

    ngspice puts a breakpoint at every corner of a PWL source, so the detector is simulated with fine steps
    around each compared edge while the rest of the cycle keeps the run's own step. The source drives only
    a resistor, so it loads nothing.
    """
    if step <= 0 or before < 0 or after <= 0:
        raise LoopError("the grid needs a positive step and a window around each centre")
    times = []
    for centre in sorted(centres):
        start = max(centre - before, step)
        if times and start <= times[-1]:
            start = times[-1] + step
        count = int(math.ceil((centre + after - start) / step))
        times += [start + index * step for index in range(count + 1)]
    points = ["0 0"] + [f"{time:.7e} {index % 2 * 1e-3:g}" for index, time in enumerate(times)]
    return [pwl_source("vgrid grid 0", points), "rgrid grid 0 1k"]


def check_grid(centres, ref_edges, errors, before, after):
    """Every compared ref edge and its fb edge must lie inside the grid window of its reference source edge."""
    centres = numpy.asarray(centres, float)
    if centres.size == 0:
        raise LoopError("no grid windows to check the compared edges against")
    for ref_edge, error in zip(ref_edges, errors):
        centre = centres[numpy.argmin(numpy.abs(centres - ref_edge))]
        for name, edge in (("ref", ref_edge), ("fb", ref_edge + error)):
            if not centre - before <= edge <= centre + after:
                raise MeasureError(f"the {name} edge at {edge * 1e9:.4f} ns lies outside the fine-step window "
                                   f"of {(centre - before) * 1e9:.4f} to {(centre + after) * 1e9:.4f} ns")


def deck(includes, band, code, stop, reference, top="scofab_pll", ratio=RATIO, save=(), max_step=None,
         ring_model=False, stop_at_fb=False, nodes=None, options=".option klu", fraction=0, gear=0,
         release=DIVIDER_RELEASE, pump_off=False):
    """Loop deck with the logic in d_cosim and the spine load; waveforms go to wave.txt.

    reference holds the lines of triggered_reference or fixed_reference. With stop_at_fb set to a level,
    the run ends where fb first rises through it. nodes maps node names to their starting voltages.
    """
    program, swallow = ratio_pins(ratio)
    band_bits = code_bits(band, 3)
    high = {1: "logic", 0: "0"}
    code_digital = [f"d{name}" for name in reversed(THERM)] + [f"d{name}" for name in reversed(BINARY)]
    code_analog = list(reversed(THERM)) + list(reversed(BINARY))
    ports = ["ref_in", "clk_out", "fb", "early", "ref"] + THERM + BINARY + ["band0", "band1", "band2"] + \
            [f"trim{index}" for index in range(5)] + ["p0", "p1", "p2", "p3", "s", "off", "en", "settle", "rst", "vdd", "0"]
    max_step = max_step or 1 / (STEPS_PER_CYCLE * TARGET_HZ * 1.2)
    vectors = ["v(ref)", "v(fb)", "v(early)", "v(ref_in)", "v(xpll.vprop)", "i(vsupply)"]
    vectors += [f"v({name})" for name in BINARY] + list(save)
    start = [f"v(xpll.xvco.phase)={-ratio / 4:g}"] if ring_model else ["v(xpll.xvco.a1)=0", "v(xpll.xvco.b1)={vdd}"]
    start += [f"v({name})={value:.6g}" for name, value in (nodes or {}).items()]
    lines = [
        f"* loop at N = {ratio}, band {band}, preset code {code}, fraction {fraction}, gear {gear}",
        includes,
        ".option method=trap",
        options,
        "",
        "* SUPPLIES",
        "vsupply vdd 0 {vdd}",
        "vlogic logic 0 {vdd}",
        "",
        "* REFERENCE",
        *reference,
        ".model bench_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        "",
        "* CONTROLS",
        f"ren logic en {PIN_OHMS}",
        f"rsettle 0 settle {PIN_OHMS}",
        f"roff {'logic' if pump_off else '0'} off {PIN_OHMS}",
        f"vrst rst_source 0 pwl(0 {{vdd}} {release:g} {{vdd}} {release + REFERENCE_EDGE:g} 0)",
        f"rrst rst_source rst {PIN_OHMS}",
        *[f"rp{bit} {high[program[bit]]} p{bit} {PIN_OHMS}" for bit in range(4)],
        f"rs {high[swallow]} s {PIN_OHMS}",
        *[f"rband{bit} {high[band_bits[bit]]} band{bit} {PIN_OHMS}" for bit in range(3)],
        *[f"rtrim{bit} {high[TRIM >> bit & 1]} trim{bit} {PIN_OHMS}" for bit in range(5)],
        "",
        "* PLL",
        wrap(ports + [top], "xpll"),
        f"cspine_near clk_out 0 {SPINE_NEAR:g}",
        f"rspine clk_out clk_spine {SPINE_OHMS}",
        f"cspine_far clk_spine 0 {SPINE_FAR:g}",
        "",
        "* INTEGRAL PATH",
        "* Two bench clock pulses load the preset before the reference starts; after that the logic runs",
        "* on the falling edge of ref alone.",
        f"vpreset_clock preset_clock 0 pulse(0 {{vdd}} {PRESET_CLOCK:g} 10p 10p {PRESET_CLOCK:g} "
        f"{2 * PRESET_CLOCK:g} 2)",
        f"vlogic_rst logic_rst 0 pwl(0 {{vdd}} {LOGIC_RELEASE:g} {{vdd}} {LOGIC_RELEASE + 10e-12:g} 0)",
        "asense [early ref preset_clock logic_rst] [dearly dref dpreset_clock drst] bench_sense",
        "aclock_logic [dref dpreset_clock] dclk bench_or_logic",
        ".model bench_or_logic d_or rise_delay=1p fall_delay=1p",
        *preset_sources(code, fraction, gear),
        wrap(["[drst", "dearly", "dclk"] + PRESET_LINES + ["]"] +
             ["["] + code_digital + ["]", "scofab_integ"], "aintegrator"),
        f'.model scofab_integ d_cosim simulation="ivlng" sim_args=["{VVP.name}"] delay={LOGIC_DELAY:g}',
        wrap(["["] + code_digital + ["]", "["] + code_analog + ["]", "loop_drive"], "adrive"),
        f".model loop_drive dac_bridge out_low=0 out_high={{vdd}} out_undef=0 t_rise={CODE_EDGE:g} "
        f"t_fall={CODE_EDGE:g}",
        "",
        "* START",
        ".ic " + " ".join(start),
        f".tran {max_step:.4g} {stop:.6g} 0 {max_step:.4g}",
        "",
        ".control",
        "save " + " ".join(vectors),
        *([f"stop when v(fb) > {stop_at_fb:g}"] if stop_at_fb else []),
        "run",
        "rusage totiter traniter tranpoints time",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata wave.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def prepare(folder):
    """The logic's .vvp is linked into the run folder, because ngspice lowers the case of sim_args paths."""
    if not VVP.is_file():
        raise LoopError(f"{VVP} is missing; run make cosim first")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / VVP.name
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(VVP)
    return folder


# EDGES AND PHASE ERRORS

def phase_errors(ref_edges, fb_edges, period=PERIOD):
    """fb minus ref for every ref edge, taking the fb edge nearest to it; both must lie within half a period."""
    ref_edges = numpy.asarray(ref_edges, float)
    fb_edges = numpy.asarray(fb_edges, float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError(f"{ref_edges.size} ref and {fb_edges.size} fb edges; a phase error needs both")
    if numpy.any(numpy.diff(ref_edges) <= 0) or numpy.any(numpy.diff(fb_edges) <= 0):
        raise MeasureError("edge times are not increasing")
    after = numpy.clip(numpy.searchsorted(fb_edges, ref_edges), 0, fb_edges.size - 1)
    before = numpy.clip(after - 1, 0, fb_edges.size - 1)
    pick = numpy.where(numpy.abs(fb_edges[before] - ref_edges) <= numpy.abs(fb_edges[after] - ref_edges),
                       before, after)
    errors = fb_edges[pick] - ref_edges
    far = numpy.abs(errors) >= period / 2
    if numpy.any(far):
        raise MeasureError(f"no fb edge within half a period of the ref edge at {ref_edges[far][0] * 1e9:.3f} ns")
    return errors


def last_cycles(ref_edges, values, before, cycles=HOLD_CYCLES):
    """The ref edges, and the values belonging to them, of the last cycles before the time before."""
    ref_edges = numpy.asarray(ref_edges, float)
    keep = numpy.nonzero(ref_edges < before)[0]
    if keep.size < cycles:
        raise MeasureError(f"only {keep.size} ref edges before {before * 1e9:.1f} ns, {cycles} needed")
    chosen = keep[-cycles:]
    return ref_edges[chosen], numpy.asarray(values, float)[chosen]


def first_cycles(ref_edges, values, cycles):
    ref_edges = numpy.asarray(ref_edges, float)
    if ref_edges.size < cycles:
        raise MeasureError(f"only {ref_edges.size} compared ref edges, {cycles} needed")
    return ref_edges[:cycles], numpy.asarray(values, float)[:cycles]


def hold_figures(errors):
    """Largest |phase error| and magnitude of the mean, in seconds."""
    errors = numpy.asarray(errors, float)
    if errors.size == 0 or not numpy.all(numpy.isfinite(errors)):
        raise MeasureError("no finite phase errors to judge lock on")
    return float(numpy.max(numpy.abs(errors))), float(abs(numpy.mean(errors)))


# LOGIC TIMING

def decision_to_dac(decisions, updates):
    """Shortest time from a sampler decision to the next DAC input change after it."""
    decisions = numpy.asarray(decisions, float)
    updates = numpy.asarray(updates, float)
    if decisions.size == 0 or updates.size == 0:
        raise MeasureError(f"{decisions.size} decisions and {updates.size} DAC updates; both are needed")
    index = numpy.searchsorted(decisions, updates) - 1
    inside = index >= 0
    if not numpy.any(inside):
        raise MeasureError("no DAC update follows a sampler decision")
    return float(numpy.min(updates[inside] - decisions[index[inside]]))


def code_updates(time, lines, level):
    """Times at which any of the given code lines crosses level, merged within a few code edges."""
    edges = numpy.sort(numpy.concatenate([crossings(time, line, level, "both") for line in lines]))
    if edges.size == 0:
        return edges
    keep = numpy.concatenate(([True], numpy.diff(edges) > CODE_EDGE * 4))
    return edges[keep]


def code_at(wave, times, level):
    """DAC code seen on the input lines at the given times."""
    missing = [name for name in THERM + BINARY if f"v({name})" not in wave]
    if missing:
        raise MeasureError(f"the waveform lacks code lines {', '.join(missing[:3])}")
    time = wave["time"]
    code = numpy.zeros(len(times))
    for name in THERM:
        code += 32 * (numpy.interp(times, time, wave[f"v({name})"]) > level)
    for bit, name in enumerate(BINARY):
        code += (1 << bit) * (numpy.interp(times, time, wave[f"v({name})"]) > level)
    return code


# PUMP

def pump_switches(cp_text):
    """Instance names of the pump's UP and DN switches: the devices on vprop gated by upb and dn."""
    found = {}
    for line in re.sub(r"\n\+", " ", cp_text).split("\n"):
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or words[1] != "vprop":
            continue
        if words[2] == "upb" and words[5].endswith("pfet_01v8"):
            found.setdefault("up", []).append(words[0].lower())
        if words[2] == "dn" and words[5].endswith("nfet_01v8"):
            found.setdefault("dn", []).append(words[0].lower())
    for side in ("up", "dn"):
        if len(found.get(side, [])) != 1:
            raise LoopError(f"scofab_cp has {len(found.get(side, []))} {side.upper()} switches on vprop, not one")
    return found["up"][0], found["dn"][0]


def switch_vectors(cp_text, path="xpll.xpfdcp.xcp"):
    up, dn = pump_switches(cp_text)
    return (f"@m.{path}.{up}.msky130_fd_pr__pfet_01v8[id]", f"@m.{path}.{dn}.msky130_fd_pr__nfet_01v8[id]")


def pump_charges(wave, up_vector, dn_vector, boundaries):
    """Charge that the UP and DN switches move into vprop in each interval between boundaries.

    Both switches have their drain on vprop. ngspice gives id of the pfet positive for current out of its
    drain, which is the UP current into vprop, and id of the nfet positive into its drain, which is the DN
    current out of vprop. Returns the UP and DN charges, both positive when conducting.
    """
    for name in (up_vector, dn_vector):
        if name not in wave:
            raise MeasureError(f"the waveform has no {name}")
    time = wave["time"]
    up = [charge(time, wave[up_vector], a, b) for a, b in zip(boundaries[:-1], boundaries[1:])]
    dn = [charge(time, wave[dn_vector], a, b) for a, b in zip(boundaries[:-1], boundaries[1:])]
    return numpy.array(up), numpy.array(dn)


def wrong_sign_cycles(errors, up, dn):
    """Cycles whose net pump charge does not push against the phase error (fb late needs UP)."""
    errors, net = numpy.asarray(errors, float), numpy.asarray(up, float) - numpy.asarray(dn, float)
    if errors.shape != net.shape:
        raise MeasureError("one net charge is needed for every phase error")
    return int(numpy.sum(numpy.sign(net) != numpy.sign(errors)))


def counted_edges(fb_edges, begin, cycles):
    """The cycles + 1 fb edges after begin, which bound the fb periods of cycles compared cycles."""
    fb_edges = numpy.asarray(fb_edges, float)
    found = fb_edges[fb_edges > begin][:cycles + 1]
    if found.size < cycles + 1:
        raise MeasureError(f"{found.size} fb edges after {begin * 1e9:.2f} ns, {cycles + 1} needed for "
                           f"{cycles} fb periods")
    return found


def count_misses(fb_edges, ring_edges, ratio=RATIO):
    """fb periods that do not hold exactly ratio ring edges."""
    fb_edges, ring_edges = numpy.asarray(fb_edges, float), numpy.asarray(ring_edges, float)
    if fb_edges.size < 2:
        raise MeasureError("a count needs at least two fb edges")
    counts = numpy.diff(numpy.searchsorted(ring_edges, fb_edges))
    return int(numpy.sum(counts != ratio))


# RUN SUMMARY

def edges(wave, name, level):
    if f"v({name})" not in wave or "time" not in wave:
        raise MeasureError(f"the waveform has no v({name})")
    return crossings(wave["time"], wave[f"v({name})"], level, "rise")


def compared(wave, level, start=DIVIDER_RELEASE):
    """Compared ref edges (those after the divider's release) and their phase errors."""
    ref_edges = edges(wave, "ref", level)
    ref_edges = ref_edges[ref_edges > start]
    return ref_edges, phase_errors(ref_edges, edges(wave, "fb", level))


def mean_power(wave, vdd, begin, end):
    if "i(vsupply)" not in wave:
        raise MeasureError("the waveform has no i(vsupply)")
    return -charge(wave["time"], wave["i(vsupply)"], begin, end) / (end - begin) * vdd


def decay_time(time, signal, begin, end):
    """Time constant of an exponential decay of signal towards zero between begin and end."""
    inside = (time > begin) & (time < end) & (signal > 0)
    if numpy.count_nonzero(inside) < 5:
        raise MeasureError(f"too few positive points between {begin * 1e9:.2f} and {end * 1e9:.2f} ns for a decay")
    slope = numpy.polyfit(time[inside], numpy.log(signal[inside]), 1)[0]
    if slope >= 0:
        raise MeasureError("the signal does not decay")
    return -1 / slope


def mean_value(wave, name, begin, end):
    if name not in wave:
        raise MeasureError(f"the waveform has no {name}")
    return charge(wave["time"], wave[name], begin, end) / (end - begin)


def ngspice_cost(text):
    """Time points, iterations and CPU seconds that ngspice reported with rusage."""
    found = {}
    for key, pattern in (("points", r"Transient timepoints\s*=\s*(\d+)"),
                         ("iterations", r"Transient iterations\s*=\s*(\d+)"),
                         ("seconds", r"Total analysis time \(seconds\)\s*=\s*([\d.]+)")):
        match = re.search(pattern, text)
        if match:
            found[key] = float(match.group(1))
    return found


def device_count(texts, top):
    """MOSFET instances under top, counted through every level of subcircuit (m= counts once)."""
    text = re.sub(r"\n\+", " ", "\n".join(texts))
    cells, current = {}, None
    for line in text.split("\n"):
        words = re.split(r"\s\$", line)[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            cells[current] = []
        elif words[0].lower().startswith(".ends"):
            current = None
        elif current and words[0].lower().startswith("x"):
            cells[current].append([word for word in words[1:] if "=" not in word][-1].lower())

    def count(cell):
        if cell.endswith(("nfet_01v8", "pfet_01v8")):
            return 1
        return sum(count(child) for child in cells.get(cell, []))

    if top.lower() not in cells:
        raise LoopError(f"no subcircuit {top}")
    return count(top.lower())


# INTEGRAL PATH STATE

def read_trace(path):
    """Time (s), sampler decision, gear and accumulator at every update, from the cosim wrapper's trace file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} was not written")
    rows = []
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 4 or not all(word.isdigit() for word in words):
            raise MeasureError(f"{path.name} line {number} is not four whole numbers: {line!r}")
        rows.append([int(word) for word in words])
    if not rows:
        raise MeasureError(f"{path.name} holds no update")
    table = numpy.array(rows)
    if numpy.any(table[:, 2] > 11) or numpy.any(table[:, 3] >= 1 << 21) or numpy.any(table[:, 1] > 1):
        raise MeasureError(f"{path.name} holds a gear, accumulator or decision out of range")
    return {"time": table[:, 0] * 1e-12, "early": table[:, 1], "gear": table[:, 2], "accumulator": table[:, 3]}


def ring_in_deck(wave, begin, end, kvp, level):
    """Ring frequency from clk_out's rising edges between begin and end, taken back to vprop = vcm with kvp."""
    missing = [name for name in ("v(clk_out)", "v(xpll.vprop)", "v(xpll.vcm)") if name not in wave]
    if missing:
        raise MeasureError(f"the ring check did not record {', '.join(missing)}")
    ring_edges = crossings(wave["time"], wave["v(clk_out)"], level, "rise")
    ring_edges = ring_edges[(ring_edges >= begin) & (ring_edges <= end)]
    if ring_edges.size < 5:
        raise MeasureError(f"only {ring_edges.size} ring edges between {begin * 1e9:.1f} and {end * 1e9:.1f} ns")
    hertz = (ring_edges.size - 1) / (ring_edges[-1] - ring_edges[0])
    inside = (wave["time"] >= ring_edges[0]) & (wave["time"] <= ring_edges[-1])
    offset = float(numpy.mean(wave["v(xpll.vprop)"][inside] - wave["v(xpll.vcm)"][inside]))
    return hertz / (1 + kvp * offset)


def lock_state(wave, window, lead, names=STATE_NODES):
    """Mean voltage of each node at lead before every compared edge of window, skipping instants before the wave."""
    window = numpy.asarray(window, float)
    instants = window - lead
    instants = instants[instants >= wave["time"][0]]
    if instants.size == 0:
        raise LoopError(f"no compared edge lies {lead * 1e9:.1f} ns after the start of the record")
    state = {}
    for name in names:
        vector = f"v({name})"
        if vector not in wave:
            raise LoopError(f"the settling run did not record {vector}")
        state[name] = float(numpy.mean(numpy.interp(instants, wave["time"], wave[vector])))
    return state


def held_state(trace, begin, end):
    """Mean accumulator in LSB over the updates between begin and end, and the gear at the last of them."""
    inside = (trace["time"] > begin) & (trace["time"] < end)
    if numpy.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two updates of the integral path between {begin * 1e9:.1f} and "
                           f"{end * 1e9:.1f} ns")
    return float(numpy.mean(trace["accumulator"][inside])) / 2048, int(trace["gear"][inside][-1])


def split_code(lsb):
    """Code and 11-bit fraction for an accumulator value in LSB, held inside 0 to 1023 + 2047/2048."""
    total = int(round(min(max(lsb, 0.0), 1024 - 1 / 2048) * 2048))
    return total >> 11, total & 2047


# SPUR

def spur_dbc(ring_edges, reference_period=PERIOD):
    """Reference spur from the output's edge times over whole reference periods.

    The edge times less a straight line give the output's timing error. Its component at the reference
    frequency, A seconds, is a phase modulation of index 2 pi A / T, whose first sidebands lie 20 log10 of half
    the index below the carrier.
    """
    edges = numpy.asarray(ring_edges, float)
    if edges.size < 8 or numpy.any(numpy.diff(edges) <= 0):
        raise MeasureError(f"{edges.size} output edges, or edges out of order; a spur needs a clean record")
    span = edges[-1] - edges[0]
    if span < 2 * reference_period * 0.99:
        raise MeasureError(f"the edges span {span * 1e9:.1f} ns, less than two reference periods")
    index = numpy.arange(edges.size)
    slope, offset = numpy.polyfit(index, edges, 1)
    error = edges - (offset + slope * index)
    angle = 2 * numpy.pi * (edges - edges[0]) / reference_period
    amplitude = 2 * math.hypot(numpy.mean(error * numpy.cos(angle)), numpy.mean(error * numpy.sin(angle)))
    if amplitude < 1e-21:
        raise MeasureError("the output edges carry no component at the reference frequency")
    return 20 * math.log10(numpy.pi * amplitude / slope)


# PRESET

def band_guess(first, second):
    """Band whose code-512 frequency lies nearest the target, from two (band, Hz) points, bands being geometric."""
    (band_a, hertz_a), (band_b, hertz_b) = first, second
    if band_a == band_b or hertz_a <= 0 or hertz_b <= 0:
        raise LoopError("a band guess needs two different bands with positive frequencies")
    ratio = (hertz_a / hertz_b) ** (1 / (band_b - band_a))
    predicted = {band: hertz_a * ratio ** (band_a - band) for band in range(8)}
    return min(predicted, key=lambda band: abs(math.log(predicted[band] / TARGET_HZ)))


def code_for(points, target=TARGET_HZ):
    """Code that gives target on the straight line through (code, Hz) points of one band, and its slope."""
    codes = numpy.array([code for code, _ in points], float)
    hertz = numpy.array([value for _, value in points], float)
    if numpy.unique(codes).size < 2:
        raise LoopError("a tuning line needs two different codes")
    slope, offset = numpy.polyfit(codes, hertz, 1)
    if slope <= 0:
        raise LoopError(f"the ring's frequency falls with code ({slope / 1e6:.3f} MHz per LSB)")
    return int(min(max(round((target - offset) / slope), 0), 1023)), float(slope)


def dac_deck(includes, codes, vidac=DAC_VOLTS):
    """Operating point of the bias and one DAC a code, each sourcing into vidac."""
    lines = [f"* DAC currents at codes {', '.join(map(str, codes))}", includes, ".option klu", "",
             "vsupply vdd 0 {vdd}", "xbias vdd 0 vdd 0 vbn vbp vbcn vbcp vbt vcm scofab_bias"]
    for index, code in enumerate(codes):
        therm = ["vdd" if line < code // 32 else "0" for line in range(31)]
        binary = ["vdd" if code >> bit & 1 else "0" for bit in range(5)]
        lines.append(wrap(therm + binary + ["vbt", "vbcp", "0", f"idac{index}", "vdd", "0", "scofab_dac"], f"xdac{index}"))
        lines.append(f"vsink{index} idac{index} 0 {vidac:g}")
    lines += [".control", "op", *[f"print i(vsink{index})" for index in range(len(codes))], ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_fit(code, hertz, hertz_per_code, amps, amps_per_code, hertz_offset, offset):
    """Stand-in ring matched to the transistor ring at one code and to its slope and proportional gain."""
    if amps_per_code <= 0:
        raise LoopError(f"the DAC current falls with code ({amps_per_code * 1e9:.2f} nA per LSB)")
    slope = hertz_per_code / amps_per_code
    kvp = (hertz_offset / hertz - 1) / offset
    return RingFit(fmid=hertz + slope * (100e-6 - amps), slope=slope, kvp=kvp, rin=DAC_VOLTS / amps)
