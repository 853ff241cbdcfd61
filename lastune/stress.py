# ---------------------------------------------------------------------------
# stress.py   peak terminal voltages of every kit device
# ---------------------------------------------------------------------------

import csv
import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

MOS_PAIRS = [("g", "s"), ("g", "d"), ("g", "b"), ("d", "s"), ("d", "b"), ("s", "b")]
LV_VOLTS = 1.6
HV_VOLTS = 3.0
CMIM_VOLTS = 15.0

# Kit SOA bounds, with the hv junction bound taken equal to its VDS bound
RATINGS = {
    "sg13_lv_nmos": (("d", "g", "s", "b"), {pair: LV_VOLTS for pair in MOS_PAIRS}),
    "sg13_lv_pmos": (("d", "g", "s", "b"), {pair: LV_VOLTS for pair in MOS_PAIRS}),
    "sg13_hv_nmos": (("d", "g", "s", "b"), {pair: HV_VOLTS for pair in MOS_PAIRS}),
    "sg13_hv_pmos": (("d", "g", "s", "b"), {pair: HV_VOLTS for pair in MOS_PAIRS}),
    "cap_cmim":     (("plus", "minus"),    {("plus", "minus"): CMIM_VOLTS}),
}

UNRATED = {
    "rppd", "rsil", "rhigh", "dantenna", "dpantenna", "ptap1", "ntap1", "cap_rfcmim", "bondpad",
    "sg13_hv_svaricap", "npn13g2", "npn13g2l", "npn13g2v", "npn13g2_5t", "npn13g2l_5t", "npn13g2v_5t",
    "pnpmpa", "nmoscl_2", "nmoscl_4", "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv",
    "schottky_nbl1", "isolbox", "dpwdnw", "ddnwpsub",
}

KIT_MODELS = re.compile(r"/libs\.tech/|corner(MOS[lh]v|RES|CAP|HBT|DIO)\.lib$|^(diodes|sg13g2_\w+)\.lib$")
GROUND = {"0", "gnd"}
SAVE_PER_LINE = 20

ERRORS = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"is not available|unable to open|undefined parameter|too (few|many) parameters|"
                    r"unknown subckt|could not find", re.I)


class StressError(Exception):
    pass


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list


@dataclasses.dataclass
class Device:
    path: str
    cell: str
    nodes: dict


# ---------------------------------------------------------------------------
# Reading decks
# ---------------------------------------------------------------------------

def logical_lines(text, where):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.sub(r"\s+(\$\s|;).*", "", raw.strip())
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"{where}, line {number}: a continuation line follows nothing")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def expand(path, root, parents=(), title=False):
    """The file's lines, after its title if it has one, with the project's includes read in and the kit's models left out."""
    text = Path(path).read_text(errors="replace").replace("${ROOT}", str(root))
    text = re.sub(r"\$ROOT\b", str(root), text)
    if title:
        text = text.split("\n", 1)[1] if "\n" in text else ""
    lines = []
    for line in logical_lines(text, path):
        match = re.match(r"""(?i)\.(inc\w*|lib)\s+['"]?([^'"\s]+)['"]?""", line)
        if not match:
            lines.append(line)
            continue
        name = os.path.expandvars(match[2])
        if KIT_MODELS.search(name):
            continue
        if match[1].lower() == "lib":
            raise StressError(f"{path}: '{line}' loads a library that is not the kit's")
        beside = Path(path).parent / name
        other = beside if beside.exists() else Path(root) / name
        if not other.exists():
            raise StressError(f"{path}: the included file {name} does not exist")
        if other.resolve() in parents:
            raise StressError(f"{path}: {name} includes itself")
        lines += expand(other, root, (*parents, Path(path).resolve()))
    return lines


def split_deck(lines):
    """Circuit lines and control lines, without .end."""
    circuit, control, inside = [], [], False
    for line in lines:
        word = line.split()[0].lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif inside:
            control.append(line)
        elif word != ".end":
            circuit.append(line)
    if inside:
        raise StressError("the deck's .control block has no .endc")
    return circuit, control


def tokens(line):
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r"\{[^}]*\}|'[^']*'|\S+", line)


def before_parameters(words):
    for index, word in enumerate(words):
        if "=" in word or word.lower() == "params:":
            return words[:index]
    return words


# ---------------------------------------------------------------------------
# Subcircuits and flattening
# ---------------------------------------------------------------------------

