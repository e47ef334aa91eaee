import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
AREA_KEYS = ("ad", "pd", "as", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any element")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def parse_mos(line):
    fields = line.split()
    if len(fields) < 6:
        raise NetlistError(f"short transistor line: {line}")
    name, drain, gate, source, bulk, model = fields[:6]
    params = OrderedDict()
    for field in fields[6:]:
        key, _, text = field.partition("=")
        if not text:
            raise NetlistError(f"unreadable parameter {field!r} in: {line}")
        params[key] = text
    for key in AREA_KEYS + ("w", "l"):
        if key not in params:
            raise NetlistError(f"transistor without {key}: {line}")
    if "m" in params or "ng" in params:
        raise NetlistError(f"transistor already multiplied: {line}")
    return name, drain, gate, source, bulk, model, params


# Magic lists every finger as a device of its own, which gives the extracted integ1 five times
# the PSP instances of its schematic. Fingers that share gate, bulk, model, size and both
# diffusion nets become one device with m = fingers. The kit's mismatch model draws each such
# device once with sigma/sqrt(m l w), which is the spread of the fingers in parallel. Diffusion
# areas and perimeters are averaged after each finger is turned to the group's drain and
# source. Dummy capacitors with both plates on one net are dropped, and every wiring
# capacitor is kept.
def reduce(text):
    lines = joined_lines(text)
    output = []
    groups = OrderedDict()
    counts = {"transistors": 0, "merged": 0, "dummies": 0}
    for line in lines:
        fields = line.split()
        if not fields or line.startswith("*") or line.startswith("."):
            output.append(line)
            continue
        if fields[0][0] in "Xx" and len(fields) > 5 and fields[5] in MOS_MODELS:
            name, drain, gate, source, bulk, model, params = parse_mos(line)
            counts["transistors"] += 1
            first, second = sorted((drain, source))
            key = (model, gate, bulk, first, second, params["w"], params["l"],
                   tuple((k, v) for k, v in params.items() if k not in AREA_KEYS + ("w", "l")))
            if key not in groups:
                groups[key] = {"name": name, "at": len(output), "fingers": []}
                output.append(None)
            areas = {k: value(params[k]) for k in AREA_KEYS}
            if drain != first:
                areas = {SWAPPED[k]: v for k, v in areas.items()}
            groups[key]["fingers"].append(areas)
            continue
        if fields[0][0] in "Xx" and len(fields) > 3 and fields[3] == "cap_cmim" and fields[1] == fields[2]:
            counts["dummies"] += 1
            continue
        output.append(line)

    for key, group in groups.items():
        model, gate, bulk, first, second, width, length, others = key
        fingers = group["fingers"]
        mean = {k: sum(f[k] for f in fingers) / len(fingers) for k in AREA_KEYS}
        extra = " ".join(f"{k}={v}" for k, v in others)
        device = (f"{group['name']} {first} {gate} {second} {bulk} {model} "
                  f"ad={mean['ad']:.6g} pd={mean['pd']:.6g} as={mean['as']:.6g} ps={mean['ps']:.6g} "
                  f"w={width} l={length} m={len(fingers)}")
        output[group["at"]] = f"{device} {extra}".rstrip()
        counts["merged"] += 1
    return "\n".join(output) + "\n", counts


def main():
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of an extracted netlist")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("reduced", type=Path)
    args = parser.parse_args()
    try:
        text = args.extracted.read_text()
        if ".subckt" not in text or ".ends" not in text:
            raise NetlistError(f"{args.extracted} holds no subcircuit")
        reduced, counts = reduce(text)
    except (OSError, NetlistError) as failure:
        print(f"reduce_extracted: {failure}", file=sys.stderr)
        sys.exit(1)
    header = (f"* Written by layout/reduce_extracted.py from {args.extracted.name}: "
              f"{counts['transistors']} fingers as {counts['merged']} transistors, "
              f"{counts['dummies']} dummy capacitors dropped\n")
    args.reduced.parent.mkdir(parents=True, exist_ok=True)
    args.reduced.write_text(header + reduced)
    print(header.strip("* \n"))


if __name__ == "__main__":
    main()
