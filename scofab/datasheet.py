import argparse
import csv
import datetime
import fnmatch
import json
import math
import re
import string
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = Path(__file__).with_name("datasheet_template.md")
CORNERS = ("tt", "ss", "ff")
VERDICTS = {
    "PASS": "every check passed or had nothing to judge",
    "OPEN": "every check that failed is on the pending list",
    "FAIL": "a check failed that is not on the pending list",
}
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
TABLE_STATUS = re.compile(r"^(met|missed|not measured)( on the [a-z ]+)?( \(stretch\))?$")
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z_0-9]*) = (\S+)$")
PLOTS = ("tuning_tt.png", "lock_tt.png", "phase_noise_tt.png")

# What each bench simulates; netlist decides schematic or extracted for the transistor benches
BENCH_VIEWS = {
    "vco": "transistors",
    "pfdcp": "transistors",
    "sampler": "transistors",
    "dac": "transistors",
    "loop": "transistors",
    "standby": "transistors",
    "start": "transistors",
    "model": "model",
    "logic": "RTL",
    "flow": "logic layout",
}
FIGURE_VIEWS = {
    "loop.step_error_pct": "model and transistors",
    "logic.failures": "RTL around the model",
}
NETLIST_VIEWS = {"schematic": "schematic", "extracted": "extracted layout"}

# PINS OF SCOFAB_PLL
PINS = {
    "ref_in": ("in", "50 MHz reference, through scofab_refbuf", "running", "running"),
    "clk_out": ("out", "600 to 1000 MHz into the clock spine (0.25 pF, 100 Ω, 0.25 pF)", "running", "stopped"),
    "fb": ("out", "divided ring clock, to the logic", "50 MHz", "low"),
    "early": ("out", "sampler decision, to the logic", "dithers", "ignored"),
    "ref": ("out", "buffered reference, the logic's clock", "running", "running"),
    "therm": ("in", "DAC thermometer lines from the logic", "dithered by the sigma-delta", "held"),
    "bin": ("in", "DAC binary lines from the logic", "dithered by the sigma-delta", "held"),
    "band": ("in", "ring band, band 0 fastest", "held", "held"),
    "trim": ("in", "pump current above its fixed 16 units", "held", "held"),
    "p": ("in", "program counter, N = 2P + S", "held", "held"),
    "s": ("in", "swallow bit, N = 2P + S", "held", "held"),
    "off": ("in", "pump off, vprop rests at vcm", "low", "high"),
    "en": ("in", "ring enable; the bias stays up in standby", "high", "low"),
    "settle": ("in", "bias filter bypass, high while the sequencer waits for the bias", "low", "low"),
    "rst": ("in", "divider reset", "low", "high"),
    "vdd": ("supply", "1.8 V ± 5%", "", ""),
    "vss": ("supply", "ground", "", ""),
}


class DatasheetError(ValueError):
    pass


@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    minimum: float | None
    maximum: float | None
    stretch: bool = False
    corners: list = field(default_factory=list)
    reason: str = ""
    samples: int = 0
    project: bool = False


@dataclass
class Value:
    where: str
    value: float
    unit: str
    netlist: str

    @property
    def corner(self):
        return self.where.split()[0]


@dataclass
class Report:
    name: str
    verdict: str
    version: str
    not_run: list
    items: dict
    commit: str = ""


@dataclass
class TableLine:
    worst: str
    where: str
    status: str


@dataclass
class Entry:
    row: Row
    status: str
    view: str
    cells: dict
    best: str
    reason: str


# READING

def read_text(path, what):
    path = Path(path)
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise DatasheetError(f"{what} {path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{what} {path} can't be read: {error}") from None


def read_toml(path, what):
    try:
        return tomllib.loads(read_text(path, what))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{what} {path} is not TOML: {error}") from None


