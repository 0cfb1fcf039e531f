#!/usr/bin/env python3
# MOS operating-point report

import argparse
import fnmatch
import math
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"
KIT_MOS = re.compile(r"sky130_fd_pr__([np]fet_\w+)$")
PARAMETERS = ("id", "gm", "gds", "vdsat", "vth", "vds", "vgs")
END_MARKER = "oppoint-end-of-run"

# Most kit transistors hold one BSIM4 device named after the model. These
# models wrap it differently, so their inner path and port count are listed.
INNER_DEVICE = {
    "nfet_20v0": "m1",
    "nfet_20v0_nvt": "m1",
    "nfet_20v0_zvt": "m1",
    "nfet_20v0_iso": "m1",
    "pfet_20v0": "m1",
    "nfet_g5v0d16v0": "xsky130_fd_pr__nfet_g5v0d16v0.msky130_fd_pr__nfet_g5v0d16v0_base",
    "pfet_g5v0d16v0": "xsky130_fd_pr__pfet_g5v0d16v0.msky130_fd_pr__pfet_g5v0d16v0_base",
}
PORT_COUNT = {"nfet_20v0_iso": 5}

ANALYSES = {".tran", ".ac", ".dc", ".op", ".noise", ".pz", ".sens", ".tf", ".disto", ".pss",
            ".sp", ".four", ".meas", ".measure", ".plot", ".print"}


class OpError(Exception):
    pass


@dataclass
class Line:
    text: str
    origin: str
    tokens: list = field(default_factory=list)


@dataclass
class Scope:
    name: str
    ports: list
    parent: "Scope | None"
    origin: str
    definitions: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)


@dataclass
class Instance:
    name: str
    nodes: list
    subckt: str
    origin: str


@dataclass
class Device:
    path: str
    model: str
    values: dict = field(default_factory=dict)
    nets: dict = field(default_factory=dict)

    @property
    def kind(self):
        return self.model[:4]

    @property
    def vector(self):
        inner = INNER_DEVICE.get(self.model, f"m{KIT_PREFIX}{self.model}")
        return f"@m.{self.path}.{inner}"

    @property
    def margin_mv(self):
        return (abs(self.values["vds"]) - abs(self.values["vdsat"])) * 1e3

    @property
    def gm_over_id(self):
        current = abs(self.values["id"])
        return self.values["gm"] / current if current > 0 else math.inf


@dataclass
class Netlist:
    title: str
    lines: list
    files: list
    top: Scope


# Read the netlist


def strip_inline_comment(text):
    return re.split(r"(?:^|(?<=\s))\$|;", text, maxsplit=1)[0].rstrip()


def tokenize(text):
    raw = re.findall(r"""'[^']*'|"[^"]*"|\{[^}]*\}|[^\s='"{]+(?:=)?|=""", text)
    tokens = []
    for token in raw:
        if token == "=" and tokens:
            tokens[-1] += "="
        elif tokens and tokens[-1].endswith("="):
            tokens[-1] += token
        else:
            tokens.append(token)
    return [token for token in tokens if token.lower() != "params:"]


def is_assignment(token):
    return "=" in token and not token.startswith("=")


def resolve(name, folder, search):
    candidate = Path(name).expanduser()
    if candidate.is_absolute():
        return candidate if candidate.is_file() else None
    for base in [folder, *search]:
        if (base / candidate).is_file():
            return (base / candidate).resolve()
    return None


