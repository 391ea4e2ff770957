#!/usr/bin/env python3
# Routed caval_ctrl to SPICE

import argparse
import re
import sys
from pathlib import Path

PORTS = (["clk", "rst_n", "ready", "we"] + [f"addr[{bit}]" for bit in range(2)]
         + [f"data[{bit}]" for bit in range(10)] + [f"code[{bit}]" for bit in range(10)]
         + [f"trim_lo[{bit}]" for bit in range(7)] + [f"trim_hi[{bit}]" for bit in range(7)] + ["ready_sync"])
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6}
KIT_PREFIX = "sky130_fd_sc_hd__"

# Storage nodes of each flop at one: master and slave latch, their complements and the output
# stage's input. The names are the kit layout's, as its extraction gives them.
ONES = {
    "sky130_fd_sc_hd__dfrtp_1": {"a_761_289": 1, "a_543_47": 0, "a_1108_47": 1, "a_1283_21": 0},
    "sky130_fd_sc_hd__dfrtp_2": {"a_761_289": 1, "a_543_47": 0, "a_1108_47": 1, "a_1283_21": 0},
    "sky130_fd_sc_hd__dfstp_1": {"a_476_47": 0, "a_652_21": 1, "a_1032_413": 1, "a_1182_261": 0, "a_1602_47": 0},
}

# trim word flops, by the names that synthesis gives them
TRIM_FLOP = re.compile(r"trim_(lo|hi)\[(\d+)\]\$")
TRIM_BITS = 14


class NetlistError(Exception):
    pass


def read_kit(text):
    """Port order of each kit subcircuit, and whether it holds any device."""
    text = re.sub(r"\n\+", " ", text)
    cells, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = {"ports": words[2:], "devices": 0}
        elif keyword == ".ends":
            name = None
        elif name is not None:
            cells[name]["devices"] += 1
    if not cells:
        raise NetlistError("the kit's SPICE holds no subcircuit")
    return cells


def tokens(text):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.DOTALL)
    pattern = r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+|[()\[\]{},;:.]|\S"
    for match in re.finditer(pattern, text):
        token = match.group(0)
        yield token[1:] if token.startswith("\\") else token


def read_verilog(text):
    """Ports, nets and instances of a flat netlist with one module."""
    stream = list(tokens(text))
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(stream):
            raise NetlistError("netlist: unexpected end")
        token = stream[position]
        position += 1
        if expected is not None and token != expected:
            raise NetlistError(f"netlist: expected '{expected}', found '{token}'")
        return token

    def net_name():
        name = take()
        if not re.match(r"[A-Za-z_]", name) and "[" not in name:
            raise NetlistError(f"netlist: '{name}' is no net")
        if position < len(stream) and stream[position] == "[":
            take("[")
            index = take()
            take("]")
            name = f"{name}[{index}]"
        return name

    take("module")
    module = take()
    take("(")
    header = []
    while True:
        header.append(take())
        if take() == ")":
            break
    take(";")

    widths, declared, instances = {}, set(), []
    while True:
        word = take()
        if word == "endmodule":
            break
        if word in ("input", "output", "wire"):
            span = None
            if stream[position] == "[":
                take("[")
                high = int(take())
                take(":")
                low = int(take())
                take("]")
                span = (high, low)
            names = [take()]
            while take() == ",":
                names.append(take())
            for name in names:
                if word != "wire":
                    widths[name] = span
                bits = [name] if span is None else [f"{name}[{bit}]" for bit in
                                                    range(min(span), max(span) + 1)]
                declared.update(bits)
            continue
        if not word.startswith(KIT_PREFIX):
            raise NetlistError(f"netlist: '{word}' is no kit cell")
        name = take()
        take("(")
        pins = {}
        while stream[position] != ")":
            take(".")
            pin = take()
            take("(")
            if stream[position] != ")":
                pins[pin] = net_name()
            take(")")
            if stream[position] == ",":
                take(",")
        take(")")
        take(";")
        instances.append({"cell": word, "name": name, "pins": pins})
    if position != len(stream):
        raise NetlistError(f"netlist: '{stream[position]}' after endmodule")

    ports = []
    for name in header:
        if name not in widths:
            raise NetlistError(f"netlist: port {name} has no direction")
        span = widths[name]
        ports += [name] if span is None else [f"{name}[{bit}]" for bit in range(min(span), max(span) + 1)]
    for instance in instances:
        for pin, net in instance["pins"].items():
            if net not in declared:
                raise NetlistError(f"netlist: {instance['name']}/{pin} is on undeclared net {net}")
    return {"module": module, "ports": ports, "instances": instances}


def read_def(text):
    """Master of each placed component."""
    section = re.search(r"^COMPONENTS (\d+) ;\n(.*?)^END COMPONENTS", text, re.MULTILINE | re.DOTALL)
    if section is None:
        raise NetlistError("DEF: no COMPONENTS section")
    components = {}
    for entry in section.group(2).split(";"):
        words = entry.split()
        if not words:
            continue
        if words[0] != "-" or len(words) < 3:
            raise NetlistError(f"DEF: unreadable component '{entry.strip()}'")
        components[words[1].replace("\\", "")] = words[2]
    if len(components) != int(section.group(1)):
        raise NetlistError(f"DEF: {section.group(1)} components announced, {len(components)} read")
    return components


