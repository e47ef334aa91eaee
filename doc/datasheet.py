import argparse
import csv
import itertools
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "biome_cascade.toml"
PENDING = ROOT / "signoff" / "pending"
README = ROOT / "README.md"
OUT = ROOT / "doc" / "datasheet.md"
CROSSINGS_DOC = ROOT / "doc" / "crossings.md"
CROSSINGS_CONFIG = ROOT / "crossings" / "biome_cascade_crossings.toml"

COLUMNS = ("row", "where", "value", "unit")
NOT_MEASURED = "not measured"
NOT_APPLICABLE = "n/a"

# integ1 is simulated from its extracted layout in every bench that instantiates it, while
# signoff labels every row of a configuration of kind models "schematic".
EXTRACTED_BENCHES = ("integ1_gain", "integ1_settle", "integ1_top_step", "comp_resolve", "top_dc", "top_seq")
SOURCES = {
    "model": "rtl/mash_model.sv in Icarus, with the block parameters that the model bench measures on the "
             "transistors of the same corner or sample (integ1 extracted)",
    "extracted": "transistors, integ1 from its extracted layout (capacitance only) and the other blocks from "
                 "their schematics",
    "schematic": "transistors, from the schematics, with junction areas and estimated wire loads",
    "rtl": "the combiner RTL around the model in Icarus",
    "routed": "the combiner as routed by the OpenROAD flow on the platform's slow and fast Liberty",
}

PLOTS = (
    ("model_spectrum_tt.png", "Output spectrum of the model at -6 dBFS"),
    ("model_sndr_level.png", "SNDR of the model against input level"),
    ("model_sndr_ratio.png", "SNDR of the model against the stage-2 charge ratios"),
    ("integ1_layout.png", "integ1 as drawn"),
    ("top_seq_tt.png", "Integrator outputs over a slow input ramp at tt"),
)

DESCRIPTION = """\
BIOME-CASCADE is a 1-1 MASH switched-capacitor delta-sigma modulator for one I or Q channel
of a low-IF narrowband receiver. It is built in IHP SG13G2 with 1.2 V sg13_lv MOS devices and
cap_cmim capacitors. It samples at 16 MS/s with an oversampling ratio of 64, which gives a
125 kHz signal band, and the specification asks for 60 dB SNDR at -6 dBFS.

Two first-order switched-capacitor stages with 1-bit quantizers are cascaded. Each integrator
is built on a fully differential folded-cascode OTA with switched-capacitor common-mode
feedback, and each comparator is a StrongARM latch with an SR latch. The second stage takes
the first stage's quantization error E1 as charge, and the cancellation logic forms
V = V1 + V2 - z^-1 V2, so E1 cancels and the second stage's error keeps second-order shaping.
DOUT[1:0] carries (V + 3)/2. With TEST asserted it carries the raw bits {V1, V2}, from which
a tester can estimate the E1 leakage ([doc/leakage.md](leakage.md)).

The first integrator is drawn ([doc/integ1_layout.md](integ1_layout.md)) and is simulated
from its extracted layout. The other analog blocks are simulated from their schematics. Long
records, such as those of the SNDR, come from the real-number model ([doc/model.md](model.md)),
whose block parameters are measured on the transistors at each corner.
"""


class DatasheetError(Exception):
    pass


# CONFIGURATION
def load_config(path):
    """Corners and [[spec]] rows of a configuration, included files first."""
    path = Path(path)
    with open(path, "rb") as stream:
        data = tomllib.load(stream)
    includes = data.get("include", [])
    corners, specs = [], []
    for include in [includes] if isinstance(includes, str) else includes:
        included = include if Path(include).is_absolute() else _resolve(path, include)
        more_corners, more_specs = load_config(included)
        corners += more_corners
        specs += more_specs
    corners += data.get("corner", [])
    specs += data.get("spec", [])
    return corners, specs


