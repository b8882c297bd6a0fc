#!/usr/bin/env python3
"""Merge the parallel unit devices of an extracted cell into one kit device with m and mult.

Magic extracts every drawn unit of an array as its own device. Units with the same nets, model,
width and length carry one current between them, so they become one device with mult = m = N and
their junction areas averaged, as the schematics write them; the kit divides a device's mismatch
by sqrt(mult), so a group keeps its spread. Devices with every terminal on one net (dummies)
carry nothing and are dropped. Capacitors and every other line are kept as they are.
"""

import re
import sys
from pathlib import Path

AREAS = ("ad", "as", "pd", "ps")
PARAMETER = re.compile(r"^([a-z]\w*)=(\S+)$", re.IGNORECASE)


class MergeError(Exception):
    pass


def parse_device(line):
    tokens = line.split()
    positional = [token for token in tokens[1:] if "=" not in token]
    parameters = {}
    for token in tokens[1:]:
        if "=" in token:
            match = PARAMETER.match(token)
            if not match:
                raise MergeError(f"unreadable parameter {token!r} in {line!r}")
            parameters[match.group(1).lower()] = match.group(2)
    if len(positional) < 3:
        raise MergeError(f"device line without nodes: {line!r}")
    return tokens[0], positional[:-1], positional[-1], parameters


def group_key(nodes, model, parameters):
    if len(nodes) == 4:
        drain, gate, source, body = nodes
        nodes = (*sorted((drain, source)), gate, body)
    shape = tuple(sorted((key, value) for key, value in parameters.items() if key not in AREAS + ("m", "mult")))
    return tuple(nodes), model, shape


def merge(text):
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise MergeError("expected exactly one .subckt with its .ends")
    body = lines[starts[0] + 1:ends[0]]
    if any(line.startswith("+") for line in body):
        raise MergeError("continuation lines are not expected in an extracted cell")

    groups, order, kept, dropped = {}, [], [], 0
    for line in body:
        if not line.strip() or line[0] in "*":
            kept.append(line)
            continue
        if line[0] not in "Xx":
            kept.append(line)
            continue
        name, nodes, model, parameters = parse_device(line)
        if any(key in parameters for key in ("m", "mult")):
            raise MergeError(f"{name} is already multiplied")
        if len(set(nodes)) == 1:
            dropped += 1
            continue
        key = group_key(nodes, model, parameters)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((name, nodes, model, parameters))

    devices = []
    for key in order:
        members = groups[key]
        name, nodes, model, parameters = members[0]
        count = len(members)
        merged = dict(parameters)
        for area in AREAS:
            if area in parameters:
                total = sum(float(member[3].get(area, 0)) for member in members)
                merged[area] = f"{total / count:.6g}"
        if count > 1:
            merged["mult"] = str(count)
            merged["m"] = str(count)
        devices.append(" ".join([name, *nodes, model, *(f"{key}={value}" for key, value in merged.items())]))

    header = lines[:starts[0] + 1]
    drawn = sum(len(group) for group in groups.values()) + dropped
    header.append(f"* {len(devices)} devices from {drawn} drawn, {dropped} of them dummies and dropped")
    return "\n".join(header + devices + kept + lines[ends[0]:]) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: merge_units.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    try:
        text = merge(Path(argv[1]).read_text())
    except (OSError, MergeError) as error:
        print(f"merge_units: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text(f"* written by benches/merge_units.py from {argv[1]}\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