def read_file(path, search, chain, files, has_title):
    if path in chain:
        loop = " -> ".join(str(item) for item in [*chain, path])
        raise OpError(f"recursive include: {loop}")
    chain = [*chain, path]
    files.append(path)
    text = path.read_text(errors="replace").splitlines()
    title = text[0] if has_title and text else ""
    start = 1 if has_title else 0

    # Join continuation lines and drop comments
    logical = []
    for number, raw in enumerate(text[start:], start + 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not logical:
                raise OpError(f"{path}:{number}: continuation line with nothing to continue")
            logical[-1].text += " " + strip_inline_comment(stripped[1:]).strip()
            continue
        body = strip_inline_comment(stripped)
        if body:
            logical.append(Line(body, f"{path}:{number}"))

    # Expand includes, skipping control blocks and library sections
    lines = []
    skipping = None
    for line in logical:
        tokens = tokenize(line.text.lower())
        if not tokens:
            continue
        keyword = tokens[0]
        if skipping:
            if keyword == skipping:
                skipping = None
            continue
        if keyword == ".control":
            skipping = ".endc"
        elif keyword == ".lib" and len(tokens) == 2:
            skipping = ".endl"
        elif keyword == ".end" and has_title:
            break
        elif keyword in (".include", ".inc"):
            if len(tokens) < 2:
                raise OpError(f"{line.origin}: .include names no file")
            name = tokenize(line.text)[1].strip("'\"")
            target = resolve(name, path.parent, search)
            if target is None:
                raise OpError(f"{line.origin}: include not found: {name}")
            lines.extend(read_file(target, search, chain, files, False)[1])
        elif keyword == ".lib":
            if len(tokens) < 2:
                raise OpError(f"{line.origin}: .lib names no file")
            lines.append(Line(absolute_library(line.text, path.parent), line.origin, tokens))
        elif keyword not in (".end", ".endl"):
            line.tokens = tokens
            lines.append(line)
    if skipping:
        raise OpError(f"{path}: block not closed by {skipping}")
    return title, lines


def absolute_library(text, folder):
    parts = text.split()
    name = parts[1].strip("'\"")
    if not Path(name).is_absolute() and (folder / name).is_file():
        parts[1] = str((folder / name).resolve())
    return " ".join(parts)


# Build the hierarchy


def build(lines):
    top = Scope("", [], None, "top level")
    stack = [top]
    for line in lines:
        tokens = line.tokens
        keyword = tokens[0]
        if keyword == ".subckt":
            positional = [token for token in tokens[1:] if not is_assignment(token)]
            if not positional:
                raise OpError(f"{line.origin}: .subckt without a name")
            name = positional[0]
            scope = stack[-1]
            if name in scope.definitions:
                raise OpError(f"{line.origin}: subcircuit {name} is defined twice")
            ports = []
            for token in tokens[2:]:
                if is_assignment(token):
                    break
                ports.append(token)
            definition = Scope(name, ports, scope, line.origin)
            scope.definitions[name] = definition
            stack.append(definition)
        elif keyword == ".ends":
            if len(stack) == 1:
                raise OpError(f"{line.origin}: .ends without .subckt")
            stack.pop()
        elif keyword.startswith("x"):
            positional = []
            for token in tokens[1:]:
                if is_assignment(token):
                    break
                positional.append(token)
            if len(positional) < 2:
                raise OpError(f"{line.origin}: instance {keyword} has too few tokens (nodes and a subcircuit)")
            stack[-1].instances.append(Instance(keyword, positional[:-1], positional[-1], line.origin))
    if len(stack) > 1:
        raise OpError(f"{stack[-1].origin}: .subckt {stack[-1].name} has no .ends")
    return top


def lookup(scope, name):
    while scope is not None:
        if name in scope.definitions:
            return scope.definitions[name]
        scope = scope.parent
    return None


def walk(scope, prefix, chain, devices, ports=None):
    ports = ports or {}

    # Name a net as the top level sees it
    def net(node):
        if node in ports:
            return ports[node]
        return f"{prefix}.{node}" if prefix else node

    for instance in scope.instances:
        path = f"{prefix}.{instance.name}" if prefix else instance.name
        definition = lookup(scope, instance.subckt)
        kit = KIT_MOS.match(instance.subckt)
        if definition is not None:
            if len(instance.nodes) != len(definition.ports):
                raise OpError(f"{instance.origin}: {instance.name} gives {len(instance.nodes)} nodes to "
                              f"{definition.name}, which has {len(definition.ports)} ports")
            if definition in chain:
                raise OpError(f"{instance.origin}: subcircuit {definition.name} instantiates itself")
            inner = {port: net(node) for port, node in zip(definition.ports, instance.nodes)}
            walk(definition, path, [*chain, definition], devices, inner)
        elif kit:
            model = kit[1]
            expected = PORT_COUNT.get(model, 4)
            if len(instance.nodes) != expected:
                raise OpError(f"{instance.origin}: {instance.name} gives {len(instance.nodes)} nodes to "
                              f"{instance.subckt}, which has {expected} ports")
            nets = dict(zip(("d", "g", "s", "b"), (net(node) for node in instance.nodes)))
            devices.append(Device(path, model, nets=nets))
        elif not instance.subckt.startswith(KIT_PREFIX):
            raise OpError(f"{instance.origin}: {instance.name} instantiates undefined subcircuit {instance.subckt}")


def load(deck, search):
    if not deck.is_file():
        raise OpError(f"deck not found: {deck}")
    files = []
    title, lines = read_file(deck.resolve(), search, [], files, True)
    top = build(lines)
    devices = []
    walk(top, "", [], devices)
    return Netlist(title, lines, files, top), devices


# Write and run the deck


def operating_point_lines(devices):
    vectors = [f"{device.vector}[{parameter}]" for device in devices for parameter in PARAMETERS]
    lines = ["* operating points", ".option seed=1"]
    lines += [f".save {vector}" for vector in vectors]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print {vector}" for vector in vectors]
    lines += [f"echo {END_MARKER}", ".endc"]
    return lines


def header_lines(header):
    if not header.is_file():
        raise OpError(f"header not found: {header}")
    lines = [f"* header {header.name}"]
    for raw in header.read_text(errors="replace").splitlines():
        tokens = raw.split()
        if len(tokens) >= 2 and tokens[0].lower() in (".lib", ".include", ".inc"):
            raw = absolute_library(raw, header.parent.resolve())
        lines.append(raw)
    return lines


def run_deck(netlist, devices, headers):
    lines = [netlist.title or "* operating point run"]
    for header in headers:
        lines += header_lines(header)
    lines.append("* design")
    lines += [line.text for line in netlist.lines if line.tokens[0] not in ANALYSES]
    lines += operating_point_lines(devices)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def check_workdir(workdir, sources):
    folders = {source.parent.resolve() for source in sources}
    if workdir.resolve() in folders:
        raise OpError(f"work folder {workdir} holds source files; give a scratch folder")


def run_ngspice(program, deck_text, workdir):
    found = shutil.which(program)
    if found is None:
        raise OpError(f"ngspice not found: {program}")
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "run.sp").write_text(deck_text)
    log = workdir / "op.log"
    with log.open("w") as stream:
        result = subprocess.run([found, "-b", "run.sp"], cwd=workdir, stdout=stream,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise OpError(f"ngspice exited with {result.returncode}: {first_error(text)}; see {log}")
    return log


def first_error(text):
    for line in text.splitlines():
        if re.match(r"\s*error\b|.*simulation\(s\) aborted|.*singular matrix", line, re.I):
            return line.strip()
    return "no error line"


# Judge the output


def read_values(text, devices, source):
    if re.search(r"(?m)^\s*error\b|simulation\(s\) aborted", text, re.I):
        raise OpError(f"ngspice reported an error: {first_error(text)} ({source})")
    if END_MARKER not in text:
        raise OpError(f"ngspice stopped before the end of the run ({source})")
    printed = dict(re.findall(r"(?m)^\s*(@m\.\S+\[\w+\])\s*=\s*(\S+)\s*$", text))
    for device in devices:
        for parameter in PARAMETERS:
            vector = f"{device.vector}[{parameter}]"
            if vector not in printed:
                raise OpError(f"ngspice printed no value for {vector} ({source})")
            try:
                value = float(printed[vector])
            except ValueError:
                raise OpError(f"value {printed[vector]!r} of {vector} does not parse ({source})") from None
            if not math.isfinite(value):
                raise OpError(f"value {printed[vector]!r} of {vector} is not finite ({source})")
            device.values[parameter] = value


def must_patterns(patterns, lists):
    found = [pattern.lower() for pattern in patterns]
    for name in lists:
        if not name.is_file():
            raise OpError(f"must-saturate list not found: {name}")
        entries = [line.split("#", 1)[0].strip().lower() for line in name.read_text().splitlines()]
        entries = [entry for entry in entries if entry]
        if not entries:
            raise OpError(f"must-saturate list {name} names no device")
        found += entries
    return found


def terminal_entry(pattern):
    fields = pattern.split()
    wanted = {}
    for field_text in fields[1:]:
        key, _, value = field_text.partition("=")
        if key not in ("d", "g", "s", "b") or not value or key in wanted:
            raise OpError(f"must-saturate entry {pattern!r}: terminals are d=, g=, s= and b=, each once")
        wanted[key] = value
    if "=" in fields[0] or not wanted:
        raise OpError(f"must-saturate entry {pattern!r} names no model before its terminals")
    return fields[0], wanted


def matches(device, pattern):
    if "=" not in pattern:
        return fnmatch.fnmatchcase(device.path, pattern)

    # Match a model and its terminal nets; drain and source may be swapped
    model, wanted = terminal_entry(pattern)
    if not fnmatch.fnmatchcase(device.model, model):
        return False
    for key in ("g", "b"):
        if key in wanted and not fnmatch.fnmatchcase(device.nets.get(key, ""), wanted[key]):
            return False
    ends = [device.nets.get("d", ""), device.nets.get("s", "")]
    pair = [wanted.get("d", "*"), wanted.get("s", "*")]
    return any(all(fnmatch.fnmatchcase(end, glob) for end, glob in zip(order, pair))
               for order in (ends, ends[::-1]))


def checked_devices(devices, patterns):
    if not patterns:
        return list(devices)
    for pattern in patterns:
        if not any(matches(device, pattern) for device in devices):
            raise OpError(f"must-saturate pattern {pattern!r} matches no device")
    return [device for device in devices if any(matches(device, pattern) for pattern in patterns)]


def worst_device(devices):
    return min(devices, key=lambda device: (device.margin_mv, device.path))


def group_lines(devices, patterns, corner, prefix):
    lines = []
    for number, pattern in enumerate(patterns, 1):
        worst = worst_device([device for device in devices if matches(device, pattern)])
        lines.append(f"* {corner} {prefix}group {number} {worst.margin_mv:.1f} {worst.path} {pattern}")
    return lines


def report(devices, checked, corner, prefix):
    worst = worst_device(checked)
    width = max(len("device"), *(len(device.path) for device in devices))
    columns = ["type", "id_uA", "gm_uS", "gds_uS", "vgs_mV", "vth_mV", "vds_mV", "vdsat_mV", "margin_mV", "gm_id"]
    lines = [f"* {corner} {'device':<{width}} " + " ".join(f"{column:>9}" for column in columns) + "  note"]
    for device in sorted(devices, key=lambda item: item.path):
        values = device.values
        cells = [device.kind, f"{values['id'] * 1e6:.4g}", f"{values['gm'] * 1e6:.4g}",
                 f"{values['gds'] * 1e6:.4g}", f"{values['vgs'] * 1e3:.1f}", f"{values['vth'] * 1e3:.1f}",
                 f"{values['vds'] * 1e3:.1f}", f"{values['vdsat'] * 1e3:.1f}", f"{device.margin_mv:.1f}",
                 f"{device.gm_over_id:.2f}"]
        note = "worst" if device is worst else "" if device in checked else "not checked"
        lines.append(f"{corner} {device.path:<{width}} " + " ".join(f"{cell:>9}" for cell in cells)
                     + f"  {note}".rstrip())
    lines.append(f"{prefix}worst_margin_mv = {worst.margin_mv:.1f} ({corner})")
    lines.append(f"{prefix}devices = {len(checked)} ({corner})")
    lines.append(f"* {prefix}worst_device = {worst.path} ({corner})")
    return lines


# Parse the command line


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"oppoint: error: {message}", file=sys.stderr)
        sys.exit(2)