# Includes are written from the project's root, so a relative one is tried there first.
def _resolve(config, include):
    for base in (ROOT, config.parent):
        candidate = base / include
        if candidate.is_file():
            return candidate
    raise DatasheetError(f"{config}: included file {include} not found")


def source_of(spec):
    bench = spec["figure"].split(".", 1)[0]
    if bench == "model":
        return "model"
    if bench in EXTRACTED_BENCHES:
        return "extracted"
    if bench == "logic_tb":
        return "rtl"
    if bench == "logic_flow":
        return "routed"
    return "schematic"


def limit_text(spec):
    bounds = []
    if "min" in spec:
        bounds.append(f">= {spec['min']:g}")
    if "max" in spec:
        bounds.append(f"<= {spec['max']:g}")
    return ", ".join(bounds)


def meets(spec, value):
    return spec.get("min", -math.inf) <= value <= spec.get("max", math.inf)


# The worst figure is the one with the least margin to either bound.
def margin(spec, value):
    margins = []
    if "min" in spec:
        margins.append(value - spec["min"])
    if "max" in spec:
        margins.append(spec["max"] - value)
    return min(margins) if margins else 0.0


def worst(spec, values):
    return min(values, key=lambda value: margin(spec, value))


def conditions_of(spec):
    """Every combination of the row's `at` settings, as dicts of strings."""
    at = spec.get("at", {})
    names = sorted(at)
    choices = [at[name] if isinstance(at[name], list) else [at[name]] for name in names]
    return [dict(zip(names, (_plain(value) for value in combination))) for combination in itertools.product(*choices)]


def _plain(value):
    try:
        return f"{float(value):g}"
    except (TypeError, ValueError):
        return str(value)


def conditions_text(conditions):
    words = []
    for name, value in conditions.items():
        if name == "temp":
            words.append(f"{value} C")
        elif name == "vdd":
            words.append(f"{value} V")
        else:
            words.append(f"{name} = {value}")
    return ", ".join(words)


# RUN FOLDERS
@dataclass
class Run:
    number: int
    folder: Path
    command: str
    values: dict = field(default_factory=dict)  # (row, where) -> (value, unit)
    report: dict | None = None
    problems: list = field(default_factory=list)
    readable: bool = False


def values_path(folder):
    folder = Path(folder)
    if (folder / "spec").is_dir() or not (folder / "values.csv").exists():
        return folder / "spec" / "values.csv"
    return folder / "values.csv"


