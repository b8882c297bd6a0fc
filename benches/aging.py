#!/usr/bin/env python3
"""Run an ngspice deck with the sense fingers' threshold shifted.

Directives in the .control section: `*@age shift 30m` (or the name of a
.param of the deck) writes each finger's recorded delvto minus the shift,
`*@age shift 30m xcore1 xcore3` only in those instances and the recorded
value in the others,
`*@age print` prints each finger's delvto. A reset drops every alter and
BSIM4 reads delvto only when an analysis starts, so a shift goes right before
each analysis that needs it. A deck with d_cosim holds one analysis, since
the co-simulator does not restart within one ngspice process.
"""

import argparse
import fcntl
import hashlib
import json
import os
import re
import subprocess
import sys
from pathlib import Path

SENSE_MODEL = "sky130_fd_pr__pfet_01v8"
SHUNT_MODEL = "sky130_fd_pr__nfet_01v8"
INNER_DEVICE = {SENSE_MODEL: "msky130_fd_pr__pfet_01v8", SHUNT_MODEL: "msky130_fd_pr__nfet_01v8"}
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
set xtrtol=7
"""
FAILURE = re.compile(
    r"^\s*error\b|\berror:|simulation\(s\) aborted|timestep too small|singular matrix"
    r"|no such vector|no such device|could not find|is not available|\bfailed\b|mismatched|cannot open",
    re.IGNORECASE,
)
# a deck that writes waveforms leaves files in its own folder, so it is never taken from another run
WRITES_FILES = re.compile(r"^\s*(wrdata|write|wrs2p)\b", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)\s*$")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class AgingError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise AgingError(f"not a number: {text!r}")
    return float(match.group(1)) * UNITS.get(match.group(2) or "", 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def instance_fields(line):
    """Nodes and subcircuit of an X line, parameters dropped."""
    tokens = line.split()
    positional = []
    for token in tokens[1:]:
        if "=" in token:
            break
        positional.append(token)
    if len(positional) < 2:
        raise AgingError(f"instance line without nodes: {line!r}")
    return [node.lower() for node in positional[:-1]], positional[-1].lower()


def parse_netlist(text, source):
    """Subcircuits of a SPICE text, and its top-level X instances."""
    subckts = {}
    top = []
    current = None
    for line in logical_lines(text):
        stripped = line.strip()
        if not stripped or stripped[0] in "*$;":
            continue
        word = stripped.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise AgingError(f"{source}: .subckt {current['name']} has no .ends")
            fields = stripped.split()
            if len(fields) < 2:
                raise AgingError(f"{source}: .subckt without a name")
            ports = [field.lower() for field in fields[2:] if "=" not in field]
            current = {"name": fields[1].lower(), "ports": ports, "instances": []}
        elif word == ".ends":
            if current is None:
                raise AgingError(f"{source}: .ends without .subckt")
            subckts[current["name"]] = current
            current = None
        elif word.startswith("x"):
            nodes, cell = instance_fields(stripped)
            entry = (stripped.split()[0].lower(), nodes, cell)
            (current["instances"] if current else top).append(entry)
        elif word == ".control":
            break
    if current is not None:
        raise AgingError(f"{source}: .subckt {current['name']} has no .ends")
    return subckts, top


def sense_fingers(subckt, net):
    return [name for name, nodes, cell in subckt["instances"]
            if cell == SENSE_MODEL and len(nodes) == 4 and nodes[3] == net]


def shunt_devices(subckt, drain, gate):
    return [name for name, nodes, cell in subckt["instances"]
            if cell == SHUNT_MODEL and len(nodes) == 4 and nodes[0] == drain and nodes[1] == gate]


def device_paths(deck_text, netlist_text, cell, model, pick, what):
    """ngspice device paths of the devices that pick() returns in every instance of cell reachable from the deck's top level."""
    subckts, _ = parse_netlist(netlist_text, "netlist")
    deck_subckts, top = parse_netlist(deck_text, "deck")
    subckts.update(deck_subckts)
    cell = cell.lower()
    if cell not in subckts:
        raise AgingError(f"no subcircuit {cell} in the netlist")
    picked = pick(subckts[cell])
    if not picked:
        raise AgingError(f"no {what} in {cell}")

    devices = []

    def walk(instances, path, depth):
        if depth > 20:
            raise AgingError("subcircuit nesting deeper than 20, a loop in the netlist?")
        for name, _, called in instances:
            if called == cell:
                for device in picked:
                    devices.append("m." + ".".join(path + [name, device]) + "." + INNER_DEVICE[model])
            elif called in subckts:
                walk(subckts[called]["instances"], path + [name], depth + 1)

    walk(top, [], 0)
    if not devices:
        raise AgingError(f"{cell} is not instantiated from the deck's top level")
    return devices