def library(lines, known=None):
    """Top-level lines, and the subcircuits added to known. The first definition of a name wins, as in ngspice."""
    known = {} if known is None else known
    top, stack = [], []
    for line in lines:
        words = tokens(line)
        first = words[0].lower()
        if first == ".subckt":
            head = before_parameters(words)
            if len(head) < 2:
                raise StressError(f"'{line}' names no subcircuit")
            stack.append(Subcircuit(head[1].lower(), [port.lower() for port in head[2:]], []))
        elif first == ".ends":
            if not stack:
                raise StressError(f"'{line}' closes no subcircuit")
            done = stack.pop()
            known.setdefault(done.name, done)
        else:
            (stack[-1].lines if stack else top).append(line)
    if stack:
        raise StressError(f"the subcircuit {stack[-1].name} has no .ends")
    return top, known


def global_nodes(lines):
    named = {word.lower() for line in lines if line.lower().startswith(".global") for word in line.split()[1:]}
    return named | GROUND


def flatten(lines, known, globals_):
    devices = []

    def walk(lines, prefix, ports, stack):
        def node(name):
            name = name.lower()
            if name in GROUND:
                return "0"
            if name in globals_:
                return name
            return ports.get(name, prefix + name)

        for line in lines:
            first = line.split()[0].lower()
            if first[0] == "m":
                raise StressError(f"'{line}' is a MOS outside the kit's subcircuits, which this check cannot rate")
            if first[0] != "x":
                continue
            words = before_parameters(tokens(line))
            if len(words) < 3:
                raise StressError(f"'{line}' is not an instance with nodes and a subcircuit")
            name, nodes, cell = words[0].lower(), [node(word) for word in words[1:-1]], words[-1].lower()

            if cell in RATINGS:
                terminals = RATINGS[cell][0]
                if len(nodes) != len(terminals):
                    raise StressError(f"'{line}' gives {cell} {len(nodes)} nodes, not {len(terminals)}")
                devices.append(Device(prefix + name, cell, dict(zip(terminals, nodes))))
            elif cell in UNRATED:
                continue
            elif cell in known:
                inner = known[cell]
                if len(nodes) != len(inner.ports):
                    raise StressError(f"'{line}' gives {cell} {len(nodes)} nodes, not {len(inner.ports)}")
                if cell in stack:
                    raise StressError(f"the subcircuit {cell} instantiates itself")
                walk(inner.lines, prefix + name + ".", dict(zip(inner.ports, nodes)), (*stack, cell))
            else:
                raise StressError(f"'{line}' uses the subcircuit {cell}, which is defined nowhere")

    walk(lines, "", {}, ())
    return devices


def pairs(devices):
    """Each node pair across which some device is rated, in order of first use."""
    found = {}
    for device in devices:
        for one, other in RATINGS[device.cell][1]:
            key = tuple(sorted((device.nodes[one], device.nodes[other])))
            if key[0] != key[1]:
                found.setdefault(key, f"peak_{len(found) + 1}")
    return found


def ratios(devices, peaks):
    """(ratio, device, pair, peak, rating) of every rated pair of every device."""
    for device in devices:
        for (one, other), rating in RATINGS[device.cell][1].items():
            key = tuple(sorted((device.nodes[one], device.nodes[other])))
            if key[0] == key[1]:
                peak = 0.0
            elif key in peaks:
                peak = peaks[key]
            else:
                raise StressError(f"{device.path} has no peak across {key[0]} and {key[1]}")
            yield peak / rating, device, (one, other), peak, rating


def worst(devices, peaks):
    """The highest peak over its rating. The first of equal ratios wins."""
    found = None
    for row in ratios(devices, peaks):
        if found is None or row[0] > found[0]:
            found = row
    if found is None:
        raise StressError("the circuit holds no rated kit device")
    return found


def merged(runs):
    """(ratio, device, pair, peak, rating, deck) of every rated pair, each the worst over the decks.

    runs holds (deck, devices, peaks) for each deck. A device keeps its place
    from the first deck that holds it, and of equal ratios the earlier deck wins.
    """
    rows, cells = {}, {}
    for deck, devices, peaks in runs:
        for device in devices:
            cell, first = cells.setdefault(device.path, (device.cell, deck))
            if cell != device.cell:
                raise StressError(f"{device.path} is a {cell} in {first} and a {device.cell} in {deck}")
        for ratio, device, pair, peak, rating in ratios(devices, peaks):
            key = (device.path, pair)
            if key not in rows or ratio > rows[key][0]:
                rows[key] = (ratio, device, pair, peak, rating, deck)
    if not rows:
        raise StressError("the decks hold no rated kit device")
    return list(rows.values())


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def header_parameters(header):
    return {name.lower() for line in header.splitlines() if line.lower().startswith(".param")
            for name in re.findall(r"(\w+)\s*=", line)}