def read_rows(limits_path, config_path):
    rows = []
    for path, project in ((limits_path, False), (config_path, True)):
        for entry in read_toml(path, "configuration").get("spec", []):
            missing = [key for key in ("name", "figure", "about", "unit") if key not in entry]
            if missing or ("min" not in entry and "max" not in entry):
                raise DatasheetError(f"row {entry.get('name', '?')} of {path} lacks {', '.join(missing) or 'a limit'}")
            rows.append(Row(entry["name"], entry["figure"], entry["about"], entry["unit"], entry.get("min"),
                            entry.get("max"), entry.get("stretch", False), entry.get("corners", []),
                            entry.get("reason", ""), entry.get("samples", 0), project))
    names = [row.name for row in rows]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise DatasheetError(f"rows given twice: {', '.join(repeated)}")
    if not rows:
        raise DatasheetError(f"{limits_path} and {config_path} hold no rows")
    return rows


def read_corners(limits_path):
    corners = read_toml(limits_path, "limits file").get("corner", [])
    if not corners:
        raise DatasheetError(f"{limits_path} holds no corners")
    return corners


def read_values(path):
    lines = read_text(path, "values file").splitlines()
    if not lines or next(csv.reader(lines[:1])) != VALUE_COLUMNS:
        raise DatasheetError(f"{path} does not begin with the header {','.join(VALUE_COLUMNS)}")
    values, seen = {}, set()
    for number, fields in enumerate(csv.reader(lines[1:]), start=2):
        if not fields:
            continue
        if len(fields) != len(VALUE_COLUMNS) or not all(fields[:2]):
            raise DatasheetError(f"{path} line {number} is not row,where,value,unit,netlist: {','.join(fields)}")
        row, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path} line {number} has no number in its value: {text!r}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {number} gives {text} for {row} at {where}")
        if (row, where) in seen:
            raise DatasheetError(f"{path} line {number} repeats {row} at {where}")
        seen.add((row, where))
        values.setdefault(row, []).append(Value(where, value, unit, netlist))
    return values


def read_report(path):
    try:
        data = json.loads(read_text(path, "report"))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"report {path} is not JSON: {error}") from None
    try:
        verdict = data["verdict"]
        spec = data["checks"]["spec"]["items"]
        items = {item["name"]: item for item in spec}
    except (KeyError, TypeError):
        raise DatasheetError(f"report {path} has no verdict or no items of the spec check") from None
    if verdict == "PARTIAL":
        raise DatasheetError(f"report {path} is of a partial run (--only or --early); a datasheet needs a whole run")
    if verdict not in VERDICTS:
        raise DatasheetError(f"report {path} has the verdict {verdict!r}, not one of {', '.join(VERDICTS)}")
    return Report(data.get("name", ""), verdict, data.get("version", ""), data.get("not_run", []), items,
                  data.get("commit", ""))


def read_table(path):
    lines = [line for line in read_text(path, "table").splitlines() if line.strip()]
    if len(lines) < 2 or split_table_line(lines[0]) != TABLE_COLUMNS:
        raise DatasheetError(f"{path} does not begin with the header | {' | '.join(TABLE_COLUMNS)} |")
    table = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = split_table_line(line)
        if len(cells) != len(TABLE_COLUMNS) or not TABLE_STATUS.match(cells[7]):
            raise DatasheetError(f"{path} line {number} can't be read: {line}")
        if cells[0] in table:
            raise DatasheetError(f"{path} line {number} repeats the row {cells[0]!r}")
        table[cells[0]] = TableLine(cells[2], cells[4], cells[7])
    return table


