import numpy

CODES = 1024
UNITS = 31
BITS = 5
LINE_RESISTANCE = 1e3  # logic driver impedance, ohms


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


def sweep_deck(includes, vdd, load, table="codes.txt"):
    """A deck that steps the DAC through every code in one DC sweep and writes idac against code."""
    names = line_names()
    lines = ["* dac code sweep", includes, f"vsup vdd 0 {vdd}", "vcode code 0 0"]

    # BIAS AND DAC
    lines += ["ven en_drive 0 {vdd}", f"ren en_drive en {LINE_RESISTANCE:g}",
              "xbias vdd 0 en vbn vbp vbcn vbcp vbt vcm scofab_bias",
              f"xdac {' '.join(names)} vbt vbcp idac vdd 0 scofab_dac",
              "vidac idac idac_load 0", load]

    # CODE LINES
    for index, name in enumerate(names):
        lines += [f"b{name} {name}_drive 0 {line_source(index, vdd)}", f"r{name} {name}_drive {name} {LINE_RESISTANCE:g}"]

    control = [".control", "set wr_singlescale", "set wr_vecnames", f"dc vcode 0 {CODES - 1} 1",
               "let idac = i(vidac)", f"wrdata {table} idac", ".endc"]
    return "\n".join(lines + control + [".end"]) + "\n"


def read_sweep(columns, codes=CODES):
    """idac in amps for codes 0..codes-1 from the sweep table's columns; every code exactly once."""
    if "idac" not in columns or "v-sweep" not in columns:
        raise LinearityError(f"the sweep table holds {sorted(columns)}, not v-sweep and idac")
    code, current = numpy.asarray(columns["v-sweep"], float), numpy.asarray(columns["idac"], float)
    if code.size != codes:
        raise LinearityError(f"the sweep table has {code.size} rows for {codes} codes")
    if not numpy.allclose(code, numpy.arange(codes), atol=1e-3):
        wrong = int(numpy.argmax(~numpy.isclose(code, numpy.arange(codes), atol=1e-3)))
        raise LinearityError(f"row {wrong} holds code {code[wrong]:g}, not {wrong}")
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


def compliance_deck(includes, vdd, codes, low=0.3, high=1.2):
    """idac against a forced output voltage, one DC sweep for each code."""
    names = line_names()
    lines = ["* dac compliance", includes, f"vsup vdd 0 {vdd}",
             "ven en_drive 0 {vdd}", f"ren en_drive en {LINE_RESISTANCE:g}",
             "xbias vdd 0 en vbn vbp vbcn vbcp vbt vcm scofab_bias",
             f"xdac {' '.join(names)} vbt vbcp idac vdd 0 scofab_dac", "vout idac 0 0.75"]
    levels = code_lines(codes[0])
    for name, level in zip(names, levels):
        lines += [f"v{name} {name}_drive 0 {level * vdd}", f"r{name} {name}_drive {name} {LINE_RESISTANCE:g}"]
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        new = code_lines(code)
        control += [f"alter v{name} dc={level * vdd}" for name, level, old in zip(names, new, levels) if level != old]
        control += [f"dc vout {low} {high} 0.01", f"let idac_{code} = i(vout)", f"wrdata compliance_{code}.txt idac_{code}"]
        levels = new
    control += [".endc"]
    return "\n".join(lines + control + [".end"]) + "\n"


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
