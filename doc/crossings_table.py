import argparse
import csv
import sys
import tomllib
from pathlib import Path

PASSIVES = ("res", "cap", "hbt")


def read_config(path):
    with open(path, "rb") as stream:
        return tomllib.load(stream)


def read_values(path):
    values = {}
    with open(path, newline="") as stream:
        for row in csv.DictReader(stream):
            values[(row["row"], row["where"])] = (float(row["value"]), row["netlist"])
    return values


def read_status(path, names):
    """signoff's own verdict of each row, from the last column of its table.md."""
    status = {}
    for line in Path(path).read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split(" | ")]
        if cells and cells[0] in names:
            status[names[cells[0]]] = cells[-1]
    return status


def read_document(path, rows):
    """Values and verdicts of the named rows in an earlier doc/crossings.md, for a run whose folder is gone."""
    rows = set(rows)
    values, status = {}, {}
    header = None
    for line in Path(path).read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split(" | ")]
        if cells[:3] == ["Row", "Limit", "Unit"]:
            header = cells
            continue
        if header is None or len(cells) != len(header) or cells[0] not in rows:
            continue
        for corner, cell in zip(header[3:-1], cells[3:-1]):
            if cell:
                values[(cells[0], corner)] = (float(cell), "schematic")
        status[cells[0]] = cells[-1]
    if header is None:
        raise ValueError(f"{path} holds no results table")
    return values, status


def passives(corner):
    kinds = {corner.get(part, "typ") for part in PASSIVES}
    if len(kinds) == 1:
        return kinds.pop()
    return ", ".join(f"{part} {corner.get(part, 'typ')}" for part in PASSIVES)


def document(config, config_path, values, status, command):
    corners = config["corner"]
    netlists = sorted({netlist for _, netlist in values.values()})
    lines = [
        "# Block benches at the corner crossings",
        "",
        "Each block's shortest bench is run once at the crossings of process, supply, temperature",
        "and passives that the specification's ranges allow, outside CI, and held to the limits of",
        "the specification's block rows and the project's clock rows. The corners below add to the",
        "locked tt, ss_cold and ff_hot of signoff/biome_cascade.toml. Passives are typical at the",
        "supply and temperature crossings, so that none of them repeats a locked corner.",
        "",
        f"The configuration is {config_path}, and `make crossings` runs all of it.",
        "",
        "| Corner | MOS | Supply | Temperature | Passives |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | {passives(corner)} |")
    lines += [
        "",
        "## Results",
        "",
        f"The figures below come from `{command}`, on the "
        + (" and ".join(netlists) if netlists else "schematic")
        + ". A blank cell was not run. The status is signoff's own, over the corners that ran.",
        "",
        "| Row | Limit | Unit | " + " | ".join(corner["name"] for corner in corners) + " | Status |",
        "|---|---|---|" + "---|" * len(corners) + "---|",
    ]
    for spec in config["spec"]:
        bound = []
        if "min" in spec:
            bound.append(f">= {spec['min']:g}")
        if "max" in spec:
            bound.append(f"<= {spec['max']:g}")
        cells = []
        for corner in corners:
            found = values.get((spec["name"], corner["name"]))
            cells.append(f"{found[0]:.4g}" if found else "")
        verdict = status.get(spec["name"], "not run") if any(cells) else "not run"
        lines.append(f"| {spec['name']} | {', '.join(bound)} | {spec.get('unit', '')} | " + " | ".join(cells) + f" | {verdict} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/crossings.md from a crossing run's values.csv and table.md.")
    parser.add_argument("--config", default="crossings/biome_cascade_crossings.toml")
    parser.add_argument("--spec", default="build/signoff/biome_cascade_crossings/spec", help="the run's spec folder")
    parser.add_argument("--from-doc", type=Path, help="take the first run's figures from this earlier document, not from --spec")
    parser.add_argument("--command", required=True, help="the command that made the run, as the document names it")
    parser.add_argument("--rerun", nargs=2, action="append", default=[], metavar=("SPEC", "COMMAND"),
                        help="a later run's spec folder and command, whose rows replace the first run's")
    parser.add_argument("--out", default="doc/crossings.md")
    parser.add_argument("--note", default="", help="a sentence on the design that the run saw, printed after the table")
    args = parser.parse_args(argv)

    config = read_config(args.config)
    names = {row.get("about") or row["name"]: row["name"] for row in config["spec"]}
    if args.from_doc:
        if not args.from_doc.is_file():
            print(f"crossings_table: no {args.from_doc}", file=sys.stderr)
            return 1
        values, status = read_document(args.from_doc, names.values())
    else:
        spec = Path(args.spec)
        for name in ("values.csv", "table.md"):
            if not (spec / name).is_file():
                print(f"crossings_table: no {spec / name}", file=sys.stderr)
                return 1
        values = read_values(spec / "values.csv")
        status = read_status(spec / "table.md", names)
    reruns = []
    for folder, command in args.rerun:
        folder = Path(folder)
        for name in ("values.csv", "table.md"):
            if not (folder / name).is_file():
                print(f"crossings_table: no {folder / name}", file=sys.stderr)
                return 1
        later = read_values(folder / "values.csv")
        rows = sorted({row for row, _ in later})
        values = {key: value for key, value in values.items() if key[0] not in rows}
        values.update(later)
        status.update(read_status(folder / "table.md", names))
        reruns.append((rows, command))
    text = document(config, args.config, values, status, args.command)
    for rows, command in reruns:
        subject = f"The row {rows[0]} comes" if len(rows) == 1 else f"The rows {', '.join(rows)} come"
        text += f"\n{subject} from a later run, `{command}`.\n"
    if args.note:
        text += f"\n{args.note}\n"
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
