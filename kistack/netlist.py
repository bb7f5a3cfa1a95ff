import os
import re
from typing import NamedTuple

KIT_DEVICES = {
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "sg13_hv_svaricap": ("g1", "w", "g2", "bn"),
    "rhigh": ("1", "2", "bn"),
    "rppd": ("1", "2", "bn"),
    "rsil": ("1", "2", "bn"),
    "rparasitic": ("1", "2"),
    "cap_cmim": ("plus", "minus"),
    "cap_rfcmim": ("plus", "minus", "bn"),
    "cparasitic": ("plus", "minus"),
    "ptap1": ("1", "2"),
    "ntap1": ("1", "2"),
    "dantenna": ("1", "2"),
    "dpantenna": ("1", "2"),
    "ddnwpsub": ("nwell", "bn"),
    "dpwdnw": ("isosub", "nwell"),
    "isolbox": ("isosub", "nwell", "bn"),
    "schottky_nbl1": ("a", "c", "s"),
    "npn13g2": ("c", "b", "e", "bn"),
    "npn13g2l": ("c", "b", "e", "bn"),
    "npn13g2v": ("c", "b", "e", "bn"),
    "npn13g2_5t": ("c", "b", "e", "bn", "t"),
    "npn13g2l_5t": ("c", "b", "e", "bn", "t"),
    "npn13g2v_5t": ("c", "b", "e", "bn", "t"),
    "pnpmpa": ("c", "b", "e"),
    "bondpad": ("pad",),
    "diodevdd_2kv": ("vdd", "pad", "vss"),
    "diodevdd_4kv": ("vdd", "pad", "vss"),
    "diodevss_2kv": ("vdd", "pad", "vss"),
    "diodevss_4kv": ("vdd", "pad", "vss"),
    "nmoscl_2": ("vdd", "vss"),
    "nmoscl_4": ("vdd", "vss"),
}

GROUND = ("0", "gnd")
TOKEN = re.compile(r"""(?:\{[^}]*\}|'[^']*'|"[^"]*"|[^\s{'"])+""")


class NetlistError(Exception):
    pass


class Instance(NamedTuple):
    name: str
    nodes: tuple
    cell: str
    parameters: dict


class Subcircuit(NamedTuple):
    name: str
    ports: tuple
    instances: list


class Device(NamedTuple):
    name: str
    model: str
    nodes: dict
    parameters: dict


def read_netlist(path):
    """Read a deck and its includes into its subcircuits, top-level instances
    and parameters, all in lower case."""
    subcircuits = {}
    top = []
    parameters = {}
    global_nets = set(GROUND)
    stack = []

    for line, where in logical_lines(path, []):
        words = TOKEN.findall(re.sub(r"\s*=\s*", "=", line))
        card = words[0]

        if card == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            ports = tuple(word for word in words[2:] if "=" not in word and word != "params:")
            stack.append(Subcircuit(words[1], ports, []))
        elif card == ".ends":
            if not stack:
                raise NetlistError(f"{where}: .ends without .subckt")
            subcircuit = stack.pop()
            subcircuits[subcircuit.name] = subcircuit
        elif card == ".param":
            parameters.update(split_parameters(words[1:]))
        elif card == ".global":
            global_nets.update(words[1:])
        elif card.startswith("x"):
            instance = parse_instance(words, where)
            (stack[-1].instances if stack else top).append(instance)

    if stack:
        raise NetlistError(f"{path}: .subckt {stack[-1].name} has no .ends")
    return {"subcircuits": subcircuits, "instances": top,
            "parameters": parameters, "globals": global_nets}