def arguments(argv):
    shared = Parser(add_help=False)
    shared.add_argument("deck", type=Path, help="top deck, with a title line")
    shared.add_argument("--search", type=Path, action="append", default=[], metavar="DIR",
                        help="folder searched for includes after the including file's own")

    judged = Parser(add_help=False)
    judged.add_argument("--corner", default="-", metavar="NAME", help="label on each report line")
    judged.add_argument("--must", action="append", default=[], metavar="PATTERN",
                        help="glob on the dotted X path of a device that must saturate, or a model "
                             "and its terminal nets, as 'pfet_01v8 g=inp d=xdut.d1'")
    judged.add_argument("--must-list", type=Path, action="append", default=[], metavar="FILE",
                        help="file of such patterns, one a line, # comments")
    judged.add_argument("--prefix", default="op.", help="prefix of the figure names (default op.)")

    parser = Parser(prog="oppoint", description="Operating points of the kit's MOS devices in a SPICE deck.")
    modes = parser.add_subparsers(dest="mode", required=True)
    run = modes.add_parser("run", parents=[shared, judged], help="run ngspice and report")
    run.add_argument("--workdir", type=Path, required=True, metavar="DIR", help="scratch folder for the run")
    run.add_argument("--header", type=Path, action="append", default=[], metavar="FILE",
                     help="lines placed at the top of the run deck (models, corner, .temp)")
    run.add_argument("--ngspice", default="ngspice", metavar="PROGRAM")
    parse = modes.add_parser("parse", parents=[shared, judged], help="report from a saved ngspice output")
    parse.add_argument("log", type=Path, help="ngspice output of an earlier run")
    modes.add_parser("list", parents=[shared], help="print the device paths")
    modes.add_parser("lines", parents=[shared], help="print the lines added to the deck")
    return parser.parse_args(argv)


