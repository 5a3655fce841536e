#!/usr/bin/env python3
# ============================================================================
# separation.py: diffusion islands and distances of SCCS node pairs
# ============================================================================
"""Reads the drawn SCCS cell (GDS) and prints, for each pair of storage nodes,
the diffusion islands of both nodes and their least distance by type, then the
figures merged_pairs and least_distance_um.

    python3 scripts/separation.py build/layout/sccs_cell.gds [--netlist CELLS.spice]

With a netlist (default $SIGNOFF_NETLIST), each node must be the source or
drain of as many devices there as the drawn node has channels beside its
diffusions, so the labels are known to name the simulated storage nodes.
"""
import argparse
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as kdb

from cell_pairs import EXEMPT, NODES, PAIRS, SEPARATION_UM, pair_name

# ---- SKY130 GDS layers ---------------------------------------------------------
DIFF   = (65, 20)
TAP    = (65, 44)
POLY   = (66, 20)
LICON  = (66, 44)
LI1    = (67, 20)
MCON   = (67, 44)
MET1   = (68, 20)
VIA1   = (68, 44)
MET2   = (69, 20)
NSDM   = (93, 44)
PSDM   = (94, 20)
LABELS = {LI1: (67, 5), MET1: (68, 5), MET2: (69, 5)}


class CellError(Exception):
    pass


# ---- net extraction ------------------------------------------------------------
def node_diffusions(path):
    """Source/drain region of each node (by net, from its label down to
    diffusion), the implant regions and the merged diffusion islands."""
    if not Path(path).is_file():
        raise CellError(f"{path}: no such file")
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))

    def layer(spec):
        return l2n.make_polygon_layer(layout.layer(*spec), f"{spec[0]}_{spec[1]}")

    diff, tap, poly = layer(DIFF), layer(TAP), layer(POLY)
    sd = diff - poly
    l2n.register(sd, "sd")
    stack = [sd, layer(LICON), layer(LI1), layer(MCON), layer(MET1), layer(VIA1), layer(MET2)]
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower)
        l2n.connect(lower, upper)
    l2n.connect(stack[-1])
    l2n.connect(poly)
    l2n.connect(poly, stack[1])
    l2n.connect(tap)
    l2n.connect(tap, stack[1])
    metal = {LI1: stack[2], MET1: stack[4], MET2: stack[6]}
    for spec, text_spec in LABELS.items():
        texts = l2n.make_text_layer(layout.layer(*text_spec), f"{text_spec[0]}_{text_spec[1]}")
        l2n.connect(metal[spec], texts)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    regions = {}
    for k in NODES:
        nets = [n for n in circuit.each_net() if n.name == f"I{k}"]
        if not nets:
            raise CellError(f"{path}: no label I{k} on a net")
        if len(nets) > 1:
            raise CellError(f"{path}: I{k} is labelled on {len(nets)} separate nets")
        shapes = l2n.shapes_of_net(nets[0], sd, True)
        if shapes.is_empty():
            raise CellError(f"{path}: I{k} reaches no diffusion")
        regions[k] = shapes
    # merged() makes flat copies: a region that reads the layout empties when the layout goes
    nsdm = kdb.Region(top.begin_shapes_rec(layout.layer(*NSDM))).merged()
    psdm = kdb.Region(top.begin_shapes_rec(layout.layer(*PSDM))).merged()
    diffusion = kdb.Region(top.begin_shapes_rec(layout.layer(*DIFF))).merged()
    islands = list(diffusion.each())
    channels = diffusion & kdb.Region(top.begin_shapes_rec(layout.layer(*POLY)))
    terminals = {k: channels.interacting(regions[k]).count() for k in NODES}
    return top.name, regions, nsdm, psdm, islands, terminals, layout.dbu


def netlist_terminals(path, cell):
    """Devices with a source or drain on each node, in the subcircuit CELL."""
    if not Path(path).is_file():
        raise CellError(f"{path}: no such file")
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    inside = False
    counts = {k: 0 for k in NODES}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "XxMm" and len(words) > 4:
            for k in NODES:
                counts[k] += words[1] == f"I{k}" or words[3] == f"I{k}"
    if not any(counts.values()):
        raise CellError(f"{path}: no subcircuit {cell} with devices on I1..I6")
    return counts