def read_values(path):
    """Figures of a values.csv, the lines that could not be read, and whether the file was read at all."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        return {}, [f"{path} cannot be read ({type(error).__name__}: {error})"], False
    lines = list(csv.reader(text.splitlines()))
    if not lines or any(column not in lines[0] for column in COLUMNS):
        head = ",".join(lines[0]) if lines else "nothing"
        return {}, [f"{path} has no header with the columns {', '.join(COLUMNS)} (its first line is '{head}')"], False

    header = lines[0]
    index = {column: header.index(column) for column in COLUMNS}
    values, problems, conflicts = {}, [], set()
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        shown = ",".join(fields)
        if len(fields) != len(header):
            problems.append(f"{path}:{number}: '{shown}' has {len(fields)} fields, not {len(header)}")
            continue
        row, where, unit = (fields[index[column]].strip() for column in ("row", "where", "unit"))
        try:
            value = float(fields[index["value"]])
        except ValueError:
            value = math.nan
        if not row or not where or not math.isfinite(value):
            problems.append(f"{path}:{number}: '{shown}' holds no row, place or finite value")
            continue
        key = (row, where)
        if key in values and values[key][0] != value:
            conflicts.add(key)
            problems.append(f"{path}:{number}: {row} at {where} is given twice with different values")
        values[key] = (value, unit)
    for key in conflicts:
        del values[key]
    return values, problems, True


def read_report(folder):
    path = Path(folder) / "report.json"
    if not path.is_file():
        return None, None
    try:
        return json.loads(path.read_text()), None
    except (OSError, ValueError) as error:
        return None, f"{path} cannot be read ({type(error).__name__}: {error})"


def load_run(number, folder, command):
    run = Run(number, Path(folder), command)
    values = values_path(folder)
    run.values, run.problems, run.readable = read_values(values)
    run.report, problem = read_report(values.parent.parent if values.parent.name == "spec" else values.parent)
    if problem:
        run.problems.append(problem)
    return run


def report_items(report):
    if not report:
        return {}
    items = report.get("checks", {}).get("spec", {}).get("items", [])
    return {item.get("name"): item for item in items if isinstance(item, dict)}


# PLACES
PLACE = re.compile(r"(?P<corner>\w+?)(?:[ _]sample[ _](?P<sample>\d+))?(?P<rest>(?: +\S+=\S+)*)")


def parse_where(where, corners):
    """Corner, sample number (or None) and `at` settings of a place in values.csv, or None."""
    match = PLACE.fullmatch(where.strip())
    if not match or match["corner"] not in corners:
        return None
    settings = dict(item.split("=", 1) for item in match["rest"].split())
    return match["corner"], (int(match["sample"]) if match["sample"] else None), \
        {name: _plain(value) for name, value in settings.items()}


# FIGURES
@dataclass
class Cell:
    text: str
    runs: set = field(default_factory=set)


@dataclass
class Figures:
    corners: list
    runs: list
    table: dict = field(default_factory=dict)  # (row, corner, sample, settings) -> (value, unit, run)
    left_out: list = field(default_factory=list)
    missing: list = field(default_factory=list)
    problems: list = field(default_factory=list)


def gather(runs, corners, specs):
    """Place every figure of every run, the later run winning where two give the same figure."""
    figures = Figures(corners, runs)
    known = {spec["name"]: spec for spec in specs}
    for run in runs:
        for (row, where), (value, unit) in run.values.items():
            place = parse_where(where, corners)
            if row not in known:
                figures.left_out.append(f"{row} at {where} (run {run.number}): no such row in the configuration")
                continue
            if place is None:
                figures.left_out.append(f"{row} at {where} (run {run.number}): the place is not a corner or sample")
                continue
            if known[row].get("unit") and unit != known[row]["unit"]:
                figures.problems.append(f"{row} at {where} (run {run.number}) is in '{unit}', where the row is in "
                                        f"'{known[row]['unit']}'")
                continue
            corner, sample, settings = place
            key = (row, corner, sample, tuple(sorted(settings.items())))
            figures.table[key] = (value, unit, run.number)
    return figures


def row_corners(spec, corners):
    return [corner for corner in corners if corner in spec.get("corners", corners)]


def corner_cell(figures, spec, corner):
    """The row's figure at one corner, or the worst over its `at` settings."""
    name = spec["name"]
    expected = [tuple(sorted(conditions.items())) for conditions in conditions_of(spec)]
    found = [(settings, figures.table[(name, corner, None, settings)]) for settings in expected
             if (name, corner, None, settings) in figures.table]
    for settings in expected:
        if (name, corner, None, settings) not in figures.table:
            shown = f" at {conditions_text(dict(settings))}" if settings else ""
            figures.missing.append(f"{name} at {corner}{shown}")
    if len(found) < len(expected):
        return Cell(NOT_MEASURED)
    value = worst(spec, [entry[0] for _, entry in found])
    return Cell(f"{value:.4g}", {entry[2] for _, entry in found})


def sample_spread(figures, spec, corner):
    """Least and greatest figure over the samples at one corner, with the count that meets the row."""
    name = spec["name"]
    count = int(spec["samples"])
    entries = [figures.table[(name, corner, sample, ())] for sample in range(1, count + 1)
               if (name, corner, sample, ()) in figures.table]
    missing = [sample for sample in range(1, count + 1) if (name, corner, sample, ()) not in figures.table]
    if missing:
        figures.missing.append(f"{name} at {corner}, samples {_ranges(missing)}")
    values = [entry[0] for entry in entries]
    runs = {entry[2] for entry in entries}
    met = sum(meets(spec, value) for value in values)
    count_text = f"{met} of {count}" + (f" ({len(missing)} {NOT_MEASURED})" if missing else "")
    if not values:
        return Cell(NOT_MEASURED), Cell(NOT_MEASURED), Cell(count_text)
    return Cell(f"{min(values):.4g}", runs), Cell(f"{max(values):.4g}", runs), Cell(count_text, runs)