def progress(corner, message):
    print(f"* {corner} {message}", flush=True)


def main(argv=None):
    options = arguments(argv)
    try:
        search = [folder.resolve() for folder in options.search]
        netlist, devices = load(options.deck, search)

        # Print the listing modes
        if options.mode == "list":
            for device in devices:
                print(device.vector)
            return 0
        if options.mode == "lines":
            print("\n".join(operating_point_lines(devices)))
            return 0

        if not devices:
            raise OpError(f"{options.deck} holds no kit MOS device")
        patterns = must_patterns(options.must, options.must_list)
        checked = checked_devices(devices, patterns)
        corner = options.corner
        progress(corner, f"{len(devices)} MOS devices in {len(netlist.files)} files, {len(checked)} checked")

        # Run ngspice or read its saved output
        if options.mode == "run":
            check_workdir(options.workdir, netlist.files + options.header)
            deck_text = run_deck(netlist, devices, options.header)
            started = time.monotonic()
            log = run_ngspice(options.ngspice, deck_text, options.workdir)
            progress(corner, f"ngspice took {time.monotonic() - started:.1f} s, output in {log}")
        else:
            log = options.log
            if not log.is_file():
                raise OpError(f"ngspice output not found: {log}")
        read_values(log.read_text(errors="replace"), devices, log)

        print("\n".join(report(devices, checked, corner, options.prefix) +
                        group_lines(devices, patterns, corner, options.prefix)))
        return 0
    except OpError as error:
        print(f"oppoint: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
