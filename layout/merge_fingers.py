import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
AREAS = ("ad", "as", "pd", "ps")
NUMBER = re.compile(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf]?)", re.IGNORECASE)
SCALE = {"": 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parse_mos(line):
    fields = line.split()
    if len(fields) < 8:
        raise ValueError(f"too few fields: {line}")
    name, drain, gate, source, body, model = fields[:6]
    values = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals:
            raise ValueError(f"not a parameter: {field} in {line}")
        values[key] = number(value)
    if "w" not in values or "l" not in values:
        raise ValueError(f"no w or l: {line}")
    return name, drain, gate, source, body, model, values


def merge(lines):
    # magic writes each finger as its own device; fingers on the same four nets become one device with nf,
    # which is how the schematic draws them, so every device keeps one mismatch draw as there.
    devices = {}
    out = []
    for line in lines:
        fields = line.split()
        if len(fields) > 5 and fields[0][:1] in "Xx" and MOS.fullmatch(fields[5]):
            name, drain, gate, source, body, model, values = parse_mos(line)
            key = (model, gate, body, frozenset((drain, source)), values["w"], values["l"])
            if key not in devices:
                devices[key] = {"name": name, "drain": drain, "source": source, "count": 0,
                                **{area: 0.0 for area in AREAS}}
                out.append(key)
            device = devices[key]
            flipped = drain != device["drain"]
            device["count"] += 1
            device["ad"] += values.get("as" if flipped else "ad", 0.0)
            device["as"] += values.get("ad" if flipped else "as", 0.0)
            device["pd"] += values.get("ps" if flipped else "pd", 0.0)
            device["ps"] += values.get("pd" if flipped else "ps", 0.0)
        else:
            out.append(line.rstrip("\n"))
    text = []
    for item in out:
        if isinstance(item, str) and item.startswith(".subckt"):
            text.append("* parallel fingers merged by layout/merge_fingers.py")
        if isinstance(item, tuple):
            model, gate, body, _, width, length = item
            device = devices[item]
            count = device["count"]
            areas = " ".join(f"{area}={device[area]:.6g}" for area in AREAS)
            text.append(f"{device['name']} {device['drain']} {gate} {device['source']} {body} {model} "
                        f"w={count * width:.6g} l={length:g} nf={count} {areas}")
        else:
            text.append(item)
    return text


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py MAGIC_NETLIST OUTPUT", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.readlines()
        if not any(line.startswith(".subckt") for line in lines):
            raise ValueError(f"{argv[1]}: no subcircuit")
        text = merge(lines)
    except (OSError, ValueError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write("\n".join(text) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