def _ranges(numbers):
    groups = []
    for _, group in itertools.groupby(enumerate(numbers), key=lambda pair: pair[1] - pair[0]):
        group = [number for _, number in group]
        groups.append(f"{group[0]}" if len(group) == 1 else f"{group[0]} to {group[-1]}")
    return ", ".join(groups)


def note_left_out(figures, specs):
    """Figures that were given but belong to no cell of the datasheet."""
    by_name = {spec["name"]: spec for spec in specs}
    for (name, corner, sample, settings), (_, _, run) in sorted(figures.table.items(), key=lambda item: str(item[0])):
        spec = by_name[name]
        place = corner + (f" sample {sample}" if sample is not None else "") + \
            (f" at {conditions_text(dict(settings))}" if settings else "")
        if corner not in row_corners(spec, figures.corners):
            reason = "the row does not apply at this corner"
        elif "samples" in spec and sample is None:
            reason = "the nominal figure of a mismatch row"
        elif "samples" in spec and not 1 <= sample <= int(spec["samples"]):
            reason = f"the row has {spec['samples']} samples"
        elif "samples" not in spec and sample is not None:
            reason = "the row has no mismatch samples"
        elif "samples" not in spec and settings not in {tuple(sorted(c.items())) for c in conditions_of(spec)}:
            reason = "these settings are not the row's"
        else:
            continue
        figures.left_out.append(f"{name} at {place} (run {run}): {reason}")


# SIGNOFF STATUS
def status_text(spec, runs, cells):
    """signoff's own status of the row in each run that gave its figures."""
    numbers = sorted(set().union(*(cell.runs for cell in cells)))
    fallback = not numbers
    if fallback:
        judged = [run for run in runs if spec["name"] in report_items(run.report)]
        numbers = [judged[-1].number] if judged else []
    words = []
    for number in numbers:
        run = runs[number - 1]
        item = report_items(run.report).get(spec["name"])
        if run.report is None:
            text = "no report"
        elif item is None:
            text = "not in report"
        else:
            text = str(item.get("status", "?")) + (", pending" if item.get("pending") else "")
        words.append(f"{text} ({number})" if fallback or len(numbers) > 1 else text)
    return "; ".join(words) if words else "no report"


def runs_text(cells):
    numbers = sorted(set().union(*(cell.runs for cell in cells)))
    return ", ".join(str(number) for number in numbers) if numbers else "none"