def find_finger_devices(deck_text, netlist_text, cell, net):
    """ngspice device paths of every sense finger reachable from the deck's top level."""
    net = net.lower()
    return device_paths(deck_text, netlist_text, cell, SENSE_MODEL, lambda subckt: sense_fingers(subckt, net),
                        f"sense finger ({SENSE_MODEL} with its bulk on {net})")


def find_shunt_device(deck_text, netlist_text, cell, drain, gate):
    """ngspice path of the one shunt nfet with this drain and gate, found by its nets as extraction renumbers it."""
    drain, gate = drain.lower(), gate.lower()
    devices = device_paths(deck_text, netlist_text, cell, SHUNT_MODEL,
                           lambda subckt: shunt_devices(subckt, drain, gate),
                           f"shunt ({SHUNT_MODEL} from {drain} with its gate on {gate})")
    if len(devices) != 1:
        raise AgingError(f"{len(devices)} shunts from {drain} with the gate on {gate}, one expected")
    return devices[0]


def substitute(text, substitutions):
    for key, value in substitutions.items():
        text = text.replace(key, value)
    return text


def inline_includes(deck_text, substitutions, keep):
    """Inline the deck's own includes, so that $ROOT inside them (a d_cosim path) is replaced too."""
    out = []
    for line in deck_text.splitlines():
        match = INCLUDE.match(line)
        if match:
            name = substitute(match.group(1), substitutions)
            if name not in keep:
                if not Path(name).is_file():
                    raise AgingError(f"no file {name} to include")
                out.append(f"* {name}")
                out.append(substitute(Path(name).read_text(), substitutions))
                continue
        out.append(line)
    return "\n".join(out) + "\n"


def with_models(deck_text, files):
    """Include the corner's header and netlist after the title line, as signoff does for a plain deck."""
    lines = deck_text.splitlines()
    if not lines:
        raise AgingError("empty deck")
    present = {match.group(1) for match in map(INCLUDE.match, lines) if match}
    missing = [f".include {name}" for name in files if name not in present]
    return "\n".join(lines[:1] + missing + lines[1:]) + "\n"


def param_pattern(name):
    return re.compile(rf"(?<![\w.]){re.escape(name)}\s*=\s*([^\s]+)", re.IGNORECASE)


def set_params(deck_text, values):
    """Rewrite NAME=VALUE in the deck's own .param lines; a name that is not there is an error."""
    lines = deck_text.splitlines()
    for name, value in values.items():
        pattern = param_pattern(name)
        hits = 0
        for index, line in enumerate(lines):
            if line.lstrip().lower().startswith(".param"):
                lines[index], count = pattern.subn(f"{name}={value}", line)
                hits += count
        if hits == 0:
            raise AgingError(f"no .param {name} in the deck to set")
    return "\n".join(lines) + "\n"


def param_value(deck_text, name):
    match = None
    for line in deck_text.splitlines():
        if line.lstrip().lower().startswith(".param"):
            match = param_pattern(name).search(line) or match
    if not match:
        raise AgingError(f"shift {name!r} is neither a number nor a .param of the deck")
    return spice_number(match.group(1))


def shift_value(deck_text, token):
    try:
        return spice_number(token)
    except AgingError:
        return param_value(deck_text, token)


def chosen_devices(devices, instances):
    """The fingers inside the named instances (any level of the path), or all of them when none is
    named; a name that holds no finger is an error. The others are written back unshifted."""
    if not instances:
        return set(devices)
    chosen = set()
    for instance in instances:
        inside = {device for device in devices if instance in device.split(".")[1:-2]}
        if not inside:
            raise AgingError(f"no sense finger inside an instance {instance}")
        chosen |= inside
    return chosen


