"""Parallel finger merge for an extracted netlist"""

import argparse
import re
import sys

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}

# IHP sg13_lv defaults for a device extracted with as = 0
Z1 = 0.34e-6
WMIN = 0.15e-6

# The model card gives an instance one finger's outer fringe capacitance (cfrw / ng per
# finger), where separate fingers each carry their own. A merged group gets the rest back
# as fixed capacitors, in F per metre of gate width on each side.
FRINGE = {"sg13_lv_nmos": 2e-16 / 1e-6, "sg13_lv_pmos": 1e-16 / 1e-6}


class NetlistError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def parse_device(line):
    fields = line.split()
    if len(fields) < 6:
        raise NetlistError(f"short device line: {line}")
    name, drain, gate, source, bulk, model = fields[:6]
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"parameter without value in: {line}")
        key, value = field.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"device without {key}: {line}")
    return {"name": name, "d": drain, "g": gate, "s": source, "b": bulk,
            "model": model, "params": params}


def junctions(device):
    """Areas and perimeters as the kit's model card uses them."""
    params = device["params"]
    width = number(params["w"])
    area_s = number(params.get("as", "0"))
    if area_s <= 1e-50:
        # The model card computes all four from w when as is zero.
        area = max(width, WMIN) * Z1
        perimeter = 2 * (max(width, WMIN) + Z1)
        return area, area, perimeter, perimeter
    return (number(params.get("ad", "0")), area_s,
            number(params.get("pd", "0")), number(params.get("ps", "0")))


def merge(devices):
    groups = {}
    order = []
    for device in devices:
        params = device["params"]
        if "m" in params or "ng" in params and number(params["ng"]) != 1:
            raise NetlistError(f"{device['name']}: already multiplied or fingered")
        if device["model"] not in FRINGE:
            raise NetlistError(f"{device['name']}: no fringe figure for {device['model']}")
        key = (device["model"], device["g"], device["b"], frozenset((device["d"], device["s"])),
               number(params["l"]), number(params["w"]))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(device)

    merged = []
    for key in order:
        members = groups[key]
        first = members[0]
        drain_area = source_area = drain_perimeter = source_perimeter = 0.0

        # add each finger's junctions on the first finger's drain and source sides
        for device in members:
            ad, as_, pd, ps = junctions(device)
            if device["d"] != first["d"]:
                ad, as_, pd, ps = as_, ad, ps, pd
            drain_area += ad
            source_area += as_
            drain_perimeter += pd
            source_perimeter += ps

        width = number(first["params"]["w"])
        params = dict(first["params"])
        params.update({"w": f"{width * len(members):.6g}", "ng": str(len(members)),
                       "ad": f"{drain_area:.6g}", "as": f"{source_area:.6g}",
                       "pd": f"{drain_perimeter:.6g}", "ps": f"{source_perimeter:.6g}"})
        fringe = FRINGE[first["model"]] * width * (len(members) - 1)
        merged.append(dict(first, params=params, fringe=fringe))
    return merged


def device_lines(device):
    params = " ".join(f"{key}={value}" for key, value in device["params"].items())
    lines = [" ".join([device["name"], device["d"], device["g"], device["s"], device["b"],
                       device["model"], params])]
    if device["fringe"] > 0:
        name = device["name"]
        lines.append(f"Cfringe_{name}_d {device['g']} {device['d']} {device['fringe']:.6g}")
        lines.append(f"Cfringe_{name}_s {device['g']} {device['s']} {device['fringe']:.6g}")
    return lines


def convert(text):
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not read")
    subckts = [line for line in lines if line.lower().startswith(".subckt")]
    if len(subckts) != 1 or not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("expected exactly one .subckt with its .ends")

    devices = [parse_device(line) for line in lines if line[:1] in "Xx"]
    if not devices:
        raise NetlistError("no devices")
    merged = merge(devices)

    # keep every other line where it was, and the merged devices where the first stood
    output = []
    placed = False
    for line in lines:
        if line[:1] in "Xx":
            if not placed:
                for device in merged:
                    output.extend(device_lines(device))
                placed = True
            continue
        if line and line[:1] not in "*.Cc":
            raise NetlistError(f"unexpected line: {line}")
        output.append(line)
    return "\n".join(output) + "\n", len(devices), len(merged)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args()
    try:
        with open(args.source) as handle:
            text, before, after = convert(handle.read())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(args.target, "w") as handle:
        handle.write(f"* generated by gumtik/merge_fingers.py from {args.source}\n")
        handle.write(text)
    print(f"merge_fingers: {before} devices merged into {after}, written to {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