def read_spef(text):
    """Total capacitance of each net in farads."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE)
    if unit is None or unit.group(2).upper() not in UNITS:
        raise NetlistError("SPEF: no capacitance unit")
    scale = float(unit.group(1)) * UNITS[unit.group(2).upper()]

    names = {}
    section = re.search(r"^\*NAME_MAP\s*\n(.*?)(?=^\*(?:PORTS|D_NET|POWER_NETS|GROUND_NETS)\b)", text,
                        re.MULTILINE | re.DOTALL)
    if section:
        for line in section.group(1).splitlines():
            words = line.split()
            if not words:
                continue
            if len(words) != 2 or not re.match(r"\*\d+$", words[0]):
                raise NetlistError(f"SPEF: unreadable name map line '{line.strip()}'")
            names[words[0]] = words[1]

    capacitance = {}
    for line in re.findall(r"^\*D_NET\b.*$", text, re.MULTILINE):
        words = line.split()
        if len(words) != 3:
            raise NetlistError(f"SPEF: unreadable line '{line}'")
        name = names.get(words[1], words[1]).replace("\\", "")
        try:
            value = float(words[2]) * scale
        except ValueError:
            raise NetlistError(f"SPEF: '{words[2]}' is not a capacitance") from None
        if not 0 <= value < 1e-9:
            raise NetlistError(f"SPEF: {name} has {value:g} F")
        if name in capacitance:
            raise NetlistError(f"SPEF: {name} appears twice")
        capacitance[name] = value
    if not capacitance:
        raise NetlistError("SPEF: no net")
    if text.count("*D_NET") != text.count("*END"):
        raise NetlistError("SPEF: a net has no *END")
    return capacitance


def node(net):
    """SPICE node of a Verilog net: bus ports lose their brackets."""
    if net in PORTS:
        return net.replace("[", "").replace("]", "")
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", net)


def spice(netlist, components, capacitance, kit, sources):
    if netlist["module"] != "caval_ctrl":
        raise NetlistError(f"netlist: module {netlist['module']}, not caval_ctrl")
    if sorted(netlist["ports"]) != sorted(PORTS):
        raise NetlistError(f"netlist: ports {' '.join(netlist['ports'])} are not caval_ctrl's")

    # check the netlist against the placed components
    names = set()
    for instance in netlist["instances"]:
        master = components.get(instance["name"])
        if master != instance["cell"]:
            raise NetlistError(f"{instance['name']} is {instance['cell']} in the netlist, {master} in the DEF")
        names.add(instance["name"])
    left_out = {}
    for name, master in components.items():
        if name in names:
            continue
        if master not in kit:
            raise NetlistError(f"DEF: {name} is {master}, which the kit's SPICE lacks")
        if kit[master]["devices"]:
            raise NetlistError(f"{name} ({master}) holds devices and is missing from the netlist")
        left_out[master] = left_out.get(master, 0) + 1

    # instances
    lines, nodes, connections, open_pins = [], {}, {}, []
    for port in PORTS:
        connections[port] = 1
    for instance in netlist["instances"]:
        cell = kit.get(instance["cell"])
        if cell is None:
            raise NetlistError(f"{instance['cell']} is not in the kit's SPICE")
        if not cell["devices"]:
            raise NetlistError(f"{instance['name']} ({instance['cell']}) holds no devices")
        unknown = set(instance["pins"]) - set(cell["ports"])
        if unknown:
            raise NetlistError(f"{instance['name']}: pins {' '.join(sorted(unknown))} not in {instance['cell']}")
        words = ["x" + re.sub(r"[^A-Za-z0-9_]", "_", instance["name"])]
        for pin in cell["ports"]:
            if pin in SUPPLIES:
                if pin in instance["pins"]:
                    raise NetlistError(f"{instance['name']}/{pin} is a supply pin on a signal net")
                words.append(SUPPLIES[pin])
            elif pin in instance["pins"]:
                net = instance["pins"][pin]
                connections[net] = connections.get(net, 0) + 1
                words.append(node(net))
            else:
                open_pins.append(f"{instance['name']}/{pin}")
                words.append(f"open_{len(open_pins)}")
        words.append(instance["cell"])
        lines.append(" ".join(words))

    # names must stay apart, ngspice being blind to case
    for name in [line.split()[0] for line in lines] + [node(net) for net in connections]:
        nodes.setdefault(name.lower(), set()).add(name)
    for key, found in nodes.items():
        if len(found) > 1:
            raise NetlistError(f"netlist: {' and '.join(sorted(found))} meet in one SPICE name")

    # wire loads
    loads = []
    unknown = sorted(set(capacitance) - set(connections))
    if unknown:
        raise NetlistError(f"SPEF: nets {' '.join(unknown)} are not in the netlist")
    for net in sorted(connections):
        if net not in capacitance:
            if connections[net] > 1:
                raise NetlistError(f"SPEF: routed net {net} has no capacitance")
            continue
        loads.append(f"cw{len(loads)} {node(net)} vss {capacitance[net] * 1e15:.4g}f")

    header = [
        "* caval_ctrl as routed by the stock OpenROAD flow",
        f"* Generated by flow/netlist_to_spice.py from {' and '.join(sources)}. Do not edit.",
        "",
        ".subckt caval_ctrl " + " ".join(node(port) for port in PORTS) + " vdd vss",
        "",
        "* kit cells; fill and tap cells hold no devices and are left out ("
        + ", ".join(f"{count} {master.removeprefix(KIT_PREFIX)}" for master, count in sorted(left_out.items()))
        + ")",
    ]
    if open_pins:
        header.append("* pins left open by the flow: " + " ".join(open_pins))
    body = lines + ["", "* each routed net's extracted capacitance, coupling lumped to vss, as its wire load"]
    return "\n".join(header + body + loads + ["", ".ends", ""])


def start_values(netlist, prefix, untrimmed=False):
    """Start values that put every flop of the netlist at one, for a run from rest, or with the
    trim words at the words that their clear gives them."""
    if untrimmed:
        lines = ["* every flop of caval_ctrl at one but the trim words, which hold their reset words"]
    else:
        lines = ["* every flop of caval_ctrl at one, for runs from rest (uic)"]
    lines.append("* Generated by flow/netlist_to_spice.py from the routed netlist. Do not edit.")

    flops, trims = 0, 0
    for instance in netlist["instances"]:
        cell = instance["cell"]
        stored = cell in ONES
        if not stored and re.search(r"__(s?e?df|dl[xr]|s?dlclk)", cell):
            raise NetlistError(f"{instance['name']} is {cell}, whose storage nodes are not known")
        if not stored:
            continue
        output = instance["pins"].get("Q")
        if output is None:
            raise NetlistError(f"{instance['name']} has no Q")

        # A trim flop starts where its own clear pin puts it.
        level = 1
        if untrimmed and TRIM_FLOP.match(instance["name"]):
            clears = [pin for pin in ("SET_B", "RESET_B") if pin in instance["pins"]]
            if len(clears) != 1:
                raise NetlistError(f"{instance['name']} is {cell}, which has no single clear pin")
            level = 1 if clears[0] == "SET_B" else 0
            trims += 1

        name = "x" + re.sub(r"[^A-Za-z0-9_]", "_", instance["name"])
        for storage, one in ONES[cell].items():
            lines.append(f".ic v({prefix}.{name}.{storage})={{{one if level else 1 - one} * vdd}}")
        lines.append(f".ic v({prefix}.{node(output)})=" + ("{vdd}" if level else "0"))
        flops += 1
    if not flops:
        raise NetlistError("netlist: no flop to start at one")
    if untrimmed and trims != TRIM_BITS:
        raise NetlistError(f"netlist: {trims} trim flops found by name, not {TRIM_BITS}")
    return "\n".join(lines + [""]), flops


def main():
    parser = argparse.ArgumentParser(description="Write the routed caval_ctrl as a SPICE subcircuit.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("def_file", type=Path, metavar="def")
    parser.add_argument("spef", type=Path)
    parser.add_argument("kit", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--ones", type=Path, help="also write start values with every flop at one")
    parser.add_argument("--untrimmed", type=Path,
                        help="also write start values with every flop at one but the trim words at reset")
    parser.add_argument("--prefix", default="xcaval.xctrl", help="instance path of caval_ctrl in the benches")
    arguments = parser.parse_args()

    try:
        texts = {}
        for name in ("netlist", "def_file", "spef", "kit"):
            path = getattr(arguments, name)
            if not path.is_file():
                raise NetlistError(f"{path} is missing")
            texts[name] = path.read_text(errors="replace")
        netlist, kit = read_verilog(texts["netlist"]), read_kit(texts["kit"])
        text = spice(netlist, read_def(texts["def_file"]), read_spef(texts["spef"]), kit,
                     [arguments.netlist.name, arguments.spef.name])
        starts = {}
        if arguments.ones:
            starts[arguments.ones] = start_values(netlist, arguments.prefix)
        if arguments.untrimmed:
            starts[arguments.untrimmed] = start_values(netlist, arguments.prefix, untrimmed=True)
    except NetlistError as error:
        print(f"netlist_to_spice: {error}", file=sys.stderr)
        return 1

    arguments.output.write_text(text)
    cells = sum(1 for line in text.splitlines() if line.startswith("x"))
    loads = sum(1 for line in text.splitlines() if line.startswith("cw"))
    print(f"netlist_to_spice: wrote {arguments.output} with {cells} cells and {loads} wire loads")
    for path, (start, flops) in starts.items():
        path.write_text(start)
        print(f"netlist_to_spice: wrote {path} with start values of {flops} flops")
    return 0


if __name__ == "__main__":
    sys.exit(main())
