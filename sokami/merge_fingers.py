"""Magic's extraction of a drawn cell with each MOSFET's fingers merged into one device."""

import argparse
import re
import sys
from pathlib import Path

MOSFETS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
JUNCTIONS = ("ad", "as", "pd", "ps")
SUMMED = {"w", "l", "ng", "m"} | set(JUNCTIONS)
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class MergeError(ValueError):
    pass


def value(text):
    """A SPICE number such as 1.9p or 10.38u."""
    match = NUMBER.match(text.strip())
    if not match:
        raise MergeError(f"not a number: {text!r}")
    number = float(match.group(1))
    suffix = match.group(2)
    return number * SCALE[suffix.lower()] if suffix else number


def joined_lines(text):
    """The netlist's lines with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise MergeError("continuation line before any element")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def parse_mosfet(line):
    """Name, nets (d g s b), model and parameters of a MOSFET line, or None."""
    tokens = line.split()
    if not tokens or tokens[0][0].upper() != "X":
        return None
    positional = [token for token in tokens[1:] if "=" not in token]
    if not positional or positional[-1] not in MOSFETS:
        return None
    model = positional[-1]
    if len(positional) != 5:
        raise MergeError(f"{tokens[0]}: {model} needs four nets: {line!r}")
    parameters = {}
    for token in tokens[1 + len(positional):]:
        if "=" not in token:
            raise MergeError(f"{tokens[0]}: net after the parameters: {line!r}")
        name, text = token.split("=", 1)
        parameters[name.lower()] = text
    for name in ("w", "l"):
        if name not in parameters:
            raise MergeError(f"{tokens[0]}: no {name}: {line!r}")
    return tokens[0], positional[:4], model, parameters


def orientation(drain, source, bulk):
    """Drain and source of the merged device: the bulk's side is the source,
    otherwise the nets in name order."""
    if drain == bulk or (source != bulk and drain.lower() > source.lower()):
        return source, drain
    return drain, source


def number_text(number):
    return f"{number:.6g}"


def merge(text):
    """The netlist with every group of MOSFET fingers that share their nets, model,
    length and other parameters written as one device. Width, gate count and the
    junction areas and perimeters are summed, each finger's AD and AS taken from
    the side that becomes the merged device's drain and source."""
    lines = joined_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt line")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise MergeError("no .ends line")

    # fingers by switch
    groups = {}
    keys = {}
    for index, line in enumerate(lines):
        device = parse_mosfet(line)
        if device is None:
            continue
        name, (drain, gate, source, bulk), model, parameters = device
        new_drain, new_source = orientation(drain, source, bulk)
        fixed = tuple(sorted((key, text) for key, text in parameters.items() if key not in SUMMED))
        key = (model, gate, bulk, new_drain, new_source, value(parameters["l"]), fixed)
        keys[index] = key
        if key not in groups:
            groups[key] = {"index": index, "name": name, "fingers": []}
        groups[key]["fingers"].append((new_drain != drain, parameters))

    # one device a switch
    merged = {}
    for key, group in groups.items():
        model, gate, bulk, drain, source, length, fixed = key
        total = dict.fromkeys(("w", "ng") + JUNCTIONS, 0.0)
        with_junctions = 0
        for flipped, parameters in group["fingers"]:
            count = value(parameters.get("m", "1"))
            total["w"] += value(parameters["w"]) * count
            total["ng"] += value(parameters.get("ng", "1")) * count
            given = [name for name in JUNCTIONS if name in parameters]
            if given and len(given) != len(JUNCTIONS):
                raise MergeError(f"{group['name']}: only {', '.join(given)} of ad, as, pd, ps given")
            if given:
                with_junctions += 1
                for name in JUNCTIONS:
                    target = SWAPPED[name] if flipped else name
                    total[target] += value(parameters[name]) * count
        if with_junctions not in (0, len(group["fingers"])):
            raise MergeError(f"{group['name']}: some fingers carry junctions and some do not")

        # Fingers drawn as several PCells have more end diffusions than one
        # device of the summed ng, so the drawn junctions are kept.
        fields = [group["name"], drain, gate, source, bulk, model]
        if with_junctions:
            fields += [f"{name}={number_text(total[name])}" for name in JUNCTIONS]
        fields += [f"w={number_text(total['w'])}", f"l={number_text(length)}", f"ng={round(total['ng'])}"]
        fields += [f"{name}={text}" for name, text in fixed]
        merged[group["index"]] = " ".join(fields)

    output = []
    for index, line in enumerate(lines):
        if index in merged:
            output.append(merged[index])
        elif index not in keys:
            output.append(line)
    return "\n".join(output) + "\n", len(groups), len(keys)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path, help="Magic's netlist of the cell")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)

    try:
        text = arguments.extracted.read_text()
        result, devices, fingers = merge(text)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1

    header = f"* {arguments.extracted.name} with its MOSFET fingers merged, written by sokami.merge_fingers\n"
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(header + result)
    print(f"{arguments.out}: {fingers} fingers merged into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