def split_table_line(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return []
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_pending(path):
    pending = {}
    for number, line in enumerate(read_text(path, "pending list").splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise DatasheetError(f"{path} line {number} gives no reason for {parts[0]}")
        pending[parts[0]] = parts[1].strip()
    return pending


def read_figures(path):
    figures = {}
    for line in read_text(path, "bench log").splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                continue
    return figures


def read_pins(netlist_path, subcircuit="scofab_pll"):
    text = read_text(netlist_path, "netlist")
    match = re.search(rf"^\.subckt\s+{subcircuit}\b(.*(?:\n\+.*)*)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise DatasheetError(f"{netlist_path} has no .subckt {subcircuit} line")
    pins = match[1].replace("\n+", " ").split()
    buses = {}
    for pin in pins:
        name, index = re.fullmatch(r"(.*?)(\d*)", pin).groups()
        if index and name in PINS:
            buses.setdefault(name, []).append(int(index))
        else:
            buses.setdefault(pin, [])
    for name, indices in buses.items():
        if indices and sorted(indices) != list(range(len(indices))):
            raise DatasheetError(f"bus {name} of {subcircuit} is not numbered from 0 without gaps: {sorted(indices)}")
    undescribed = [name for name in buses if name not in PINS]
    unused = [name for name in PINS if name not in buses]
    if undescribed or unused:
        raise DatasheetError(f"pins of {subcircuit} and the datasheet's pin table differ: "
                             f"not described {undescribed}, not in the netlist {unused}")
    return buses


def pending_reason(pending, name, row):
    for key, reason in pending.items():
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(name, parts[0]) \
                and fnmatch.fnmatchcase(row, parts[2]):
            return reason
    return ""


# ROWS

def number(value):
    if value == 0:
        return "0"
    text = f"{value:.4g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        text = f"{mantissa}e{int(exponent)}"
    return text.replace("-", "−")


def limit(row):
    unit = "" if row.unit in ("ratios", "checks", "outputs", "cycles", "violations") else f" {row.unit}"
    if row.minimum is not None and row.maximum is not None:
        return f"{number(row.minimum)} to {number(row.maximum)}{unit}"
    if row.maximum is not None:
        return f"≤ {number(row.maximum)}{unit}"
    return f"≥ {number(row.minimum)}{unit}"


def corner_cells(row, values, corner_names):
    grouped = {}
    for value in values:
        if value.corner not in corner_names:
            raise DatasheetError(f"row {row.name} has a value at {value.where}, which is not a corner of the limits")
        grouped.setdefault(value.corner, []).append(value)
    cells = {}
    for corner in corner_names:
        found = grouped.get(corner, [])
        if len(found) == 1 and found[0].where == corner:
            cells[corner] = number(found[0].value)
        elif found:
            least = min(value.value for value in found)
            greatest = max(value.value for value in found)
            kind = "samples" if all("sample" in value.where for value in found) else "values"
            cells[corner] = f"{number(least)} to {number(greatest)} ({len(found)} {kind})"
        elif corner in expected_corners(row, corner_names):
            cells[corner] = "no figure"
        else:
            cells[corner] = "—"
    return cells


def expected_corners(row, corner_names):
    if row.corners:
        return row.corners
    if row.samples:
        return corner_names[:1]
    return corner_names


def view(row, values):
    bench = row.figure.split(".")[0]
    if row.figure in FIGURE_VIEWS:
        return FIGURE_VIEWS[row.figure]
    if bench not in BENCH_VIEWS:
        raise DatasheetError(f"row {row.name} takes its figure from the bench {bench}, whose view is not known")
    kind = BENCH_VIEWS[bench]
    if kind != "transistors":
        return kind
    netlists = sorted({value.netlist for value in values})
    unknown = [netlist for netlist in netlists if netlist not in NETLIST_VIEWS]
    if unknown:
        raise DatasheetError(f"row {row.name} has values on the netlist {unknown[0]!r}, which is not known")
    return " and ".join(NETLIST_VIEWS[netlist] for netlist in netlists) or "transistors"


def entry(row, report, table, values, pending, corner_names):
    line = table.get(row.about)
    if line is None:
        raise DatasheetError(f"row {row.name} ({row.about!r}) is not in the run's table")
    row_values = values.get(row.name, [])
    reason = pending_reason(pending, report.name, row.name)
    best = ""
    if row_values:
        worst = [value for value in row_values if value.where == line.where]
        if not worst:
            raise DatasheetError(f"row {row.name} has its worst case at {line.where!r} in the run's table, "
                                 "where the values file has none")
        best = f"{number(worst[0].value)} {row.unit} at {line.where}"
    if row.stretch:
        outcome = TABLE_STATUS.match(line.status)[1]
    else:
        item = report.items.get(row.name)
        if item is None:
            raise DatasheetError(f"row {row.name} has no item in the report's spec check")
        if item.get("status") not in ("pass", "fail"):
            raise DatasheetError(f"row {row.name} has the status {item.get('status')!r} in the report")
        outcome = "met" if item["status"] == "pass" else "missed"
    if not row_values:
        status = "not measured"
    elif reason or outcome != "met":
        status = "unmet"
    else:
        status = "met"
    shown = view(row, row_values)
    if status == "met" and "extracted layout" in row.about and "extracted" not in shown:
        status = "met on the schematic only"
    bench = row.figure.split(".")[0]
    return Entry(row, status, f"{shown}, {bench} bench", corner_cells(row, row_values, corner_names), best, reason)


def entries(rows, report, table, values, pending, corner_names):
    names = {row.name for row in rows}
    strays = sorted(set(values) - names) + sorted(set(report.items) - names)
    if strays:
        raise DatasheetError(f"the run has rows that the configuration lacks: {', '.join(strays)}")
    return [entry(row, report, table, values, pending, corner_names) for row in rows]


# TABLES

def markdown_table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return "\n".join(text)


def results_table(found, corner_names):
    header = ["row", "figure", "limit", *corner_names, "from", "status"]
    lines = [[f"{item.row.name}", item.row.about, limit(item.row), *(item.cells[corner] for corner in corner_names),
              item.view, status_cell(item)] for item in found]
    return markdown_table(header, lines)


def status_cell(item):
    if item.status.startswith("met"):
        return item.status
    return f"**{item.status}**"


def open_rows(found):
    lines = []
    for item in found:
        if item.status == "met":
            continue
        if item.status == "met on the schematic only":
            lines.append(f"- **{item.row.name}** ({item.status}). The specification judges this row on the extracted "
                         "layout, which the models configuration does not simulate yet.")
            continue
        best = f"This run gives {item.best}, its worst case." if item.best else "This run gives no figure."
        if item.reason:
            lines.append(f"- **{item.row.name}** ({item.status}). {best} Pending: {item.reason}.")
        elif item.row.stretch:
            lines.append(f"- **{item.row.name}** ({item.status}). {best} A stretch row gates nothing.")
        else:
            lines.append(f"- **{item.row.name}** ({item.status}). {best} The row is not on the pending list.")
    return "\n".join(lines) or "Every row is met in this run."


def narrow_rows(rows):
    lines = []
    for row in rows:
        if row.samples:
            lines.append(f"- {row.name}: {row.samples} mismatch samples with fixed seeds at tt.")
        elif row.corners:
            lines.append(f"- {row.name}: at {', '.join(row.corners)} only, because {row.reason}.")
    return "\n".join(lines)


def conditions_table(corners):
    lines = []
    for corner in corners:
        passives = "nominal" if "res" not in corner else f"res {corner['res']}, cap {corner.get('cap', '?')}"
        lines.append([corner["name"], corner["process"], f"{corner['vdd']:g} V",
                      f"{corner['temp']:g} °C".replace("-", "−"), passives])
    return markdown_table(["corner", "process", "supply", "temperature", "res_high_po and MIM"], lines)


def pins_table(buses):
    lines = []
    for name, indices in buses.items():
        direction, function, locked, standby = PINS[name]
        shown = f"{name}[{len(indices) - 1}:0]" if indices else name
        lines.append([shown, direction, function, locked, standby])
    return markdown_table(["pin", "direction", "function", "in lock", "in standby"], lines)


def ratio_table():
    lines = []
    for ratio in range(12, 21):
        program, swallow = divmod(ratio, 2)
        lines.append([ratio, ratio * 50, program, " ".join(f"{program >> bit & 1}" for bit in (3, 2, 1, 0)), swallow])
    return markdown_table(["N", "MHz", "P", "p3 p2 p1 p0", "s"], lines)


def power_table(run_folder, corner_names):
    spec = Path(run_folder) / "spec"
    ring, buffer, whole = {}, {}, {}
    for corner in corner_names:
        oscillator = read_figures(spec / "vco" / corner / "command.log")
        loop = read_figures(spec / "loop" / corner / "command.log")
        for figures, source, name, where in ((oscillator, ring, "ring_power_mw", "vco"),
                                             (oscillator, buffer, "buffer_power_mw", "vco"),
                                             (loop, whole, "power_mw", "loop")):
            if name not in figures:
                raise DatasheetError(f"the {where} bench at {corner} printed no {name}")
            source[corner] = figures[name]
    rest = {corner: whole[corner] - ring[corner] - buffer[corner] for corner in corner_names}
    lines = [["ring, DAC and transconductor, tuning point nearest 1 GHz", *(number(ring[c]) for c in corner_names),
              "schematic, vco bench"],
             ["output buffer into the spine load, same point", *(number(buffer[c]) for c in corner_names),
              "schematic, vco bench"],
             ["other blocks (bias, reference buffer, detector, pump, sampler, dividers), the difference",
              *(number(rest[c]) for c in corner_names), "schematic, both benches"],
             ["whole IP in lock at 1 GHz, N = 20", *(number(whole[c]) for c in corner_names),
              "schematic, loop bench"]]
    return markdown_table(["block", *(f"{c} (mW)" for c in corner_names), "from"], lines)


BUDGET_LINES = (("jitter_ring_inverters_ps", "ring inverters, keepers and band switches"),
                ("jitter_ring_mirrors_ps", "ring input mirrors and transconductor"),
                ("jitter_dac_bias_ps", "DAC and bias currents"),
                ("jitter_pump_rp_ps", "pump and Rp"),
                ("jitter_refbuf_detector_ps", "reference buffer and detector"),
                ("jitter_quantisation_ps", "DAC quantisation after the sigma-delta"),
                ("jitter_budget_ps", "root sum of squares"),
                ("dac_lsb_mhz", "DAC LSB at the lock point (MHz)"))


def budget_table(run_folder, corner_names):
    spec = Path(run_folder) / "spec"
    columns = {}
    for corner in corner_names:
        figures = read_figures(spec / "model" / corner / "command.log")
        missing = [name for name, _ in BUDGET_LINES if name not in figures]
        if missing:
            raise DatasheetError(f"the model bench at {corner} printed no {', '.join(missing)}")
        columns[corner] = figures
    lines = [[label, *(number(columns[corner][name]) for corner in corner_names)] for name, label in BUDGET_LINES]
    return markdown_table(["source (ps rms, 10 kHz to 25 MHz)", *corner_names], lines)


def jitter_status(found):
    rows = [item for item in found if item.row.figure.endswith("jitter_ps")]
    if not rows:
        raise DatasheetError("the configuration has no jitter row")
    if all(item.status == "not measured" for item in rows):
        return "The signoff run gives no jitter figure."
    return "The jitter rows and their figures are in the results above."


def provenance(report_path, report, commit, origin, found):
    if not commit:
        raise DatasheetError("the report records no commit, so pass the commit of the run (--commit)")
    stamp = datetime.datetime.fromtimestamp(Path(report_path).stat().st_mtime, datetime.timezone.utc)
    gating = [item for item in found if not item.row.stretch]
    counts = {status: sum(1 for item in gating if item.status == status)
              for status in ("met", "met on the schematic only", "unmet", "not measured")}
    where = f" ({origin})" if origin else ""
    return (f"This file is generated by scofab/datasheet.py (`make datasheet`) and is not edited by hand. Every figure "
            f"in its tables comes from one whole `signoff run` of commit {commit}{where}, whose report is dated "
            f"{stamp:%Y-%m-%d %H:%M} UTC (signoff {report.version or 'of unknown version'}). The run's verdict is "
            f"{report.verdict}, which means that {VERDICTS[report.verdict]}. Of the {len(gating)} rows that gate the "
            f"run, {counts['met']} are met, {counts['met on the schematic only']} are met on the schematic only, "
            f"{counts['unmet']} are unmet and {counts['not measured']} are not measured.")


def open_items(pending):
    lines = [f"- **{key}**: {reason}." for key, reason in pending.items() if ":spec:" not in key]
    return "\n".join(lines) or "No other item is open."


def check_plots(plot_folder):
    missing = [name for name in PLOTS if not (Path(plot_folder) / name).is_file()]
    if missing:
        raise DatasheetError(f"plots missing from {plot_folder}: {', '.join(missing)}")


# DOCUMENT

def build(run_folder, commit="", origin="", root=ROOT, **paths):
    unknown = set(paths) - {"limits", "config", "pending", "netlist", "plots", "template"}
    if unknown:
        raise TypeError(f"build takes no path named {', '.join(sorted(unknown))}")
    run_folder, root = Path(run_folder), Path(root)
    limits_path = paths.get("limits", root / "signoff" / "scofab.limits.toml")
    config_path = paths.get("config", root / "signoff" / "scofab.toml")
    rows = read_rows(limits_path, config_path)
    corner_names = [corner["name"] for corner in read_corners(limits_path)]
    report_path = run_folder / "report.json"
    report = read_report(report_path)
    commit = commit or report.commit
    values = read_values(run_folder / "spec" / "values.csv")
    table = read_table(run_folder / "spec" / "table.md")
    pending = read_pending(paths.get("pending", root / "signoff" / "pending"))
    found = entries(rows, report, table, values, pending, corner_names)
    check_plots(paths.get("plots", root / "doc" / "plots"))
    specification = [item for item in found if not item.row.stretch and not item.row.project]
    project = [item for item in found if not item.row.stretch and item.row.project]
    stretch = [item for item in found if item.row.stretch]
    fields = {
        "provenance": provenance(report_path, report, commit, origin, found),
        "conditions": conditions_table(read_corners(limits_path)),
        "pins": pins_table(read_pins(paths.get("netlist", root / "spice" / "scofab_pll.spice"))),
        "ratios": ratio_table(),
        "results": results_table(specification, corner_names),
        "project": results_table(project, corner_names),
        "stretch": results_table(stretch, corner_names),
        "narrow": narrow_rows(rows),
        "unmet": open_rows(found),
        "not_run": ", ".join(report.not_run) or "none",
        "jitter": jitter_status(found),
        "budget": budget_table(run_folder, corner_names),
        "power": power_table(run_folder, corner_names),
        "open_items": open_items(pending),
    }
    return string.Template(read_text(paths.get("template", TEMPLATE), "template")).substitute(fields)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="folder of a whole signoff run, such as build/signoff/scofab")
    parser.add_argument("output")
    parser.add_argument("--commit", default="", help="commit of the run, where the report records none")
    parser.add_argument("--origin", default="", help="where the run was made, such as CI on a clean clone")
    arguments = parser.parse_args()
    try:
        text = build(arguments.run, arguments.commit, arguments.origin)
    except DatasheetError as error:
        raise SystemExit(f"datasheet: {error}") from None
    Path(arguments.output).write_text(text, encoding="utf-8")


if __name__ == "__main__":
    main()