def without_parameters(line, names):
    """A .param line less the names that the corner sets, since the last definition would win."""
    kept = [f"{name}={value}" for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", line[6:])
            if name.lower() not in names]
    return ".param " + " ".join(kept) if kept else None


def cosim_links(lines, root, folder):
    """ngspice lowers the case of a path in sim_args, so link each Icarus file into the run folder."""
    linked = []
    for number, line in enumerate(lines):
        match = re.match(r'(?i)(\.model\b.*ivlng.*sim_args\s*=\s*\[\s*")([^"]+)(".*)', line)
        if match:
            target = Path(match[2]) if Path(match[2]).is_absolute() else Path(root) / match[2]
            if not target.exists():
                raise StressError(f"the d_cosim file {match[2]} does not exist")
            place = Path(folder) / f"cosim{number}"
            place.unlink(missing_ok=True)
            place.symlink_to(target.resolve())
            line = f"{match[1]}./{place.name}{match[3]}"
        linked.append(line)
    return linked


def control_with_measures(control, nodes, found):
    trans = [index for index, line in enumerate(control) if line.split()[0].lower() == "tran"]
    if len(trans) != 1:
        raise StressError(f"the deck's .control block holds {len(trans)} tran commands, not one")

    # Saving only the rated nodes keeps a long run in memory. A deck that
    # measures anything else saves it itself.
    saves = [f"save {' '.join(chunk)}" for chunk in chunks([f'"{node}"' for node in nodes])]
    lets = []
    for (one, other), name in found.items():
        if "0" in (one, other):
            difference = f'v("{other if one == "0" else one}")'
        else:
            difference = f'v("{one}") - v("{other}")'
        lets.append(f"let {name} = vecmax(abs({difference}))")
    prints = [f"print {' '.join(chunk)}" for chunk in chunks(list(found.values()))]

    # The measures go at the end, so that a deck which stops and resumes its
    # transient is measured over the whole run.
    at = trans[0]
    threads = [] if any(re.match(r"(?i)set\s+num_threads", line) for line in control) else ["set num_threads=1"]
    return [*threads, *control[:at], *saves, *control[at:], *lets, *prints]


def label(one, other):
    return f"v{one}{other}" if len(one) == 1 else f"v({one},{other})"


def chunks(words):
    return [words[start:start + SAVE_PER_LINE] for start in range(0, len(words), SAVE_PER_LINE)]


def build(deck_path, header_path, netlist_path, root, folder, within=None):
    """Text of the run deck, the rated devices, and the measured node pairs."""
    header = Path(header_path).read_text()
    deck_text = Path(deck_path).read_text(errors="replace")
    title = deck_text.splitlines()[0] if deck_text.strip() else ""
    if not title or title.lstrip().startswith("."):
        raise StressError(f"{deck_path} has no title line")

    netlist_lines = expand(netlist_path, root)
    deck_lines = expand(deck_path, root, title=True)
    circuit, control = split_deck(deck_lines)
    if not control:
        raise StressError(f"{deck_path} has no .control block")
    if any(line.lower().startswith(".temp") for line in circuit):
        raise StressError(f"{deck_path} sets its own temperature, which the corner sets")

    _, known = library(netlist_lines)
    top, known = library(circuit, known)
    devices = flatten(top, known, global_nodes(netlist_lines + circuit))
    if within:
        devices = [device for device in devices if device.path == within or device.path.startswith(within + ".")]
        if not devices:
            raise StressError(f"{deck_path} has no kit device under {within}")
    found = pairs(devices)
    nodes = sorted({node for key in found for node in key} - {"0"})

    names = header_parameters(header)
    body = []
    for line in cosim_links(circuit, root, folder):
        if line.lower().startswith(".param"):
            line = without_parameters(line, names)
        if line:
            body.append(line)
    text = "\n".join([title, header.rstrip(), *netlist_lines, *body, ".control",
                      *control_with_measures(control, nodes, found), ".endc", ".end", ""])
    return text, devices, found


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def start(text, folder):
    deck = Path(folder) / "run.sp"
    log = Path(folder) / "run.log"
    deck.write_text(text)
    with open(log, "w") as output:
        return subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=output, stderr=subprocess.STDOUT)


