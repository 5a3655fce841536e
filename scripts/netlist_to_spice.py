#!/usr/bin/env python3
"""Turn a yosys JSON gate netlist into a transistor-level SPICE subcircuit.

Each cell instance becomes an X line that calls the kit's standard cell by name,
with its pins in the order of the kit's own .subckt line; the cells' supply pins
go to the block's rails (VPWR, VPB to the supply; VGND, VNB to ground). The kit
cells themselves are not copied: the simulator (signoff) supplies them.

    netlist_to_spice.py NETLIST.json KIT.spice OUT.spice --top wake_seq \
        --ports "CLK PD READY EN CLAMP SLEEP" [--supply VDD] [--ground VSS]
"""
import argparse
import json
import re
import sys

SUPPLY_PINS = ("VPWR", "VPB")
GROUND_PINS = ("VGND", "VNB")


def read_kit_ports(path, wanted=None):
    """Map subcircuit name -> list of pins, from the .subckt lines of a SPICE file
    (continuation lines starting with '+' are joined). Only names in `wanted` are
    kept when it is given."""
    ports = {}
    with open(path) as f:
        logical = []
        for raw in f:
            line = raw.rstrip("\n")
            if line.startswith("+") and logical:
                logical[-1] += " " + line[1:]
            else:
                logical.append(line)
    for line in logical:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            name = words[1]
            if wanted is None or name in wanted:
                ports[name] = [w for w in words[2:] if "=" not in w]
    return ports


def spice_name(name):
    """A yosys net or cell name as a SPICE-safe identifier."""
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]$", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def bit_net(name, width, i):
    """Net name of bit i of a signal `width` bits wide: the name itself for one bit."""
    return spice_name(name) if width == 1 else f"{spice_name(name)}_{i}"


def bit_names(module, supply, ground):
    """Map each signal bit of the module to one net name: port names first, then
    named wires, then n<bit> for yosys's hidden nets. Constants go to the rails."""
    names = {"0": ground, "1": supply}
    taken = {supply, ground}

    def give(bit, name):
        if bit in names or isinstance(bit, str):
            return
        base, k = name, 1
        while name in taken:
            name, k = f"{base}_{k}", k + 1
        names[bit] = name
        taken.add(name)

    for pname, port in module["ports"].items():
        bits = port["bits"]
        for i, bit in enumerate(bits):
            give(bit, bit_net(pname, len(bits), i))
    for visible in (True, False):
        for nname, net in sorted(module["netnames"].items()):
            if bool(net.get("hide_name", 0)) == visible:
                continue
            bits = net["bits"]
            for i, bit in enumerate(bits):
                if visible:
                    give(bit, bit_net(nname, len(bits), i))
                else:
                    give(bit, f"n{bit}")
    return names


def convert(netlist, kit_ports, top, order=None, supply="VDD", ground="VSS"):
    """Return the text of `.subckt top PORTS supply ground` for the JSON netlist."""
    module = netlist["modules"][top]
    names = bit_names(module, supply, ground)
    ports = order or list(module["ports"])
    if set(ports) != set(module["ports"]):
        raise ValueError(f"port list {ports} does not match module ports {list(module['ports'])}")
    pins = [bit_net(p, len(module["ports"][p]["bits"]), i)
            for p in ports for i in range(len(module["ports"][p]["bits"]))]

    lines = [f"* {top}: yosys gate netlist as sky130_fd_sc_hd cells (written by scripts/netlist_to_spice.py)",
             f".subckt {top} {' '.join(pins)} {supply} {ground}"]
    # A port bit that shares its net with another port (an assign) needs a 0 V link.
    for p in ports:
        bits = module["ports"][p]["bits"]
        for i, bit in enumerate(bits):
            own = bit_net(p, len(bits), i)
            if names[bit] != own:
                lines.append(f"V_{own} {own} {names[bit]} 0")
    for cname, cell in sorted(module["cells"].items(), key=lambda kv: spice_name(kv[0])):
        ctype = cell["type"]
        if ctype not in kit_ports:
            raise KeyError(f"cell type {ctype} (instance {cname}) is not in the kit's SPICE")
        conns = []
        for pin in kit_ports[ctype]:
            if pin in SUPPLY_PINS:
                conns.append(supply)
            elif pin in GROUND_PINS:
                conns.append(ground)
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise ValueError(f"{cname}.{pin}: {len(bits)} bits on a one-bit pin")
                conns.append(names[bits[0]])
            else:
                raise KeyError(f"{cname} ({ctype}) leaves pin {pin} unconnected")
        extra = set(cell["connections"]) - set(kit_ports[ctype])
        if extra:
            raise KeyError(f"{cname} ({ctype}) has pins {sorted(extra)} the kit's cell lacks")
        lines.append(f"X{spice_name(cname)} {' '.join(conns)} {ctype}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist", help="yosys write_json output")
    ap.add_argument("kit", help="the kit's standard-cell SPICE (port order is read from it)")
    ap.add_argument("out", help="SPICE file to write")
    ap.add_argument("--top", required=True)
    ap.add_argument("--ports", help="subcircuit port order, space-separated (default: the module's)")
    ap.add_argument("--supply", default="VDD")
    ap.add_argument("--ground", default="VSS")
    a = ap.parse_args(argv)
    with open(a.netlist) as f:
        netlist = json.load(f)
    types = {c["type"] for c in netlist["modules"][a.top]["cells"].values()}
    kit = read_kit_ports(a.kit, types)
    text = convert(netlist, kit, a.top, a.ports.split() if a.ports else None, a.supply, a.ground)
    with open(a.out, "w") as f:
        f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
