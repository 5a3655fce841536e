#!/usr/bin/env python3
# ==============================================================================
# skew_extracted.py: skewed-cell benches on the extracted cell
# ==============================================================================
"""Command of the benches strike_skew, skew_write and skew_disturb (signoff/sram.toml).

Magic numbers the extracted cell's devices as it finds them, so each one is given the
name of its role in the schematic, by its connections:

| device                                  | role    |
|-----------------------------------------|---------|
| pfet, drain or source on Ik             | XPk     |
| nfet gated by WL, drain or source on Ik | XN(k+6) |
| other nfet, drain or source on Ik       | XNk     |

Usage (from the project's root, as signoff runs it): skew_extracted.py BENCH
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import kit_library

CELL = "sccs_cell"
ROLES_CELL = "sccs_cell_roles"
PORTS = ["BL", "BLN", "WL", "VDD", "VSS", "I1", "I2", "I3", "I4", "I5", "I6"]
ROLES = [f"XP{k}" for k in range(1, 7)] + [f"XN{k}" for k in range(1, 13)]
BENCHES = ("strike_skew", "skew_write", "skew_disturb")

ROOT = Path(__file__).resolve().parent.parent
FET = re.compile(r"(?:sky130_fd_pr__)?([pn])fet_01v8", re.I)
STORAGE = re.compile(r"I([1-6])", re.I)
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open|Undefined parameter|Too (few|many) parameters|"
                   r"IC on non-existent node")
FAILED = re.compile(r"^\s*(?:Error: measure\s+(\w+)|(\w+)\s*=\s*failed\s*$)", re.I)
MEASURE = re.compile(r"^\.meas\w*\s+\w+\s+(\w+)", re.I | re.M)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


class BenchError(RuntimeError):
    pass


# ==============================================================================
# Roles
# ==============================================================================

def joined_lines(text: str) -> list[str]:
    """The netlist's lines with continuation lines (+) joined to theirs."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text: str, name: str = CELL) -> tuple[list[str], bool]:
    """The lines of .subckt NAME through its .ends, and whether signoff marked it extracted."""
    lines = joined_lines(text)
    for start, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            for end in range(start + 1, len(lines)):
                if lines[end].split()[:1] and lines[end].split()[0].lower() == ".ends":
                    extracted = start > 0 and "extracted" in lines[start - 1].lower()
                    return lines[start:end + 1], extracted
            raise BenchError(f"subcircuit {name} has no .ends")
    raise BenchError(f"the netlist holds no subcircuit {name}")


def device(line: str):
    """(kind p or n, drain, gate, source) of a kit FET call, or None for any other line."""
    words = line.split()
    if not words or words[0][0].lower() != "x":
        return None
    plain = [word for word in words[1:] if "=" not in word]
    if not plain:
        return None
    model = FET.fullmatch(plain[-1])
    if not model:
        if re.match(r"sky130_fd_pr__", plain[-1], re.I):
            raise BenchError(f"{words[0]} is a {plain[-1]}, which the cell should not hold")
        return None
    if len(plain) != 5:
        raise BenchError(f"{words[0]} has {len(plain) - 1} nodes, not drain, gate, source and body")
    drain, gate, source = (node.upper() for node in plain[:3])
    return model[1].lower(), drain, gate, source


def role(kind: str, drain: str, gate: str, source: str) -> str:
    """XPk, XNk or XN(k+6) by the device's connections, or an error."""
    storage = [node for node in (drain, source) if STORAGE.fullmatch(node)]
    if len(storage) != 1:
        raise BenchError(f"{kind}fet with drain {drain} and source {source} is on {len(storage)} storage nodes, not one")
    other = source if storage[0] == drain else drain
    k = int(storage[0][1])
    if kind == "p":
        if other != "VDD":
            raise BenchError(f"pfet on {storage[0]} has its other side on {other}, not VDD")
        return f"XP{k}"
    if gate == "WL":
        if other not in ("BL", "BLN"):
            raise BenchError(f"access nfet on {storage[0]} has its other side on {other}, not a bitline")
        return f"XN{k + 6}"
    if other != "VSS":
        raise BenchError(f"nfet on {storage[0]} has its other side on {other}, not VSS")
    return f"XN{k}"