def expand(deck_text, devices):
    record = [f"let age_delvto0_{index} = @{device}[delvto]" for index, device in enumerate(devices)]
    out = []
    recorded = False
    for line in deck_text.splitlines():
        directive = line.strip().lower().split()
        if directive[:1] == ["*@age"]:
            if not recorded:
                raise AgingError("an *@age directive stands outside the .control section")
            if directive[1:2] == ["shift"] and len(directive) >= 3:
                shift = shift_value(deck_text, directive[2])
                chosen = chosen_devices(devices, directive[3:])
                for index, device in enumerate(devices):
                    value = f"age_delvto0_{index} - {shift!r}" if device in chosen else f"age_delvto0_{index}"
                    out.append(f"alter @{device}[delvto] = {value}")
            elif directive[1:] == ["print"]:
                for index, device in enumerate(devices):
                    out.append(f"let age_delvto_{index} = @{device}[delvto]")
                    out.append(f"print age_delvto_{index}")
            else:
                raise AgingError(f"unknown directive: {line.strip()}")
            continue
        out.append(line)
        if line.strip().lower() == ".control" and not recorded:
            out.extend(record)
            recorded = True
    if not recorded:
        raise AgingError("the deck has no .control section")
    return "\n".join(out) + "\n"


def environment():
    substitutions = {
        "$SIGNOFF_HEADER": os.environ.get("SIGNOFF_HEADER", ""),
        "$SIGNOFF_NETLIST": os.environ.get("SIGNOFF_NETLIST", ""),
        "$ROOT": os.getcwd(),
    }
    return substitutions, Path(os.environ.get("SIGNOFF_DIR") or "build/aging")


