"""Wiring resistance of extracted nets"""

import collections
import math

import numpy as np


class NetworkError(Exception):
    pass


# Roles of each device pin, by model
MOS_ROLES = ("sd", "gate", "sd", "body")
MIM_ROLES = ("top", "bottom")
RESISTOR_ROLES = ("end", "end", "body")
SOLVED_ROLES = ("sd", "top", "bottom", "end")
GATE_ROLES = ("gate",)
MAX_NODES = 6000


def base_name(node):
    """Net of an extracted node: Magic names a net's nodes NET__SUFFIX."""
    return node.split("__")[0]


def strip_bit(net):
    """Net name without its trailing bit number, so a bank's lower plates form one group."""
    return net.rstrip("0123456789") or net


Device = collections.namedtuple("Device", "name model pins")


class Netlist:
    """Resistors and devices of one extracted subcircuit."""

    def __init__(self, path):
        self.path = path
        self.ports = None
        self.resistors = collections.defaultdict(list)
        self.devices = []
        self._read(path)

    def _read(self, path):
        try:
            handle = open(path)
        except OSError as error:
            raise NetworkError(f"cannot read {path}: {error.strerror}")
        with handle:
            lines = list(handle)

        # join continuation lines
        logical = []
        for number, line in enumerate(lines, 1):
            text = line.strip()
            if text.startswith("+"):
                if not logical:
                    raise NetworkError(f"{path}:{number}: continuation with no line before it")
                logical[-1][1].extend(text[1:].split())
            else:
                logical.append((number, text.split()))

        ends = False
        for number, words in logical:
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                if self.ports is not None:
                    raise NetworkError(f"{path}:{number}: a second .subckt")
                if len(words) < 3:
                    raise NetworkError(f"{path}:{number}: .subckt with no ports")
                self.cell = words[1]
                self.ports = words[2:]
            elif head == ".ends":
                ends = True
            elif head[0] == "r":
                self._resistor(path, number, words)
            elif head[0] == "x":
                self._device(path, number, words)
            elif head[0] == "c":
                if len(words) < 4:
                    raise NetworkError(f"{path}:{number}: capacitor line too short: {' '.join(words)!r}")
            else:
                raise NetworkError(f"{path}:{number}: unknown line: {' '.join(words)!r}")
        if self.ports is None or not ends:
            raise NetworkError(f"{path}: no complete .subckt")

    def _resistor(self, path, number, words):
        if len(words) < 4:
            raise NetworkError(f"{path}:{number}: resistor line too short: {' '.join(words)!r}")
        try:
            ohms = float(words[3])
        except ValueError:
            raise NetworkError(f"{path}:{number}: resistor value is not a number: {' '.join(words)!r}")
        if not math.isfinite(ohms) or ohms <= 0:
            raise NetworkError(f"{path}:{number}: resistor value must be positive: {' '.join(words)!r}")
        first, second = words[1], words[2]
        if base_name(first) != base_name(second):
            raise NetworkError(f"{path}:{number}: resistor joins two nets: {' '.join(words)!r}")
        self.resistors[base_name(first)].append((first, second, ohms))

    def _device(self, path, number, words):
        models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
        if len(models) != 1:
            raise NetworkError(f"{path}:{number}: no kit model on device line: {' '.join(words)!r}")
        model = words[models[0]].split("__", 1)[1]
        pins = words[1 : models[0]]
        if "fet" in model:
            roles = MOS_ROLES
        elif model.startswith("cap_mim"):
            roles = MIM_ROLES
        elif model.startswith("res_"):
            roles = RESISTOR_ROLES
        else:
            raise NetworkError(f"{path}:{number}: unknown device model {model}")
        if len(pins) != len(roles):
            raise NetworkError(f"{path}:{number}: {model} has {len(pins)} pins, {len(roles)} expected")
        self.devices.append(Device(words[0], model, pins))

    def terminals(self, net):
        """Pins on a net, grouped by model, role and the nets of the device's other pins."""
        groups = collections.defaultdict(list)
        for device in self.devices:
            nets = [base_name(pin) for pin in device.pins]
            roles = self._roles(device)

            # skip dummies, which have every pin on one net
            if len(set(nets)) == 1:
                continue
            for index, (pin, role) in enumerate(zip(device.pins, roles)):
                if nets[index] != net:
                    continue
                groups[(device.model, role, self._context(device, nets, roles, index))].append(pin)
        return groups

    @staticmethod
    def _roles(device):
        if "fet" in device.model:
            return MOS_ROLES
        if device.model.startswith("cap_mim"):
            return MIM_ROLES
        return RESISTOR_ROLES

    @staticmethod
    def _context(device, nets, roles, index):
        if "fet" in device.model and roles[index] == "gate":
            return "source/drain " + "/".join(sorted({nets[0], nets[2]}))
        if "fet" in device.model:
            return f"gate {nets[1]}"
        if device.model.startswith("cap_mim"):
            other = 1 - index
            return f"{roles[other]} {strip_bit(nets[other])}"
        other = 1 - index if index < 2 else 0
        return f"other end {nets[other]}"