# PENDING LIST
def read_pending(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        return [], [f"{path} cannot be read ({type(error).__name__})"]
    items, problems = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            problems.append(f"{path}:{number}: '{line.strip()}' gives no reason")
            continue
        items.append((parts[0], parts[1].strip()))
    return items, problems


# PORTS
def ports_table(readme):
    """The table under the README's Ports heading."""
    try:
        lines = Path(readme).read_text().splitlines()
    except OSError:
        return None
    for start, line in enumerate(lines):
        if line.strip() == "## Ports":
            break
    else:
        return None
    table = []
    for line in lines[start + 1:]:
        if line.startswith("#"):
            break
        if line.startswith("|"):
            table.append(line)
        elif table:
            break
    return table or None


# WRITING
def cell(text):
    return str(text).replace("|", "\\|")


def write_row(lines, cells):
    lines.append("| " + " | ".join(cell(text) for text in cells) + " |")


def corner_table(corners):
    lines = ["| Corner | MOS | VDD | Temperature | Resistors, capacitors, HBT | VREFP | VREFN | VCM | IBIAS |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        params = corner.get("params", {})
        passives = ", ".join(corner.get(kind, "typ") for kind in ("res", "cap", "hbt"))
        ibias = params.get("ibias")
        write_row(lines, [corner["name"], corner.get("process", ""), f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                          passives, _volts(params.get("vrefp")), _volts(params.get("vrefn")), _volts(params.get("vcm")),
                          f"{ibias * 1e6:g} uA" if ibias is not None else ""])
    return lines


def _volts(value):
    return f"{value:g} V" if value is not None else ""


def plot_caption(path):
    """The caption that the script which drew the PNG stored in it."""
    from PIL import Image

    with Image.open(path) as image:
        return image.text.get("Description")


def heading():
    return ["<!-- Generated by doc/datasheet.py from signoff's values.csv and report.json. Edit the script, "
            "not this file. -->", "", "# BIOME-CASCADE datasheet", "", DESCRIPTION.rstrip(), ""]


def ports_section(ports, figures):
    lines = ["## Ports", ""]
    if ports:
        return lines + ports + [""]
    figures.problems.append("README.md has no Ports table")
    return lines + ["The Ports table was not found in README.md.", ""]


def conditions_section(corners):
    temperatures = [corner["temp"] for corner in corners]
    supplies = [corner["vdd"] for corner in corners]
    same = all(corner.get("params") == corners[0].get("params") for corner in corners)
    lines = ["## Operating conditions", "",
             f"The IP runs from {min(supplies):g} to {max(supplies):g} V over {min(temperatures):g} to "
             f"{max(temperatures):g} C. The clock (16 MHz, 50%), the references and the bias current come from "
             "outside" + (" and are the same at every corner" if same else "") + ". The specification's corners are:",
             ""]
    return lines + corner_table(corners) + [""]


def figures_section(runs, specs, figures):
    corners = figures.corners
    lines = ["## Figures", "",
             "The figures come from the runs below. Where two runs give the same figure, the later one is taken.", "",
             "| Run | Made by | signoff's verdict |", "|---|---|---|"]
    for run in runs:
        verdict = run.report.get("verdict", "?") if run.report else "no report.json"
        write_row(lines, [run.number, run.command, verdict if run.readable else f"{verdict}, values.csv unread"])

    used = {source_of(spec) for spec in specs}
    lines += ["", "Each figure comes from one of these:", ""]
    lines += [f"- {name}: {text}." for name, text in SOURCES.items() if name in used] + [""]
    lines += [f"A cell reads \"{NOT_MEASURED}\" where the row applies and no run gave its figure, and "
              f"\"{NOT_APPLICABLE}\" at a corner where the row does not apply. Where a row is held at other "
              "settings of supply or temperature, the worst figure over them is given. The Signoff column is "
              "signoff's own status of the row in the run that gave the figures, or in the last run that judged "
              "the row where none gave a figure.", ""]

    lines += ["| Parameter | Row | Limit | Unit | " + " | ".join(corners) + " | Source | Run | Signoff |",
              "|" + "---|" * (7 + len(corners))]
    rows = [spec for spec in specs if not spec.get("stretch") and "samples" not in spec]
    for spec in rows:
        cells = [corner_cell(figures, spec, corner) if corner in row_corners(spec, corners) else Cell(NOT_APPLICABLE)
                 for corner in corners]
        write_row(lines, [spec.get("about", ""), spec["name"], limit_text(spec), spec.get("unit", "")]
                  + [cell.text for cell in cells] + [source_of(spec), runs_text(cells), status_text(spec, runs, cells)])
    lines.append("")
    for spec in rows:
        settings = [conditions_text(conditions) for conditions in conditions_of(spec) if conditions]
        if settings:
            lines += [f"{spec['name']} is run at {' and at '.join(settings)} in place of its corners' own settings.", ""]
    return lines


def stretch_section(runs, specs, figures):
    lines = ["## Stretch rows", "", "The stretch rows are printed and gate nothing.", "",
             "| Parameter | Row | Limit | Unit | Corner | Figure | Source | Run | Signoff |",
             "|---|---|---|---|---|---|---|---|---|"]
    for spec in (spec for spec in specs if spec.get("stretch")):
        for corner in row_corners(spec, figures.corners):
            figure = corner_cell(figures, spec, corner)
            write_row(lines, [spec.get("about", ""), spec["name"], limit_text(spec), spec.get("unit", ""), corner,
                              figure.text, source_of(spec), runs_text([figure]), status_text(spec, runs, [figure])])
    return lines + [""]


def mismatch_section(runs, specs, figures):
    lines = ["## Mismatch", "", "Each mismatch row is run with fixed seeds, and every sample must meet the row.", "",
             "| Parameter | Row | Corner | Samples | Limit | Unit | Least | Greatest | Met | Source | Run | Signoff |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for spec in (spec for spec in specs if "samples" in spec and not spec.get("stretch")):
        for corner in row_corners(spec, figures.corners):
            least, greatest, met = sample_spread(figures, spec, corner)
            write_row(lines, [spec.get("about", ""), spec["name"], corner, spec["samples"], limit_text(spec),
                              spec.get("unit", ""), least.text, greatest.text, met.text, source_of(spec),
                              runs_text([least]), status_text(spec, runs, [least])])
    return lines + [""]


def unmet_section(specs, figures, crossings_doc=CROSSINGS_DOC, crossings_config=CROSSINGS_CONFIG):
    """Every row missed at a locked corner, in words, with its figures at the crossings where they were run."""
    lines = ["## Rows not met", ""]
    missed = []
    for spec in specs:
        if spec.get("stretch") or "samples" in spec:
            continue
        at = []
        for corner in row_corners(spec, figures.corners):
            entries = [(key[3], entry) for key, entry in figures.table.items()
                       if key[0] == spec["name"] and key[1] == corner and key[2] is None]
            if entries:
                settings, entry = min(entries, key=lambda item: margin(spec, item[1][0]))
                if not meets(spec, entry[0]):
                    shown = f" with {conditions_text(dict(settings))}" if settings else ""
                    at.append(f"{entry[0]:.4g} {spec.get('unit', '')} at {corner}{shown}".replace("  ", " "))
        if at:
            missed.append((spec, at))
    if not missed:
        return lines + ["Every row is met at the corners above, apart from the mismatch samples.", ""]
    crossing_values, crossing_corners = {}, {}
    try:
        from doc import crossings_table
        config = crossings_table.read_config(crossings_config)
        crossing_corners = {corner["name"]: corner for corner in config["corner"]}
        crossing_values, _ = crossings_table.read_document(crossings_doc, [row["name"] for row in config["spec"]])
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        figures.problems.append(f"the crossings cannot be read ({type(error).__name__}: {error})")
    lines += ["These rows miss their limit at the corners named. Each stands in signoff/pending with its reason.", ""]
    for spec, at in missed:
        text = f"- {spec.get('about', spec['name'])} ({spec['name']}, {limit_text(spec)} {spec.get('unit', '')}): " \
               f"{', '.join(at)}."
        crossed = [(corner, value) for (row, corner), (value, _) in crossing_values.items() if row == spec["name"]]
        if crossed:
            low, high = min(value for _, value in crossed), max(value for _, value in crossed)
            places = sorted({f"{crossing_corners[corner]['temp']:g} C and {crossing_corners[corner]['vdd']:g} V"
                             for corner, _ in crossed if corner in crossing_corners})
            text += f" At the crossings ({', '.join(corner for corner, _ in sorted(crossed))}; " \
                    f"{'; '.join(places)}) it gives {low:.4g} to {high:.4g} {spec.get('unit', '')} on the schematic " \
                    "([doc/crossings.md](crossings.md))."
        lines.append(text.replace("  ", " "))
    return lines + [""]


def crossings_section():
    return ["## Corner crossings", "",
            "Each block's shortest bench was also run outside CI by `make crossings`, on the schematic, at twelve "
            "crossings of process, supply, temperature and passives beyond the corners above, and the figures are "
            "in [doc/crossings.md](crossings.md).", ""]


def plots_section(plot_folder, figures):
    lines = ["## Plots", ""]
    for name, alt in PLOTS:
        path = Path(plot_folder) / name
        caption = None
        if path.is_file():
            try:
                caption = plot_caption(path)
            except Exception as error:
                figures.problems.append(f"{path} cannot be read ({type(error).__name__}: {error})")
        if caption:
            lines += [f"![{alt}]({name})", "", caption, ""]
        else:
            lines += [f"{alt}: doc/{name} is not drawn, or carries no caption.", ""]
            figures.problems.append(f"doc/{name} is missing or has no caption from the script that draws it")
    return lines


def pending_section(pending):
    lines = ["## Open items", "",
             "The items below are not met yet and stand in [signoff/pending](../signoff/pending), rows of the "
             "configuration first.", ""]
    if not pending:
        return lines + ["No item was read from signoff/pending.", ""]
    lines += ["| Item | Reason |", "|---|---|"]
    for key, reason in sorted(pending, key=lambda item: ":spec:" not in item[0]):
        write_row(lines, [key, reason])
    return lines + [""]


def missing_section(figures, unread):
    lines = ["## Figures not measured", ""]
    if figures.missing:
        lines += ["No run gave these figures:", ""] + [f"- {item}" for item in figures.missing] + [""]
    else:
        lines += ["Every row has its figures.", ""]
    if unread:
        lines += ["These inputs are missing or could not be read in whole or in part:", ""]
        lines += [f"- {item}" for item in unread] + [""]
    if figures.left_out:
        lines += ["These figures were given but are not in the tables above:", ""]
        lines += [f"- {item}" for item in figures.left_out] + [""]
    return lines


def build(runs, corners, specs, pending, pending_problems, ports, plot_folder):
    figures = gather(runs, [corner["name"] for corner in corners], specs)
    lines = heading()
    lines += ports_section(ports, figures)
    lines += conditions_section(corners)
    lines += figures_section(runs, specs, figures)
    lines += stretch_section(runs, specs, figures)
    lines += mismatch_section(runs, specs, figures)
    lines += unmet_section(specs, figures)
    lines += crossings_section()
    lines += plots_section(plot_folder, figures)
    lines += pending_section(pending)

    note_left_out(figures, specs)
    unread = [problem for run in runs for problem in run.problems] + pending_problems + figures.problems
    lines += missing_section(figures, unread)
    return "\n".join(lines).rstrip() + "\n", figures, unread


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m doc.datasheet",
        description="Write doc/datasheet.md from the values.csv (and report.json) of signoff run folders.",
    )
    parser.add_argument("--run", nargs=2, action="append", required=True, metavar=("FOLDER", "COMMAND"),
                        help="a run folder (build/signoff/biome_cascade, a signoff sim --out folder or its spec "
                             "folder) and the run that made it, in Markdown; later runs win")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--pending", type=Path, default=PENDING)
    parser.add_argument("--readme", type=Path, default=README)
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)

    try:
        corners, specs = load_config(args.config)
    except (OSError, tomllib.TOMLDecodeError, DatasheetError) as error:
        print(f"datasheet: error: {args.config}: {error}", file=sys.stderr)
        return 1
    if not corners or not specs:
        print(f"datasheet: error: {args.config} holds no corners or no [[spec]] rows", file=sys.stderr)
        return 1

    runs = [load_run(number, folder, command) for number, (folder, command) in enumerate(args.run, start=1)]
    pending, pending_problems = read_pending(args.pending)
    text, figures, unread = build(runs, corners, specs, pending, pending_problems, ports_table(args.readme),
                                  args.out.parent)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)

    print(f"wrote {args.out}: {len(figures.missing)} figures not measured, {len(unread)} inputs unread in part, "
          f"{len(figures.left_out)} figures left out")
    failed = [run for run in runs if not run.readable]
    for run in failed:
        print(f"datasheet: error: run {run.number}: {run.problems[0]}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