def finish(process, folder):
    status = process.wait()
    log = Path(folder) / "run.log"
    report = log.read_text(errors="replace")
    errors = [line.strip() for line in report.splitlines() if ERRORS.search(line)]
    if status or errors:
        cause = errors[0] if errors else f"exit status {status}"
        raise StressError(f"ngspice failed ({cause}); see {log}")
    return report


def simulate_all(jobs):
    """Reports of (text, folder) jobs, all run at once. Every job is waited for before a failure is raised."""
    processes = [start(text, folder) for text, folder in jobs]
    reports, failures = [], []
    for process, (_, folder) in zip(processes, jobs):
        try:
            reports.append(finish(process, folder))
        except StressError as error:
            failures.append(str(error))
    if failures:
        raise StressError("; ".join(failures))
    return reports


def peaks(report, found):
    printed = dict(re.findall(r"(?m)^(peak_\d+)\s*=\s*(\S+)", report))
    values = {}
    for key, name in found.items():
        if name not in printed:
            raise StressError(f"ngspice printed no {name}, the peak across {key[0]} and {key[1]}")
        try:
            values[key] = float(printed[name])
        except ValueError:
            values[key] = math.nan
        if not math.isfinite(values[key]):
            raise StressError(f"ngspice printed {name} = {printed[name]}, not a number")
    return values


def table(rows, path):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(["ratio", "device", "cell", "pair", "peak_v", "rating_v", "deck"])
        for ratio, device, pair, peak, rating, deck in sorted(rows, key=lambda row: -row[0]):
            writer.writerow([f"{ratio:.4f}", device.path, device.cell, label(*pair), f"{peak:.4f}", f"{rating:g}",
                             deck])


def describe(ratio, device, pair, peak, rating):
    return (f"{device.path} ({device.cell}), {label(*pair)} peaks at {peak:.4f} V against {rating:g} V, "
            f"ratio {ratio:.4f}")


def main(arguments):
    try:
        within = None
        if arguments[:1] == ["--within"]:
            if len(arguments) < 2:
                raise StressError("--within needs an instance path")
            within, arguments = arguments[1].lower(), arguments[2:]
        if not arguments:
            raise StressError("usage: python3 -m lastune.stress [--within INSTANCE] DECK [DECK ...]")
        settings = {key: os.environ.get(f"SIGNOFF_{key}") for key in ("HEADER", "NETLIST", "DIR")}
        if missing := [f"SIGNOFF_{key}" for key, value in settings.items() if not value]:
            raise StressError(f"{', '.join(missing)} not set")
        for path in (*arguments, settings["HEADER"], settings["NETLIST"]):
            if not Path(path).is_file():
                raise StressError(f"{path} does not exist")
        names = [Path(path).name for path in arguments]
        if len({Path(path).stem for path in arguments}) != len(arguments):
            raise StressError(f"two decks share a name ({', '.join(names)}), and each needs its own folder")

        # One folder a deck, for its run files and d_cosim links
        root, folder = Path.cwd(), Path(settings["DIR"]).resolve()
        builds = []
        for path in arguments:
            place = folder / Path(path).stem
            place.mkdir(parents=True, exist_ok=True)
            builds.append((*build(path, settings["HEADER"], settings["NETLIST"], root, place, within), place))

        reports = simulate_all([(text, place) for text, _, _, place in builds])
        runs = [(name, devices, peaks(report, found))
                for name, (_, devices, found, _), report in zip(names, builds, reports)]
        rows = merged(runs)
        table(rows, folder / "stress.csv")
        ratio, device, pair, peak, rating, deck = max(rows, key=lambda row: row[0])
        each = [(name, worst(devices, values)) for name, devices, values in runs]
    except StressError as error:
        print(f"stress failed: {error}", file=sys.stderr)
        return 1

    print(f"rating_ratio = {ratio:.4f}")
    print(f"rated_devices = {len({row[1].path for row in rows})}")
    print(f"worst is {describe(ratio, device, pair, peak, rating)}, in {deck}")
    for name, row in each:
        print(f"worst of {name} is {describe(*row)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