def find_roles(lines: list[str]) -> dict[int, str]:
    """{line index in the subcircuit: role} for the 18 devices. Any device without a
    role, a role found twice or a role not found fails, with every such problem listed."""
    ports = [port.upper() for port in lines[0].split()[2:]]
    if ports != PORTS:
        raise BenchError(f"{CELL} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    found, problems = {}, []
    for at, line in enumerate(lines[1:-1], 1):
        try:
            fet = device(line)
            if fet:
                found[at] = role(*fet)
        except BenchError as error:
            problems.append(f"{line.split()[0]}: {error}")
    names = list(found.values())
    problems += [f"{name} found {names.count(name)} times" for name in ROLES if names.count(name) > 1]
    problems += [f"no device is {name}" for name in ROLES if name not in names]
    if problems:
        raise BenchError(f"roles of the extracted {CELL}: " + "; ".join(problems))
    return found


def roles_netlist(text: str) -> str:
    """sccs_cell_roles: the extracted sccs_cell with its devices named by role."""
    lines, extracted = subcircuit(text)
    found = find_roles(lines)
    source = f"the extracted {CELL}" if extracted else f"{CELL} of the schematic"
    out = [f"* {ROLES_CELL}: generated from {source}, devices named by role",
           f".subckt {ROLES_CELL} {' '.join(lines[0].split()[2:])}"]
    for at, line in enumerate(lines[1:-1], 1):
        out.append(f"{found[at]} {line.split(None, 1)[1]}" if at in found else line)
    out.append(f".ends {ROLES_CELL}")
    return "\n".join(out) + "\n"


# ==============================================================================
# Bench run
# ==============================================================================

def kit_cells(deck: str, netlist: str) -> str:
    """Subcircuits of the kit cells that drive the deck's inputs, from the kit's SPICE."""
    return kit_library.subcircuits(sorted(set(re.findall(r"\bsky130_fd_sc_hd__\w+", deck, re.I))), netlist)


def run_deck(bench: str, folder: Path) -> str:
    """Write the run's deck and cells into FOLDER, run ngspice there, and return its log."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    (folder / f"{ROLES_CELL}.spice").write_text(roles_netlist(netlist))
    source = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    body = "\n".join(source[1:])
    (folder / "kit_cells.spice").write_text(kit_cells(body, netlist))

    # One thread a run, whatever the start-up file says: runs go side by side.
    body, count = re.subn(r"(?im)^\.control$", ".control\nset num_threads=1", body, count=1)
    if not count:
        raise BenchError(f"benches/{bench}.sp has no .control section")
    deck = folder / f"{bench}.sp"
    deck.write_text("\n".join([source[0],
                               f".include {os.environ['SIGNOFF_HEADER']}",
                               f".include {os.environ['SIGNOFF_NETLIST']}",
                               f".include {ROLES_CELL}.spice",
                               ".include kit_cells.spice",
                               body, ""]))

    log = folder / f"{bench}.log"
    with open(log, "w") as out:
        code = subprocess.call(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = errors(text)
    if code != 0 or bad:
        raise BenchError(f"ngspice failed on {deck} (exit {code}"
                         + (f", '{bad[0]}'" if bad else "") + f"; see {log})")
    return text


def failed_measures(log: str) -> set[str]:
    return {(match[1] or match[2]).lower() for match in map(FAILED.match, log.splitlines()) if match}


def errors(log: str) -> list[str]:
    """Lines of the log that void the run. A failed measure, and the parameters that
    then go undefined, are the circuit's failure, which measures() reports."""
    failed = failed_measures(log)
    follow_on = re.compile(r"undefined parameter \[(\w+)\]", re.I)
    found = []
    for line in log.splitlines():
        if not ERROR.search(line) or FAILED.match(line):
            continue
        if (match := follow_on.search(line)) and match[1].lower() in failed:
            continue
        found.append(line.strip())
    return found


def measures(deck: str, log: str) -> list[str]:
    """'name = value' for every .meas of the deck, in its order. A measure that
    failed or printed no number is an error."""
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            values.setdefault(match[1].lower(), match[2])
    out, missing = [], []
    for name in MEASURE.findall(deck):
        value = values.get(name.lower())
        try:
            float(value)
            out.append(f"{name.lower()} = {value}")
        except (TypeError, ValueError):
            missing.append(name.lower())
    if missing:
        # Keep what was measured in the message: cells_written tells a failed write apart.
        raise BenchError(f"the measures {', '.join(missing)} found nothing; measured: {', '.join(out) or 'none'}")
    return out


def strike_figures(folder: Path) -> list[str]:
    """scripts/upset.py on the run's strike_skew.dat."""
    done = subprocess.run([sys.executable, str(ROOT / "scripts/upset.py"), "strike", "--file", "strike_skew.dat"],
                          cwd=ROOT, env=os.environ | {"SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)
    if done.returncode:
        raise BenchError(f"scripts/upset.py failed: {done.stderr.strip() or done.stdout.strip()}")
    if not re.search(r"^t_recover_ns = \S+", done.stdout, re.M):
        raise BenchError("scripts/upset.py printed no t_recover_ns")
    return done.stdout.rstrip("\n").splitlines()


def main(argv: list[str]) -> int:
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: skew_extracted.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        log = run_deck(bench, folder)
        if bench == "strike_skew":
            lines = strike_figures(folder)
        else:
            lines = measures((ROOT / "benches" / f"{bench}.sp").read_text(), log)
    except (BenchError, LookupError, OSError) as error:
        print(f"skew_extracted {bench} failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