def logical_lines(path, chain):
    """Yield (line, place) with comments removed, continuations joined and
    includes expanded; .control blocks, .lib and everything after .end are dropped."""
    if path in chain:
        raise NetlistError(f"{path}: included from itself")
    try:
        with open(path, encoding="latin-1") as file:
            text = file.read()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read the netlist ({error.strerror})") from None

    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        # the first line of a deck is its title, but included files have none
        if number == 1 and not chain:
            continue
        stripped = strip_comment(raw)
        if raw.lstrip().startswith("*") or not stripped.strip():
            continue
        if stripped.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1][0] += " " + stripped.lstrip()[1:]
        else:
            lines.append([stripped.strip(), f"{path}:{number}"])

    in_control = False
    for line, where in lines:
        card = line.split()[0].lower()
        if in_control:
            in_control = card != ".endc"
        elif card == ".control":
            in_control = True
        elif card == ".end":
            return
        elif card in (".include", ".inc"):
            # file names keep their case
            name = line.split(None, 1)[1] if len(line.split()) > 1 else ""
            yield from logical_lines(resolve(name.strip().strip("\"'"), path, where), chain + [path])
        elif card != ".lib":
            yield line.lower(), where


def strip_comment(line):
    for marker in ("$", ";"):
        position = line.find(marker)
        if position >= 0 and (position == 0 or line[position - 1] in " \t"):
            line = line[:position]
    return line


def resolve(name, including, where):
    """Find an included file as ngspice does here: as given, next to the
    including file, then from the project root (the current directory)."""
    if not name:
        raise NetlistError(f"{where}: .include without a file name")
    if os.path.isabs(name):
        candidates = [name]
    else:
        candidates = [os.path.join(os.path.dirname(including), name), name]
    for candidate in candidates:
        if os.path.isfile(candidate):
            return candidate
    raise NetlistError(f"{where}: included file {name} not found")


def split_parameters(words):
    parameters = {}
    for word in words:
        key, _, value = word.partition("=")
        parameters[key] = value
    return parameters


def parse_instance(words, where):
    positional = [word for word in words[1:] if "=" not in word and word != "params:"]
    if not positional:
        raise NetlistError(f"{where}: instance {words[0]} names no subcircuit")
    parameters = split_parameters(word for word in words[1:] if "=" in word)
    return Instance(words[0], tuple(positional[:-1]), positional[-1], parameters)


def flatten(netlist):
    """List every kit device under the top-level instances, with its
    hierarchical name and its terminals named as ngspice names the nets."""
    devices = []
    for instance in netlist["instances"]:
        nodes = tuple(global_name(node, "", {}, netlist["globals"]) for node in instance.nodes)
        expand(netlist, instance, "", nodes, devices, [])
    return devices


def global_name(net, prefix, ports, global_nets):
    if net in global_nets:
        return "0" if net in GROUND else net
    if net in ports:
        return ports[net]
    return prefix + net


def expand(netlist, instance, prefix, nodes, devices, chain):
    name = prefix + instance.name
    cell = instance.cell

    if cell in KIT_DEVICES:
        terminals = KIT_DEVICES[cell]
        if len(nodes) != len(terminals):
            raise NetlistError(
                f"{name}: {cell} has {len(terminals)} terminals, {len(nodes)} nodes given")
        devices.append(Device(name, cell, dict(zip(terminals, nodes)), dict(instance.parameters)))
        return

    subcircuit = netlist["subcircuits"].get(cell)
    if subcircuit is None:
        raise NetlistError(f"{name}: subcircuit {cell} is neither defined nor a kit device")
    if cell in chain:
        raise NetlistError(f"{name}: subcircuit {cell} instantiates itself")
    if len(nodes) != len(subcircuit.ports):
        raise NetlistError(
            f"{name}: {cell} has {len(subcircuit.ports)} ports, {len(nodes)} nodes given")

    ports = dict(zip(subcircuit.ports, nodes))
    for child in subcircuit.instances:
        child_nodes = tuple(
            global_name(net, name + ".", ports, netlist["globals"]) for net in child.nodes)
        expand(netlist, child, name + ".", child_nodes, devices, chain + [cell])
