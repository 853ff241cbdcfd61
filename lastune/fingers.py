# ---------------------------------------------------------------------------
# fingers.py   extracted core with its fingers merged
# ---------------------------------------------------------------------------
# Magic writes one MOS instance a finger and one capacitor a net pair and
# layer pair. Fingers on the same four nets with the same model and length
# become one instance with ng fingers, and capacitors on the same two nets
# one capacitor, so the simulator evaluates each drawn device once. The
# kit's models put a gate resistance on each instance, so the grouping
# matters: no device in layout/ has more than MOST_FINGERS fingers, and a
# larger set of parallel fingers (the cascode, two 16-finger devices) is
# dealt into instances of MOST_FINGERS, as drawn.

import glob
import os
import re
import sys

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
MOST_FINGERS = 16
DRAWN_FINGERS = re.compile(r"^string parameters .*?\bnf (\d+)", re.M)


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{text} is not a number")
    number, suffix = match.groups()
    return float(number) * (SUFFIXES[suffix.lower()] if suffix else 1.0)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def parameters(words, where):
    values = {}
    for word in words:
        if "=" not in word:
            raise NetlistError(f"{where}: {word} is not a parameter")
        name, text = word.split("=", 1)
        values[name.lower()] = text
    return values


def merge(text):
    """Netlist text with parallel fingers and parallel capacitors merged."""
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("the netlist holds no subcircuit")
    out, devices, capacitors = [], {}, {}
    for line in lines:
        words = line.split()
        name = words[0].lower() if words else ""

        # fingers
        if name.startswith("x") and any(word.lower() in MOS for word in words[1:6]):
            if len(words) < 6 or words[5].lower() not in MOS:
                raise NetlistError(f"{words[0]}: a MOS instance needs four nets and a model")
            drain, gate, source, body = words[1:5]
            model = words[5].lower()
            values = parameters(words[6:], words[0])
            if "w" not in values or "l" not in values:
                raise NetlistError(f"{words[0]}: w or l is missing")
            key = (model, value(values["l"]), gate, body, frozenset((drain, source)))
            if key in devices:
                device = devices[key]
                swapped = (drain, source) != (device["drain"], device["source"])
                for field in SUMMED:
                    if field in values:
                        target = SWAPPED.get(field, field) if swapped else field
                        device["sums"][target] = device["sums"].get(target, 0.0) + value(values[field])
                device["ng"] += int(value(values.get("ng", "1")))
            else:
                devices[key] = {"index": len(out), "name": words[0], "drain": drain, "gate": gate,
                                "source": source, "body": body, "model": words[5], "values": values,
                                "sums": {field: value(values[field]) for field in SUMMED if field in values},
                                "ng": int(value(values.get("ng", "1")))}
                out.append(None)
            continue

        # capacitors
        if name.startswith("c") and len(words) >= 4 and "=" not in words[3]:
            nets = frozenset(words[1:3])
            if len(nets) == 1:
                continue
            if nets in capacitors:
                out[capacitors[nets]][1] += value(words[3])
            else:
                capacitors[nets] = len(out)
                out.append([words[0], value(words[3]), words[1], words[2]])
            continue
        out.append(line)

    for device in devices.values():
        count = 1
        if device["ng"] > MOST_FINGERS:
            if device["ng"] % MOST_FINGERS:
                raise NetlistError(f"{device['name']}: {device['ng']} parallel fingers are no whole number "
                                   f"of {MOST_FINGERS}-finger devices")
            count = device["ng"] // MOST_FINGERS
        fields = dict(device["values"])
        for field, total in device["sums"].items():
            fields[field] = f"{total / count:.6g}"
        fields["ng"] = str(device["ng"] // count)
        text = " ".join(f"{field}={fields[field]}" for field in fields)
        names = [device["name"]] + [f"{device['name']}_{index}" for index in range(1, count)]
        out[device["index"]] = "\n".join(" ".join([name, device["drain"], device["gate"], device["source"],
                                                   device["body"], device["model"], text]) for name in names)
    return "\n".join(item if isinstance(item, str) else f"{item[0]} {item[2]} {item[3]} {item[1]:.6g}"
                     for item in out) + "\n"


def check_drawn(folder):
    """Fails unless the folder holds drawn MOS cells, none with more than MOST_FINGERS fingers."""
    cells = sorted(glob.glob(os.path.join(folder, "sg13_*_[np]mos_*.mag")))
    if not cells:
        raise NetlistError(f"{folder} holds no drawn MOS cell")
    for path in cells:
        with open(path) as cell:
            match = DRAWN_FINGERS.search(cell.read())
        if not match:
            raise NetlistError(f"{path} gives no finger count")
        if int(match.group(1)) > MOST_FINGERS:
            raise NetlistError(f"{path} draws {match.group(1)} fingers, more than {MOST_FINGERS}")


def main(arguments):
    if len(arguments) != 3:
        print("usage: python3 -m lastune.fingers EXTRACTED.spice MERGED.spice DRAWN_FOLDER", file=sys.stderr)
        return 1
    try:
        check_drawn(arguments[2])
        with open(arguments[0]) as source:
            merged = merge(source.read())
    except (OSError, NetlistError) as error:
        print(f"fingers failed: {error}", file=sys.stderr)
        return 1
    with open(arguments[1], "w") as target:
        target.write(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
