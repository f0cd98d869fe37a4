#!/usr/bin/env python3
import argparse
import os
import re
import sys
import warnings
from pathlib import Path

import numpy as np

KIT = {
    "sky130_fd_pr__nfet_01v8": ("nfet", ("d", "g", "s", "b")),
    "sky130_fd_pr__pfet_01v8": ("pfet", ("d", "g", "s", "b")),
    "sky130_fd_pr__cap_mim_m3_1": ("mim", ("c0", "c1")),
}

CLASSES = {
    "vgate_v": {"nfet": [("g", "d"), ("g", "s"), ("g", "b")],
                "pfet": [("g", "d"), ("g", "s"), ("g", "b")]},
    "vds_v": {"nfet": [("d", "s")], "pfet": [("d", "s")]},
    "vjunction_v": {"nfet": [("b", "d"), ("b", "s")], "pfet": [("b", "d"), ("b", "s")]},
    "vmim_v": {"mim": [("c0", "c1")]},
}

GROUND = {"0", "gnd"}

RANKED_DEVICES = 12

WINDOW_NAME = re.compile(r"[A-Za-z0-9_]+")
WINDOW_TIME = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")

# a sample within 1 fs of a window edge counts as on it, because the edge in ns and the
# time that ngspice wrote round differently (3 * 1e-9 is not 3e-9)
EDGE_S = 1e-15


class StressError(Exception):
    pass


