import numpy

CODES = 1024
UNITS = 31
BITS = 5
LINE_RESISTANCE = 1e3  # logic driver impedance, ohms
HOLD = 1e-3  # staircase time for each code, s


class LinearityError(ValueError):
    pass


def code_lines(code):
    """Levels (0 or 1) of therm0..therm30 and bin0..bin4 for a code."""
    if not 0 <= code < CODES:
        raise LinearityError(f"code {code} lies outside 0..{CODES - 1}")
    units, binary = divmod(code, 32)
    return [int(k < units) for k in range(UNITS)] + [(binary >> k) & 1 for k in range(BITS)]


def line_names():
    return [f"therm{k}" for k in range(UNITS)] + [f"bin{k}" for k in range(BITS)]


def line_source(index, vdd):
    """Bench driver for one code line as a function of the swept code voltage v(code)."""
    if index < UNITS:
        return f"v = v(code) > {32 * (index + 1) - 0.5} ? {vdd} : 0"
    bit = index - UNITS
    return f"v = {vdd} * (floor(v(code) / {2 ** bit} + 0.25 / {2 ** bit}) - 2 * floor(v(code) / {2 ** (bit + 1)} + 0.25 / {2 ** (bit + 1)}))"


def code_clock(hold=HOLD):
    """Bench source for v(code): each code is held for one hold time, starting a quarter hold early."""
    return f"v = floor(time / {hold:g} + 0.25)"


def sweep_deck(includes, vdd, load, table="codes.txt", hold=HOLD):
    """A deck that steps the DAC through every code in one slow transient staircase and writes idac and the code."""
    names = line_names()
    lines = ["* dac code staircase", includes, f"vsup vdd 0 {vdd}", f"bcode code 0 {code_clock(hold)}"]

    # BIAS AND DAC
    lines += ["ven en_drive 0 {vdd}", f"ren en_drive en {LINE_RESISTANCE:g}",
              "xbias vdd 0 en 0 vbn vbp vbcn vbcp vbt vcm scofab_bias",
              f"xdac {' '.join(names)} vbt vbcp 0 idac vdd 0 scofab_dac",
              "vidac idac idac_load 0", load]

    # CODE LINES
    for index, name in enumerate(names):
        lines += [f"b{name} {name}_drive 0 {line_source(index, vdd)}", f"r{name} {name}_drive {name} {LINE_RESISTANCE:g}"]

    # Each time step starts Newton from the last solution, which a .dc sweep does not do, and the
    # steps are far longer than any time constant, so the settled point is the DC point. Gear is used
    # because trap keeps an undamped alternating error at such steps, and trtol is opened so that the
    # steps stay at half a hold. Device bypass stays off, because with it the operating point of the
    # filtered bias converged falsely (its inverters at mid-rail) in one mismatch sample at tt.
    lines += [".option method=gear trtol=1e7 bypass=0"]
    control = [".control", "set wr_singlescale", "set wr_vecnames",
               f"tran {hold / 2:g} {(CODES - 0.5) * hold:g} 0 {hold / 2:g}",
               "let idac = i(vidac)", f"wrdata {table} idac v(code)", ".endc"]
    return "\n".join(lines + control + [".end"]) + "\n"


def settled_rows(time, step, count, hold=HOLD):
    """Row of the last time point of each step 0..count-1 of a staircase, checked to lie in its settled half."""
    time, step = numpy.asarray(time, float), numpy.asarray(step, float)
    if time.shape != step.shape or time.size < 2:
        raise LinearityError("time and step need the same length of at least two points")
    if numpy.any(numpy.diff(time) <= 0):
        raise LinearityError("the staircase's time does not rise on every row")
    whole = numpy.isclose(step, numpy.round(step), atol=1e-6)
    if not whole.all():
        raise LinearityError(f"row {int(numpy.argmin(whole))} holds a step that is not whole")
    step = numpy.round(step).astype(int)
    if step[0] != 0:
        raise LinearityError(f"row 0 holds step {step[0]}, not 0")
    jumps = numpy.nonzero((numpy.diff(step) < 0) | (numpy.diff(step) > 1))[0]
    if jumps.size:
        raise LinearityError(f"row {jumps[0] + 1} holds step {step[jumps[0] + 1]} after step {step[jumps[0]]}")
    if step[-1] != count - 1:
        raise LinearityError(f"the staircase ends at step {step[-1]}, not {count - 1}")
    last = numpy.searchsorted(step, numpy.arange(count), side="right") - 1

    # SETTLING
    # Step 0 is the operating point itself. Every later step needs the time point where it switched and
    # at least one more, half a hold or more after it was applied.
    applied = (numpy.arange(count) - 0.25) * hold
    applied[0] = time[0] - hold
    rows = numpy.diff(numpy.concatenate(([-1], last)))
    early = numpy.nonzero((time[last] - applied < hold / 2 * (1 - 1e-6)) | ((rows < 2) & (numpy.arange(count) > 0)))[0]
    if early.size:
        late = (time[last[early[0]]] - applied[early[0]]) / hold
        raise LinearityError(f"step {early[0]} was last sampled {late:.2f} of a hold after it was applied, "
                             f"in {rows[early[0]]} time points, before it settled")
    return last