def group_label(key):
    model, role, context = key
    names = {"sd": "source/drain", "top": "top plate", "bottom": "bottom plate", "end": "end",
             "gate": "gate", "body": "body"}
    return f"{model} {names[role]}, {context}"


Result = collections.namedtuple("Result", "group role pins lumped_ohm worst_ohm worst_pin")


def solve(resistors, reference, groups):
    """Series resistance from the reference nodes, tied together, to each group of nodes.

    Returns for each group its resistance with all its pins tied (the lumped figure) and the
    largest resistance to any single pin with the others left open."""
    if not reference:
        raise NetworkError("no reference node")
    index = {}
    for first, second, _ in resistors:
        for node in (first, second):
            index.setdefault(node, len(index))
    reference = set(reference)
    for name, pins in groups.items():
        for pin in pins:
            if pin not in index and pin not in reference:
                raise NetworkError(f"pin {pin} of {name} is on no resistor")
    if not reference & set(index):
        raise NetworkError(f"no reference node ({', '.join(sorted(reference))}) is on a resistor")
    if len(index) > MAX_NODES:
        raise NetworkError(f"{len(index)} nodes, more than the {MAX_NODES} that a dense solve takes")

    # conductance matrix with the reference nodes grounded
    size = len(index)
    conductance = np.zeros((size, size))
    for first, second, ohms in resistors:
        i, j = index[first], index[second]
        if i == j:
            continue
        g = 1.0 / ohms
        conductance[i, i] += g
        conductance[j, j] += g
        conductance[i, j] -= g
        conductance[j, i] -= g
    grounded = sorted(index[node] for node in reference if node in index)
    free = np.setdiff1d(np.arange(size), grounded)

    # nodes cut off from the reference
    reached = _reached(resistors, index, grounded)
    for name, pins in groups.items():
        for pin in pins:
            if pin in index and index[pin] not in reached:
                raise NetworkError(f"pin {pin} of {name} has no resistor path to the reference")
    keep = np.array([node for node in free if node in reached], dtype=int)
    position = {node: k for k, node in enumerate(keep)}
    impedance = np.linalg.inv(conductance[np.ix_(keep, keep)]) if len(keep) else np.zeros((0, 0))

    # lumped and single-pin figures
    results = {}
    for name, pins in groups.items():
        nodes = sorted({position[index[pin]] for pin in pins if pin not in reference})
        if not nodes:
            results[name] = (0.0, 0.0, pins[0])
            continue
        block = impedance[np.ix_(nodes, nodes)]
        lumped = 1.0 / float(np.sum(np.linalg.solve(block, np.ones(len(nodes)))))
        single = {pin: float(impedance[position[index[pin]], position[index[pin]]])
                  for pin in pins if pin not in reference}
        worst_pin = max(single, key=single.get)
        results[name] = (lumped, single[worst_pin], worst_pin)
    return results


def _reached(resistors, index, grounded):
    neighbours = collections.defaultdict(list)
    for first, second, _ in resistors:
        neighbours[index[first]].append(index[second])
        neighbours[index[second]].append(index[first])
    reached = set(grounded)
    stack = list(grounded)
    while stack:
        node = stack.pop()
        for other in neighbours[node]:
            if other not in reached:
                reached.add(other)
                stack.append(other)
    return reached


def net_resistance(netlist, net, driver=None):
    """Series resistance of one net from its port, or from its driver's pins, to its terminals.

    driver is a (model, role, context) group key for a net that is not a port. Gate pins are
    solved and returned apart, body pins are left out."""
    resistors = netlist.resistors.get(net)
    if not resistors:
        raise NetworkError(f"{netlist.path}: net {net} has no resistors")
    groups = netlist.terminals(net)
    if not groups:
        raise NetworkError(f"{netlist.path}: net {net} reaches no device")
    if driver is None:
        if net not in netlist.ports:
            raise NetworkError(f"{netlist.path}: {net} is not a port of {netlist.cell} and no driver is given")
        reference = [net]
    else:
        matches = [key for key in groups if key[:2] == driver[:2] and key[2] == driver[2]]
        if not matches:
            raise NetworkError(f"{netlist.path}: net {net} has no driver {group_label(driver)}")
        reference = groups.pop(matches[0])
    solved = {key: pins for key, pins in groups.items() if key[1] in SOLVED_ROLES + GATE_ROLES}
    figures = solve(resistors, reference, solved)
    return [Result(group_label(key), key[1], len(solved[key]), *figures[key]) for key in sorted(solved)]


def worst(results, roles=SOLVED_ROLES):
    """Group with the largest lumped resistance and the pin farthest away, among the given roles."""
    chosen = [result for result in results if result.role in roles]
    if not chosen:
        return None, None
    return (max(chosen, key=lambda result: result.lumped_ohm),
            max(chosen, key=lambda result: result.worst_ohm))