# ---- geometry ------------------------------------------------------------------
def point_to_segment(p, a, b):
    dx, dy = b[0] - a[0], b[1] - a[1]
    length2 = dx * dx + dy * dy
    t = 0.0 if length2 == 0 else max(0.0, min(1.0, ((p[0] - a[0]) * dx + (p[1] - a[1]) * dy) / length2))
    return math.hypot(p[0] - a[0] - t * dx, p[1] - a[1] - t * dy)


def distance(first, second):
    """Least distance between two regions in database units (0 where they
    touch or overlap), or None where either is empty."""
    if first.is_empty() or second.is_empty():
        return None
    if not (first & second).is_empty() or not first.interacting(second).is_empty():
        return 0.0
    best = math.inf
    for e in first.edges().each():
        for f in second.edges().each():
            a, b = (e.p1.x, e.p1.y), (e.p2.x, e.p2.y)
            c, d = (f.p1.x, f.p1.y), (f.p2.x, f.p2.y)
            best = min(best, point_to_segment(a, c, d), point_to_segment(b, c, d),
                       point_to_segment(c, a, b), point_to_segment(d, a, b))
    return best


# ---- report --------------------------------------------------------------------
def separation(path, netlist=None):
    """One row a pair: (pair, exempt, islands of each node, shared, distances
    in um by type nn, pp, np)."""
    cell, regions, nsdm, psdm, islands, terminals, dbu = node_diffusions(path)
    if netlist:
        expected = netlist_terminals(netlist, cell)
        for k in NODES:
            if terminals[k] != expected[k]:
                raise CellError(f"I{k} has {terminals[k]} channels beside its diffusions in {path} "
                                f"but is a source or drain of {expected[k]} devices in {netlist}")
    owned = {k: {i for i, island in enumerate(islands)
                 if not kdb.Region(island).interacting(regions[k]).is_empty()}
             for k in NODES}
    plus_n = {k: regions[k] & nsdm for k in NODES}
    plus_p = {k: regions[k] & psdm for k in NODES}
    rows = []
    for a, b in PAIRS:
        cross = [d for d in (distance(plus_n[a], plus_p[b]), distance(plus_p[a], plus_n[b]))
                 if d is not None]
        gaps = (distance(plus_n[a], plus_n[b]), distance(plus_p[a], plus_p[b]),
                min(cross) if cross else None)
        rows.append(((a, b), (a, b) in EXEMPT, owned[a], owned[b], bool(owned[a] & owned[b]),
                     tuple(None if g is None else g * dbu for g in gaps)))
    return rows


def report(rows):
    def islands(s):
        return ",".join(str(i + 1) for i in sorted(s))

    def um(g):
        return "      -" if g is None else f"{g:7.3f}"

    print(f"diffusion islands and least distances in um (rule: {SEPARATION_UM} um "
          f"for pairs other than {' '.join(pair_name(p) for p in EXEMPT)})")
    print("pair    exempt  islands       islands       shared   n+/n+   p+/p+   n+/p+")
    merged = 0
    least = math.inf
    for pair, exempt, own_a, own_b, shared, gaps in rows:
        flag = ""
        if not exempt:
            merged += shared
            known = [g for g in gaps if g is not None]
            least = min([least] + known)
            if shared:
                flag = "  MERGED"
            elif known and min(known) < SEPARATION_UM:
                flag = "  SHORT"
        print(f"{pair_name(pair):7s} {'yes' if exempt else 'no':7s} {islands(own_a):13s} "
              f"{islands(own_b):13s} {'yes' if shared else 'no':6s} "
              f"{um(gaps[0])} {um(gaps[1])} {um(gaps[2])}{flag}")
    if math.isinf(least):
        raise CellError("no non-exempt pair has diffusions of a common type to measure")
    print(f"merged_pairs = {merged}")
    print(f"least_distance_um = {least:.3f}")
    return merged, least


def main(argv=None):
    parser = argparse.ArgumentParser(description="Diffusion separation of the SCCS cell's node pairs.")
    parser.add_argument("gds", help="the drawn cell, e.g. build/layout/sccs_cell.gds")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="the cell's extracted netlist (default $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)
    try:
        rows = separation(args.gds, args.netlist)
        report(rows)
    except CellError as error:
        sys.exit(f"separation: {error}")


if __name__ == "__main__":
    main()