def read_sweep(columns, codes=CODES, hold=HOLD):
    """idac in amps for codes 0..codes-1 from the staircase table, each taken at the last time point of its code."""
    if not {"time", "idac", "v(code)"} <= set(columns):
        raise LinearityError(f"the sweep table holds {sorted(columns)}, not time, idac and v(code)")
    rows = settled_rows(columns["time"], columns["v(code)"], codes, hold)
    current = numpy.asarray(columns["idac"], float)[rows]
    if not numpy.all(numpy.isfinite(current)):
        raise LinearityError(f"code {int(numpy.argmin(numpy.isfinite(current)))} has no finite current")
    return current


def linearity(current, segment=32):
    """DNL, INL and carry steps in LSB of the run's own average step, from idac at every code."""
    current = numpy.asarray(current, float)
    if current.ndim != 1 or current.size < 2 * segment:
        raise LinearityError(f"need one current per code, at least {2 * segment}, got shape {current.shape}")
    if not numpy.all(numpy.isfinite(current)):
        raise LinearityError(f"code {int(numpy.argmin(numpy.isfinite(current)))} has no finite current")
    codes = current.size - 1
    lsb = (current[-1] - current[0]) / codes
    if not lsb > 0:
        raise LinearityError(f"idac does not rise from the first code to the last ({current[0]:g} to {current[-1]:g} A)")

    # DNL AND INL
    steps = numpy.diff(current) / lsb
    dnl = steps - 1
    inl = (current - current[0]) / lsb - numpy.arange(current.size)

    # CARRIES
    carries = steps[segment - 1::segment]
    return {"dnl": dnl, "inl": inl, "lsb": lsb, "carries": carries,
            "dnl_min_lsb": float(dnl.min()), "dnl_min_code": int(dnl.argmin()) + 1,
            "dnl_max_lsb": float(dnl.max()), "dnl_max_code": int(dnl.argmax()) + 1,
            "inl_max_lsb": float(numpy.abs(inl).max()), "inl_max_code": int(numpy.abs(inl).argmax()),
            "carry_spread_lsb": float(carries.max() - carries.min())}


def compliance_steps(low=0.3, high=1.2, step=0.01):
    return int(round((high - low) / step)) + 1


def compliance_deck(includes, vdd, codes, low=0.3, high=1.2, step=0.01, hold=HOLD):
    """idac against a forced output voltage, one staircase of the voltage for each code."""
    names = line_names()
    count = compliance_steps(low, high, step)
    lines = ["* dac compliance", includes, f"vsup vdd 0 {vdd}",
             "ven en_drive 0 {vdd}", f"ren en_drive en {LINE_RESISTANCE:g}",
             "xbias vdd 0 en 0 vbn vbp vbcn vbcp vbt vcm scofab_bias",
             f"xdac {' '.join(names)} vbt vbcp 0 idac vdd 0 scofab_dac",
             "vout idac forced 0", f"bstep level 0 {code_clock(hold)}", f"bforce forced 0 v = {low:g} + {step:g} * v(level)"]
    levels = code_lines(codes[0])
    for name, level in zip(names, levels):
        lines += [f"v{name} {name}_drive 0 {level * vdd}", f"r{name} {name}_drive {name} {LINE_RESISTANCE:g}"]
    lines += [".option method=gear trtol=1e7 bypass=0"]
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        new = code_lines(code)
        control += [f"alter v{name} dc={level * vdd}" for name, level, old in zip(names, new, levels) if level != old]
        control += [f"tran {hold / 2:g} {(count - 0.5) * hold:g} 0 {hold / 2:g}", f"let idac_{code} = i(vout)",
                    f"wrdata compliance_{code}.txt idac_{code} v(forced) v(level)"]
        levels = new
    control += [".endc"]
    return "\n".join(lines + control + [".end"]) + "\n"


def read_compliance(columns, code, count, hold=HOLD):
    """Forced voltage and idac at the settled point of each voltage step of one compliance table."""
    names = {"time", f"idac_{code}", "v(forced)", "v(level)"}
    if not names <= set(columns):
        raise LinearityError(f"the compliance table holds {sorted(columns)}, not {sorted(names)}")
    rows = settled_rows(columns["time"], columns["v(level)"], count, hold)
    return numpy.asarray(columns["v(forced)"], float)[rows], numpy.asarray(columns[f"idac_{code}"], float)[rows]


def compliance(voltage, current, low, high, centre=0.75):
    """Largest change of idac over low..high volts, as a fraction of idac at centre."""
    voltage, current = numpy.asarray(voltage, float), numpy.asarray(current, float)
    if voltage.shape != current.shape or voltage.size < 3:
        raise LinearityError("voltage and current need the same length of at least three points")
    if not voltage.min() <= low < centre < high <= voltage.max():
        raise LinearityError(f"the sweep {voltage.min():g} to {voltage.max():g} V does not cover {low:g} to {high:g} V")
    inside = (voltage >= low - 1e-9) & (voltage <= high + 1e-9)
    reference = numpy.interp(centre, voltage, current)
    if not reference > 0:
        raise LinearityError(f"idac at {centre:g} V is {reference:g} A, not a current out of the DAC")
    return float(numpy.abs(current[inside] - reference).max() / reference)