def logical_lines(path, title):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StressError(f"cannot read netlist {path}: {error.strerror}")
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if title and number == 1:
            continue
        line = raw.split(" $ ")[0].split("\t$ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"{path}:{number}: continuation without a line")
            lines[-1] = (lines[-1][0] + " " + line[1:], lines[-1][1])
        else:
            lines.append((line, number))
    return [(line, f"{path}:{number}") for line, number in lines]


def is_kit_file(path):
    root = os.environ.get("PDK_ROOT")
    text = str(path)
    return "libs.tech" in text or (root is not None and text.startswith(root.rstrip("/") + "/"))


class Netlist:
    def __init__(self):
        self.subckts = {}
        self.top = []
        self.globals = set()

    def read(self, path, title):
        path = Path(path)
        if not path.is_file():
            raise StressError(f"netlist {path} is missing")
        scope = None
        in_control = False
        for line, where in logical_lines(path, title):
            original = line.split()
            words = _rejoin(line.lower().replace("=", " = ").split())
            keyword = words[0]

            if in_control:
                in_control = keyword != ".endc"
                continue
            if keyword == ".control":
                in_control = True
                continue
            if keyword == ".end":
                break

            # included files
            if keyword in (".include", ".inc", ".lib"):
                if len(words) < 2:
                    raise StressError(f"{where}: {keyword} without a file")
                name = original[1].strip("'\"")
                target = Path(name) if os.path.isabs(name) else path.parent / name
                if is_kit_file(target):
                    continue
                if keyword == ".lib":
                    raise StressError(f"{where}: .lib outside the kit is not read")
                if scope is not None:
                    raise StressError(f"{where}: include inside a subcircuit")
                self.read(target, title=False)
                continue

            if keyword == ".subckt":
                if scope is not None or len(words) < 2:
                    raise StressError(f"{where}: garbled .subckt")
                ports = []
                for word in words[2:]:
                    if word in ("params:", "=") or "=" in word:
                        break
                    ports.append(word)
                scope = (words[1], ports, [])
                continue
            if keyword == ".ends":
                if scope is None:
                    raise StressError(f"{where}: .ends without .subckt")
                self.subckts[scope[0]] = (scope[1], scope[2])
                scope = None
                continue
            if keyword == ".global":
                self.globals.update(words[1:])
                continue
            if keyword.startswith("."):
                continue

            (self.top if scope is None else scope[2]).append((words, where))
        if scope is not None:
            raise StressError(f"{path}: .subckt {scope[0]} has no .ends")
        return self


def _rejoin(words):
    # keep "w = 1" as one parameter so that the model name is the last word before it
    joined = []
    for word in words:
        if joined and (word == "=" or joined[-1].endswith("=")):
            joined[-1] += word
        else:
            joined.append(word)
    return joined


def instance_nodes(words, where):
    names = []
    for word in words[1:]:
        if "=" in word or word == "params:":
            break
        names.append(word)
    if len(names) < 2:
        raise StressError(f"{where}: instance {words[0]} has no model")
    return names[:-1], names[-1]


class Flattener:
    def __init__(self, netlist):
        self.netlist = netlist
        self.devices = []
        self.skipped_capacitors = 0
        self.skipped_diodes = 0

    def resolve(self, node, prefix, ports):
        if node in GROUND:
            return "0"
        if node in ports:
            return ports[node]
        if node in self.netlist.globals:
            return node
        return prefix + node

    def walk(self, elements, prefix, ports, stack):
        for words, where in elements:
            name = words[0]
            kind = name[0]
            if kind == "x":
                nodes, model = instance_nodes(words, where)
                path = prefix + name
                if model in KIT:
                    device, terminals = KIT[model]
                    if len(nodes) != len(terminals):
                        raise StressError(f"{where}: {name} has {len(nodes)} terminals, "
                                          f"{model} takes {len(terminals)}")
                    wiring = {terminal: self.resolve(node, prefix, ports)
                              for terminal, node in zip(terminals, nodes)}
                    self.devices.append((path, device, wiring))
                elif model in self.netlist.subckts:
                    inner_ports, body = self.netlist.subckts[model]
                    if len(nodes) != len(inner_ports):
                        raise StressError(f"{where}: {name} has {len(nodes)} nodes, "
                                          f"{model} has {len(inner_ports)} ports")
                    if model in stack:
                        raise StressError(f"{where}: {model} instantiates itself")
                    mapping = {port: self.resolve(node, prefix, ports)
                               for port, node in zip(inner_ports, nodes)}
                    self.walk(body, path + ".", mapping, stack + [model])
                elif model.startswith("sky130_fd_pr__diode"):
                    self.skipped_diodes += 1
                else:
                    raise StressError(f"{where}: {name} names {model}, which is neither "
                                      f"a subcircuit of the netlist nor a judged kit device")
            elif kind == "c":
                self.skipped_capacitors += 1
            elif kind == "d":
                self.skipped_diodes += 1
            elif kind == "m":
                raise StressError(f"{where}: {name} is a plain MOSFET, not a kit instance")
        return self


def count(devices):
    totals = {"nfet": 0, "pfet": 0, "mim": 0}
    for _, device, _ in devices:
        totals[device] += 1
    return totals


def schematic_counts(path, cell):
    netlist = Netlist().read(path, title=False)
    if cell not in netlist.subckts:
        raise StressError(f"schematic {path} has no .subckt {cell}")
    ports, body = netlist.subckts[cell]
    flat = Flattener(netlist).walk(body, cell + ".", {port: port for port in ports}, [cell])
    return count(flat.devices)


def read_raw(path):
    path = Path(path)
    if not path.is_file():
        raise StressError(f"waveform {path} is missing")
    data = path.read_bytes()

    plots = []
    position = 0
    while position < len(data):
        marker = data.find(b"Values:", position)
        if marker < 0:
            raise StressError(f"waveform {path} has no Values section")
        try:
            head = data[position:marker].decode("ascii")
        except UnicodeDecodeError:
            raise StressError(f"waveform {path} is not an ascii rawfile")
        following = data.find(b"\nTitle:", marker)
        following = len(data) if following < 0 else following + 1
        plots.append(read_plot(path, head, data[marker + len(b"Values:"):following]))
        position = following

    transients = [plot for plot in plots if plot[0].lower().startswith("transient")]
    if len(transients) != 1:
        raise StressError(f"waveform {path} holds {len(transients)} transient plots, not one")
    _, names, table = transients[0]
    if table.shape[0] < 2 or names[0] != ("time", "time"):
        raise StressError(f"waveform {path} is not a transient over time")

    voltages = {}
    for column, (name, kind) in enumerate(names):
        if kind != "voltage":
            continue
        name = name.lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        voltages[name] = table[:, column]
    voltages["0"] = np.zeros(table.shape[0])
    return table[:, 0], voltages


def read_plot(path, head, body):
    header = {}
    lines = head.splitlines()
    if "Variables:" not in lines:
        raise StressError(f"waveform {path} has no Variables section")
    split = lines.index("Variables:")
    for line in lines[:split]:
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()
    try:
        variables = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise StressError(f"waveform {path} lacks its variable or point count")
    if header.get("Flags", "real").split()[0] != "real":
        raise StressError(f"waveform {path} holds {header.get('Flags')} values")

    names = []
    for line in lines[split + 1:]:
        words = line.split()
        if not words:
            continue
        if len(words) < 3 or words[0] != str(len(names)):
            raise StressError(f"waveform {path}: garbled variable line '{line}'")
        names.append((words[1], words[2]))
    if len(names) != variables:
        raise StressError(f"waveform {path} lists {len(names)} variables, "
                          f"its header says {variables}")

    # a large transient is parsed by numpy in one pass, which stops early or splits at a bad number
    expected = points * (variables + 1)
    characters = np.frombuffer(body, dtype=np.uint8)
    blank = np.isin(characters, np.frombuffer(b" \t\r\n", dtype=np.uint8))
    words = int(np.count_nonzero(~blank[1:] & blank[:-1])) + int(characters.size > 0 and not blank[0])
    if words != expected:
        raise StressError(f"waveform {path} holds {words} numbers, "
                          f"{points} points of {variables} variables need {expected}")
    try:
        text = body.decode("ascii")
    except UnicodeDecodeError:
        raise StressError(f"waveform {path} is not an ascii rawfile")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            values = np.fromstring(text, sep=" ")
    except ValueError:
        values = np.zeros(0)
    if values.size != expected:
        raise StressError(f"waveform {path} holds a value that is not a number")
    table = values.reshape(points, variables + 1)
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise StressError(f"waveform {path} has its points out of sequence")
    if not np.all(np.isfinite(table)):
        raise StressError(f"waveform {path} holds a value that is not finite")
    return header.get("Plotname", ""), names, table[:, 1:]


def read_windows(path):
    path = Path(path)
    if not path.is_file():
        raise StressError(f"windows file {path} is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StressError(f"cannot read windows file {path}: {error}")

    windows = []
    seen = set()
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path}:{number}"
        if len(words) != 3:
            raise StressError(f"{where}: a window is 'name start stop', not '{raw.strip()}'")
        name, start, stop = words
        if not WINDOW_NAME.fullmatch(name):
            raise StressError(f"{where}: window name {name} is not letters, digits and underscores")
        times = []
        for word in (start, stop):
            value = float(word) if WINDOW_TIME.fullmatch(word) else None
            if value is None or not np.isfinite(value):
                raise StressError(f"{where}: {word} is not a time in ns")
            times.append(value)
        if times[1] <= times[0]:
            raise StressError(f"{where}: window {name} stops at {stop} ns, "
                              f"not after its start at {start} ns")

        # names that differ only in case are one figure to signoff
        if name.lower() in seen:
            raise StressError(f"{where}: window {name} is given twice")
        seen.add(name.lower())
        windows.append((name, times[0], times[1]))
    if not windows:
        raise StressError(f"windows file {path} holds no window")
    return windows


def window_spans(windows, time):
    if not windows:
        return []
    backwards = np.flatnonzero(np.diff(time) < 0)
    if backwards.size:
        raise StressError(f"waveform time runs backwards at point {int(backwards[0]) + 1}")

    spans = []
    for name, start, stop in windows:
        if start * 1e-9 < time[0] - EDGE_S or stop * 1e-9 > time[-1] + EDGE_S:
            raise StressError(f"window {name} ({start:g} to {stop:g} ns) is not within the "
                              f"simulated {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns")
        first = int(np.searchsorted(time, start * 1e-9 - EDGE_S, side="left"))
        last = int(np.searchsorted(time, stop * 1e-9 + EDGE_S, side="right"))
        if last <= first:
            raise StressError(f"window {name} ({start:g} to {stop:g} ns) holds no time point")
        spans.append((name, slice(first, last)))
    return spans


def keep(found, figure, entry):
    if figure not in found or entry[0] > found[figure][0]:
        found[figure] = entry


def largest(found):
    return max(found.values(), key=lambda entry: entry[0]) if found else None


def worst(devices, time, voltages, spans=()):
    found = {}
    inside = {name: {} for name, _ in spans}
    ranked = []
    for path, device, wiring in devices:
        waves = {}
        for terminal, node in wiring.items():
            if node not in voltages:
                raise StressError(f"{path} {terminal}: node {node} is not in the waveform")
            waves[terminal] = voltages[node]
        peak = None
        for figure, pairs in CLASSES.items():
            for first, second in pairs.get(device, []):
                swing = np.abs(waves[first] - waves[second])
                index = int(np.argmax(swing))
                value = float(swing[index])
                keep(found, figure, (value, path, device, f"{first}-{second}"))
                if peak is None or value > peak[0]:
                    peak = (value, path, device, f"{first}-{second}", float(time[index]))
                for name, span in spans:
                    keep(inside[name], figure,
                         (float(np.max(swing[span])), path, device, f"{first}-{second}"))
        ranked.append(peak)

    # equal values go by path, so the list does not depend on netlist order
    ranked.sort(key=lambda entry: (-entry[0], entry[1]))
    return found, ranked[:RANKED_DEVICES], inside


def main():
    parser = argparse.ArgumentParser(description="largest terminal-pair voltage of every kit device")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--deck", default="run.sp")
    parser.add_argument("--raw", default="stress.raw")
    parser.add_argument("--schematic", default=os.environ.get(
        "STRESS_SCHEMATIC", "blocks/bootswitch/bootswitch.spice"))
    parser.add_argument("--cell", default="bootswitch")
    parser.add_argument("--windows")
    options = parser.parse_args()

    try:
        if not options.dir:
            raise StressError("no run folder (SIGNOFF_DIR is not set)")
        folder = Path(options.dir)
        windows = [] if options.windows is None else read_windows(options.windows)
        netlist = Netlist().read(folder / options.deck, title=True)
        flat = Flattener(netlist).walk(netlist.top, "", {}, [])
        totals = count(flat.devices)
        expected = schematic_counts(options.schematic, options.cell)
        time, voltages = read_raw(folder / options.raw)
        spans = window_spans(windows, time)
        found, ranked, inside = worst(flat.devices, time, voltages, spans)
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    for device in ("nfet", "pfet", "mim"):
        print(f"n_{device} = {totals[device]}")
    print(f"stress: skipped {flat.skipped_capacitors} plain capacitor lines "
          f"and {flat.skipped_diodes} junction diodes, which are not judged")

    # the mim plates have their own class and also count in the overall maximum
    figures = [("vmax_v", largest(found))] + [(name, found.get(name)) for name in CLASSES]
    figures += [(f"vmax_{name}_v", largest(inside[name])) for name, _ in spans]
    for figure, entry in figures:
        if entry is None:
            continue
        value, path, device, pair = entry
        print(f"{figure} = {value:.9g}")
        print(f"stress: {figure} at {path} ({device}) {pair}")

    for number, (value, path, device, pair, moment) in enumerate(ranked, 1):
        print(f"stress: rank {number}: {value:.4f} V {path} ({device}) {pair} "
              f"at {moment * 1e9:.3f} ns")

    failed = False
    for device in ("nfet", "pfet", "mim"):
        if totals[device] == 0:
            print(f"stress: no {device} instance in the simulated netlist", file=sys.stderr)
            failed = True
        elif totals[device] != expected[device]:
            print(f"stress: {totals[device]} {device} instances simulated, "
                  f"{expected[device]} in {options.cell} of {options.schematic}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