def run(deck, workdir, cell, net, substitutions, timeout, params=None, tag=None, shunts=None):
    netlist = substitutions.get("$SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).is_file():
        raise AgingError(f"no netlist at {netlist!r} (SIGNOFF_NETLIST)")
    header = substitutions.get("$SIGNOFF_HEADER")
    deck_text = with_models(substitute(Path(deck).read_text(), substitutions), [name for name in (header, netlist) if name])
    deck_text = inline_includes(deck_text, substitutions, keep={netlist, header})
    if params:
        deck_text = set_params(deck_text, params)
    netlist_text = Path(netlist).read_text()
    # a deck with no shift or print directive needs no sense finger (the logic alone)
    aged = any(line.strip().lower().startswith("*@age") for line in deck_text.splitlines())
    devices = find_finger_devices(deck_text, netlist_text, cell, net) if aged else []
    for token, (drain, gate) in (shunts or {}).items():
        if token not in deck_text:
            raise AgingError(f"no {token} in the deck")
        deck_text = deck_text.replace(token, find_shunt_device(deck_text, netlist_text, cell, drain, gate))
    expanded = expand(deck_text, devices)

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    run_deck = workdir / f"{tag or Path(deck).stem}.aged.sp"
    run_deck.write_text(expanded)
    store = reuse_folder(workdir)
    if store is None or WRITES_FILES.search(expanded):
        returncode, stdout, stderr = ngspice(run_deck, timeout)
        note = ""
    else:
        returncode, stdout, stderr, note = ngspice_once(run_deck, expanded, [netlist, header], store, timeout)
    log = note + stdout + stderr
    run_deck.with_suffix(".log").write_text(log)
    failures = [line for line in (stdout + stderr).splitlines() if FAILURE.search(line)]
    figures = [f"{m.group(1)} = {m.group(2)}" for m in map(FIGURE.match, stdout.splitlines()) if m]
    return returncode, failures, figures, devices


def ngspice(run_deck, timeout):
    try:
        result = subprocess.run(["ngspice", "-b", run_deck.name], cwd=run_deck.parent, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise AgingError(f"ngspice ran past {timeout} s")
    return result.returncode, result.stdout, result.stderr


def reuse_folder(workdir):
    """Within one signoff run (SPEC/BENCH/CORNER), the folder where finished runs are kept for reuse."""
    spec = workdir.resolve().parent.parent
    return spec / ".reuse" if spec.name == "spec" and os.environ.get("SIGNOFF_DIR") else None


def run_key(expanded, files):
    """Digest of everything the run reads: the deck, .spiceinit, and the included header and netlist
    without their comment lines, which name the bench that wrote them."""
    text = SPICEINIT + expanded
    for name in files:
        body = "\n".join(line for line in Path(name).read_text().splitlines() if not line.startswith("*"))
        text = text.replace(name, hashlib.sha256(body.encode()).hexdigest())
    return hashlib.sha256(text.encode()).hexdigest()


def ngspice_once(run_deck, expanded, files, store, timeout):
    """Run the deck, or take the output of the identical deck that another bench of this signoff run
    has run (the gain runs of the model bench, the trim of the digital benches, the model's block
    runs). A bench that asks while the same deck runs elsewhere waits for it."""
    store.mkdir(exist_ok=True)
    key = run_key(expanded, [name for name in files if name])
    kept = store / f"{key}.json"
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if kept.is_file():
            try:
                record = json.loads(kept.read_text())
                returncode, stdout, stderr, origin = (record[name] for name in ("returncode", "stdout", "stderr", "deck"))
            except (ValueError, KeyError) as error:
                raise AgingError(f"unreadable kept run {kept}: {error}")
            return returncode, stdout, stderr, f"* output of the identical run {origin}, not run again\n"
        returncode, stdout, stderr = ngspice(run_deck, timeout)
        partial = kept.with_suffix(".part")
        partial.write_text(json.dumps({"deck": str(run_deck.resolve()), "returncode": returncode,
                                       "stdout": stdout, "stderr": stderr}))
        partial.replace(kept)
    return returncode, stdout, stderr, ""


def simulate(deck, params=None, tag=None, cell="lesam_core", net="OUT_S", timeout=1800, shunts=None):
    """One deck in one ngspice process; its figures by name, or AgingError on any failure.

    shunts maps a token of the deck to the (drain, gate) nets of a shunt nfet in cell; the token
    becomes that device's path, so a probe such as @$TOKEN[id] survives extraction.
    """
    substitutions, workdir = environment()
    code, failures, lines, devices = run(deck, workdir, cell, net, substitutions, timeout, params, tag, shunts)
    if code != 0 or failures:
        detail = "; ".join(line.strip() for line in failures[:5])
        raise AgingError(f"{tag or deck}: simulation failed (exit {code}): {detail}")
    figures = {}
    for line in lines:
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def report(bench, run, names):
    """Call run() for one simulation's figures and print the named ones; a failed run or a missing
    figure is a line on stderr and exit code 1."""
    try:
        figures = run()
        lines = [f"{name} = {figures[name]:.6g}" for name in names]
    except AgingError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    except KeyError as missing:
        print(f"{bench}: no figure {missing} in the run", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def print_fingers(figures):
    """Echo the sense fingers' delvto of a shifted run, where the bench measures."""
    for name in sorted(figures):
        if name.startswith("age_delvto"):
            print(f"{name} = {figures[name]:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("--cell", default="lesam_core")
    parser.add_argument("--net", default="OUT_S")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="rewrite a .param of the deck before the run")
    parser.add_argument("--timeout", type=float, default=1800)
    args = parser.parse_args(argv)

    substitutions, workdir = environment()
    try:
        params = dict(item.split("=", 1) for item in args.set)
    except ValueError:
        print("aging: --set takes NAME=VALUE", file=sys.stderr)
        return 2
    try:
        code, failures, figures, devices = run(args.deck, workdir, args.cell, args.net, substitutions,
                                               args.timeout, params)
    except AgingError as error:
        print(f"aging: {error}", file=sys.stderr)
        return 2
    print(f"age_fingers = {len(devices)}")
    for line in figures:
        print(line)
    if code != 0 or failures:
        for line in failures[:20]:
            print(f"aging: ngspice: {line.strip()}", file=sys.stderr)
        print(f"aging: simulation failed (exit {code}, {len(failures)} error lines)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
