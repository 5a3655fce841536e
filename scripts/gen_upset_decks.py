#!/usr/bin/env python3
# ==============================================================================
# gen_upset_decks.py: upset and skewed-cell benches of sccs_cell
# ==============================================================================
"""Write the SCCS cell's upset benches (benches/strike.sp, dnu.sp, strike_skew.sp)
and its skewed write and read-disturb benches (skew_write.sp, skew_disturb.sp).

The upset decks are plain ngspice: one sccs_cell instance a case, all cases in one
transient, WL low, bitlines tied to VDD (precharged). Each cell's state is set
by .ic (no uic: the operating point solves with the nodes pinned, then lets them
go). At T0 every struck node gets a double-exponential charge of Q:

    i(t) = Q / (tf - tr) * (exp(-(t - T0) / tf) - exp(-(t - T0) / tr))

built from two EXP sources, so the simulator breaks exactly at T0. A node
storing 1 loses the charge (current out of it to ground); a node storing 0
gains it (current into it from VDD).

Net names are SV_TAG_K: S the pulse shape (a or b), V the stored value, TAG
the struck node(s), K the node 1..6. scripts/upset.py reads them back from the
wrdata file; change the two together.

The skewed benches run the drawn cell as sccs_cell_roles: scripts/skew_extracted.py
renames the devices of the extracted sccs_cell by role (XP1..XP6, XN1..XN12, as in the
schematic), so alter can address them. Each device's sigma is taken at the size that
xschem/sccs_cell.sch gives it.

The column benches place the cell in two live columns (16 cells, precharge, write
driver and sense amplifier on one bitline pair, written out in the deck) and shift every
device of cell 0 by 4 sigma of the kit's Pelgrom threshold mismatch. A cell's
mismatch is fixed, but which devices hurt depends on the value it holds, so
each column's cell gets the skew that is worst for its own value, and the two
columns together cover both values. The direction of each device follows from
its role at the start of the event (the node it drives holds 1 or 0):

| device            | write        | read disturb |
|-------------------|--------------|--------------|
| access, 1-node    | weaker       | weaker       |
| access, 0-node    | weaker       | stronger     |
| pull-up, 1-node   | stronger     | weaker       |
| pull-up, 0-node   | weaker       | stronger     |
| pull-down, 1-node | weaker       | stronger     |
| pull-down, 0-node | stronger     | weaker       |

Write. The bitline driven low pulls each 1-node through its access device
against that node's pull-up, which holds alone. The cell flips because the high
bitline lifts the 0-nodes through their access devices against their
pull-downs, and the lifted 0-nodes turn on the 1-nodes' pull-downs and weaken
the 1-nodes' pull-ups. So every access device weaker, the pull-ups that hold
the 1-nodes stronger, the pull-downs that hold the 0-nodes stronger, and the
pull-downs that help the 1-nodes fall weaker. The 0-nodes' pull-ups finish the
rise of the old 0-nodes past VDD/2, so they are weaker too. A uniform skew (every
pull-down weaker) would also weaken the devices that hold the 0-nodes down and
so ease the lift that the write needs.

Read disturb. Both bitlines sit at VDDP. The 0-nodes' access devices lift them
against their pull-downs, and the lifted 0-nodes turn on the 1-nodes'
pull-downs and turn off their pull-ups. So the 0-nodes' access devices
stronger and pull-downs weaker, the 1-nodes' pull-ups weaker and pull-downs
stronger. The 1-nodes' access devices tie them to the high bitline, and the
0-nodes' pull-ups lift them once a 1-node sags, so the former are weaker and
the latter stronger.

Run from the project's root: python3 scripts/gen_upset_decks.py
"""
import re
from itertools import combinations
from pathlib import Path

Q = "30f"
T0 = "1n"
TSTOP = "6n"
TSTEP = "2p"           # print step (the data keep the simulator's own time points)
TMAX = "5p"            # largest internal step
SHAPES = {"a": ("5p", "150p"), "b": ("0.1p", "3p")}  # rise, fall time constants
# Time points forced after the strike (ps after T0): ngspice's step control
# alone steps over a 0.1 ps / 3 ps pulse (a 4 ps step right after T0 misplaced
# the node voltages by up to 1 V). A zero PWL source breaks at each of them;
# with these the nodes agree with a 0.01 ps fixed-step run within 5 mV. Points
# closer than 0.1 ps made the 60-cell dnu run stop ("timestep too small").
BREAKS_PS = [0.1, 0.2, 0.5, 1, 1.5, 2, 3, 4, 5, 6, 8, 10, 12, 15, 20, 25, 30, 40, 50, 60,
             80, 100, 130, 160, 200, 250, 300, 400, 500, 600, 800, 1000]


def high(value: int, node: int) -> bool:
    """Stored 1 is I1 = I3 = I5 = 1, I2 = I4 = I6 = 0."""
    return (node % 2 == 1) == (value == 1)


def prefix(shape: str, value: int, struck: tuple[int, ...]) -> str:
    """SV_TAG, the start of each net name of a case (and of its instance, after X)."""
    return f"{shape}{value}_{''.join(str(k) for k in struck)}"


def case(shape: str, value: int, struck: tuple[int, ...],
         cell: str = "sccs_cell") -> tuple[list[str], list[str]]:
    pre = prefix(shape, value, struck)
    nets = [f"{pre}_{k}" for k in range(1, 7)]
    tr, tf = SHAPES[shape]
    ipk = f"{{{Q}/({tf}-{tr})}}"
    lines = [f"* shape {shape}, stored {value}, struck I{', I'.join(str(k) for k in struck)}",
             f"X{pre} vdd vdd 0 vdd 0 {' '.join(nets)} {cell}"]
    for k in struck:
        n = nets[k - 1]
        # a 1-node loses charge to ground, a 0-node gains it from VDD
        a, b = (n, "0") if high(value, k) else ("vdd", n)
        lines.append(f"Ir{pre}_{k} {a} {b} EXP(0 {ipk} {T0} {tr} 1 1)")
        lines.append(f"If{pre}_{k} {a} {b} EXP(0 {{-{Q}/({tf}-{tr})}} {T0} {tf} 1 1)")
    ic = " ".join(f"v({n})={{{'vdd' if high(value, k) else '0'}}}"
                  for k, n in zip(range(1, 7), nets))
    lines.append(f".ic {ic}")
    return lines, nets


def deck(title: str, about: list[str], cases: list[tuple[str, int, tuple[int, ...]]],
         data: str, before: list[str] = (), cell: str = "sccs_cell") -> str:
    out = [title] + [f"* {s}" if s else "*" for s in about]
    out += ["* Generated by scripts/gen_upset_decks.py; edit there.",
            "Vdd vdd 0 {vdd}",
            "* breakpoints only: forces the simulator's time points through the pulses"]
    pts = " ".join(f"{{{T0}+{p}p}} 0" for p in BREAKS_PS)
    out += [f"Vbrk brk 0 PWL(0 0 {T0} 0 {pts})", "Rbrk brk 0 1G", ""]
    saves = ["v(vdd)"]
    for c in cases:
        lines, nets = case(*c, cell)
        out += lines
        saves += [f"v({n})" for n in nets]
    out.append("")
    for i in range(0, len(saves), 8):
        out.append(".save " + " ".join(saves[i:i + 8]))
    out += ["", "* tran in .control and no .tran card: ngspice -b runs it once, then wrdata",
            "* can write the waveforms that scripts/upset.py reads in the run's folder.",
            ".control",
            *before,
            f"tran {TSTEP} {TSTOP} 0 {TMAX}",
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata {data} all",
            ".endc",
            ".end", ""]
    return "\n".join(out)


# Pelgrom threshold mismatch of the kit: models_fet.spice adds
# sw_mm_vth0 * AGAUSS(0, 1, 1) / sqrt(l * w * mult) to each device's threshold,
# with sw_mm_vth0 (models_global.spice) in V um:
PELGROM_VT = {"nfet": 3.356e-3, "pfet": 5.856e-3}

SCHEMATIC = Path(__file__).resolve().parent.parent / "xschem/sccs_cell.sch"
DEVICE = re.compile(r"^C \{sky130_fd_pr/([pn]fet)_01v8\.sym\}[^{]*\{name=(\w+)\s(.*?)^\}", re.M | re.S)


def cell_sizes(path: Path = SCHEMATIC) -> dict[str, tuple[str, float, float]]:
    """{device: (kind, W, L)} in um, for the 18 devices of the cell's schematic."""
    sizes = {}
    for kind, name, body in DEVICE.findall(path.read_text()):
        values = dict(re.findall(r"^(\w+)=(\S+)", body, re.M))
        sizes[name.lower()] = (kind, float(values["W"]) * int(values.get("mult", 1)), float(values["L"]))
    wanted = {f"p{k}" for k in range(1, 7)} | {f"n{k}" for k in range(1, 13)}
    if set(sizes) != wanted:
        raise ValueError(f"{path}: devices {sorted(sizes)}, not P1-P6 and N1-N12")
    return sizes


SIZES = cell_sizes()


def sigma_mv(device: str) -> float:
    kind, w, l = SIZES[device]
    return PELGROM_VT[kind] / (w * l) ** 0.5 * 1e3


def shift(cell: str, device: str, stronger: bool, nsigma: float) -> list[str]:
    """Control lines that move the threshold of DEVICE (p1, n7, ...) of instance
    CELL by nsigma of its Pelgrom sigma at the schematic's size. delvto adds to
    vth0, which is negative on a PMOS, so a negative delvto weakens a PMOS and
    strengthens an NMOS."""
    kind, w, l = SIZES[device]
    m = f"@m.{cell}.x{device}.msky130_fd_pr__{kind}_01v8"
    sign = "-" if (kind == "nfet") == stronger else "+"
    # The kit puts the process corner's threshold shift in delvto, so the skew is added to
    # the instance's own value. Setting it outright would undo the corner.
    return [f"let dv = {m}[delvto]{sign}{nsigma}*{PELGROM_VT[kind]}/sqrt({w:g}*{l:g})",
            f"alter {m}[delvto] = $&dv"]


def skew(cases: list[tuple[str, int, tuple[int, ...]]], nsigma: float) -> list[str]:
    """Control lines that shift each storage device's threshold by nsigma of its
    own Pelgrom sigma, in the direction that R2's rule fears: every pull-up
    weaker (delvto < 0 on a PMOS) and every pull-down stronger (delvto < 0 on
    an NMOS). The access devices are off in these benches and stay nominal."""
    out = []
    for shape, value, struck in cases:
        cell = f"x{prefix(shape, value, struck)}"
        for k in range(1, 7):
            out += shift(cell, f"p{k}", False, nsigma)
        for k in range(1, 7):
            out += shift(cell, f"n{k}", True, nsigma)
    return out


# ==============================================================================
# Skewed cell in a live column
# ==============================================================================

NSIGMA = 4
ROLES_CELL = "sccs_cell_roles"

# stronger (True) or weaker by the role of a device: (device, node holds 1)
WRITE_SKEW = {("access", True): False, ("access", False): False,
              ("pullup", True): True, ("pullup", False): False,
              ("pulldown", True): False, ("pulldown", False): True}
DISTURB_SKEW = {("access", True): False, ("access", False): True,
                ("pullup", True): False, ("pullup", False): True,
                ("pulldown", True): True, ("pulldown", False): False}


def role_skew(cell: str, value: int, roles: dict, nsigma: float = NSIGMA) -> list[str]:
    """Control lines that skew the 18 devices of CELL (a hierarchical instance
    path), storing VALUE, each in the direction ROLES gives for its role."""
    out = []
    for k in range(1, 7):
        one = high(value, k)
        out += shift(cell, f"p{k}", roles[("pullup", one)], nsigma)
        out += shift(cell, f"n{k}", roles[("pulldown", one)], nsigma)
        out += shift(cell, f"n{k + 6}", roles[("access", one)], nsigma)
    return out


EDGE = 0.05          # ns, source edges into the driver inputs
ROW_CELLS = 16
COLUMN_STUB = Path(__file__).resolve().parent.parent / "spice/column_stub.spice"


def stub_load(name: str, path: Path = COLUMN_STUB) -> str:
    """A cell's load as column_stub carries it (from cell_loads on the drawn cell)."""
    match = re.search(rf"^\.param\b.*\b{name}=(\S+)", path.read_text(), re.M)
    if not match:
        raise ValueError(f"{path}: no .param {name}")
    return match[1]


C_WL_CELL = stub_load("c_wl_cell")   # one drawn cell on its wordline, its metal3 tracks included


def driven(net: str, highs: list[tuple[float, float]], cell: str) -> list[str]:
    """A kit inverter driving NET from a PWL source on its input, so NET is
    high in each (rise, fall) interval of HIGHS (ns), with the inverter's edge."""
    points = ["0 {vdd}"]
    for rise, fall in highs:
        points += [f"{rise:.2f}n {{vdd}}", f"{rise + EDGE:.2f}n 0",
                   f"{fall:.2f}n 0", f"{fall + EDGE:.2f}n {{vdd}}"]
    return [f"V{net} {net}_in 0 pwl({' '.join(points)})",
            f"Xdrv_{net} {net}_in 0 0 vddp vddp {net} sky130_fd_sc_hd__{cell}"]


def held(net: str, value: int, cell: str) -> list[str]:
    """A kit inverter holding NET at VALUE from a DC source on its input."""
    return [f"V{net} {net}_in 0 {'0' if value else '{vdd}'}",
            f"Xdrv_{net} {net}_in 0 0 vddp vddp {net} sky130_fd_sc_hd__{cell}"]


def nodes(column: str, cell: int = 0) -> list[str]:
    return [f"{column}_c{cell}_i{k}" for k in range(1, 7)]


def ic_lines(columns: dict[str, int]) -> list[str]:
    """Cell 0 of each column holds its value; the other fifteen alternate."""
    out = []
    for column, value in columns.items():
        for c in range(ROW_CELLS):
            v = value if c == 0 else c % 2
            ic = " ".join(f"v({n})={{vdd}}" if high(v, k) else f"v({n})=0"
                          for k, n in enumerate(nodes(f"x{column}", c), 1))
            out.append(f".ic {ic}")
        out.append(f".ic v(x{column}_bl)={{vdd}} v(x{column}_bln)={{vdd}}")
    return out


def column_deck(title: str, about: list[str], drives: list[list[str]],
                columns: dict[str, tuple[int, str]], roles: dict, tstop: float,
                measures: list[str]) -> str:
    """COLUMNS maps a column's name to (the value its cell 0 holds, its D net)."""
    out = [title] + [f"* {s}" if s else "*" for s in about]
    out += ["* Generated by scripts/gen_upset_decks.py; edit there.",
            "",
            "* ---- supplies " + "-" * 64,
            "Vdd vdd 0 {vdd}",
            "Vddp vddp 0 {vdd}", "",
            "* ---- drivers " + "-" * 65,
            "* kit inverters drive every input of the column; each source feeds an",
            "* inverter's input, so it holds the complement of the named net"]
    for lines in drives:
        out += lines
    out += ["", "* ---- columns " + "-" * 65,
            "* cell 0 of each column is skewed and opened by wl; the other rows stay closed.",
            "* Cell 0 is sccs_cell_roles, the extracted cell with its devices renamed by role",
            "* (scripts/skew_extracted.py), so alter can address them; the other 15 are sccs_cell"]
    for name, (value, d) in columns.items():
        bitlines = f"x{name}_bl x{name}_bln"
        out += [f"* {name}: its column's periphery and 16 cells on one bitline pair",
                f"X{name}_pre {bitlines} pre_b vddp precharge",
                f"X{name}_wd {bitlines} {d} wden vddp 0 write_driver",
                f"X{name}_sa {bitlines} sae q_{name} vddp 0 sense_amp",
                f"Cq_{name} q_{name} 0 10f"]
        for c in range(ROW_CELLS):
            cell = ROLES_CELL if c == 0 else "sccs_cell"
            out.append(f"X{name}_c{c} {bitlines} {'wl' if c == 0 else '0'} vdd 0 "
                       f"{' '.join(nodes(f'x{name}', c))} {cell}")
    others = ROW_CELLS - len(columns)
    out += [f"* the rest of the row: {others} cells on the wordline",
            f"Cwl wl 0 {{{others}*{C_WL_CELL}}}", "",
            "* ---- initial state " + "-" * 59]
    out += ic_lines({name: value for name, (value, _) in columns.items()})
    saves = ["v(wl)"]
    for name in columns:
        saves += [f"v(x{name}_bl)", f"v(x{name}_bln)"] + [f"v({n})" for n in nodes(f"x{name}")]
    out += ["", "* ---- skew " + "-" * 68,
            "* alter before the analysis: ngspice -b runs .control, then the .tran card",
            ".control"]
    for name, (value, _) in columns.items():
        out += role_skew(f"x{name}_c0", value, roles)
    out += [".endc", "",
            "* ---- transient and figures " + "-" * 51]
    for i in range(0, len(saves), 8):
        out.append(".save " + " ".join(saves[i:i + 8]))
    out += [f".tran 2p {tstop:g}n", *measures, ".end", ""]
    return "\n".join(out)


def crossings(column: str, value: int) -> tuple[list[str], list[str]]:
    """Measures from the wordline's 50% rise to each node of COLUMN's cell 0,
    which holds VALUE, crossing VDD/2 toward the complement."""
    out, names = [], []
    for k, n in enumerate(nodes(f"x{column}"), 1):
        name = f"t{column}_{k}"
        edge = "fall" if high(value, k) else "rise"
        out.append(f".meas tran {name} trig v(wl) val='vdd/2' rise=1 "
                   f"targ v({n}) val='vdd/2' {edge}=1")
        names.append(name)
    return out, names


def nested(func: str, names: list[str]) -> str:
    """func(a,func(b,...)) for ngspice's two-argument max and min."""
    expr = names[-1]
    for n in reversed(names[:-1]):
        expr = f"{func}({n},{expr})"
    return expr


def holding(columns: dict[str, tuple[int, str]], value_of, at: float) -> tuple[list[str], list[str]]:
    """Measures of each column's cell 0 at AT (ns), and for each a 0/1 expression that
    is 1 when the cell holds value_of(the value it started with)."""
    lines, exprs = [], []
    for name, (value, _) in columns.items():
        more, expr = holds(name, value_of(value), at)
        lines += more
        exprs.append(expr)
    return lines, exprs


def holds(column: str, value: int, at: float) -> tuple[list[str], str]:
    """Measures of COLUMN's cell 0 at AT (ns), and a 0/1 expression that is 1
    when every node is on VALUE's side of VDD/2."""
    out, terms = [], []
    for k, n in enumerate(nodes(f"x{column}"), 1):
        name = f"e{column}_{k}"
        out.append(f".meas tran {name} find v({n}) at={at:g}n")
        terms.append(f"({name} {'>' if high(value, k) else '<'} vdd/2)")
    return out, "*".join(terms)


# the wordline's kit inverter: inv_6 has 6 um of pull-up, half the row driver's 12 um
# PMOS, so WL rises slower than the row's, which lengthens the write time measured here
WL_DRIVER = "inv_6"
# write: precharge off, WDEN, then the wordline; WL held past the 3 ns limit
W_PRE_OFF, W_WDEN_ON, W_WL_ON, W_WL_WIDTH = 1.0, 1.2, 1.3, 3.5
# read disturb: precharge on throughout, the wordline open 2 ns
D_WL_ON, D_WL_WIDTH = 1.0, 2.0


def write_deck() -> str:
    wl_off = W_WL_ON + W_WL_WIDTH
    wden_off, pre_on, tstop = wl_off + 0.2, wl_off + 0.6, wl_off + 3.0
    columns = {"to0": (1, "d0"), "to1": (0, "d1")}
    drives = [driven("pre_b", [(W_PRE_OFF, pre_on)], "inv_4"),
              driven("wden", [(W_WDEN_ON, wden_off)], "inv_4"),
              held("sae", 0, "inv_2"),
              driven("wl", [(W_WL_ON, wl_off)], WL_DRIVER),
              held("d0", 0, "inv_2"),
              held("d1", 1, "inv_2")]
    measures = ["* wordline 50% to the last node of each cell past VDD/2"]
    last = []
    for name, (value, _) in columns.items():
        lines, names = crossings(name, value)
        measures += lines
        measures.append(f".meas tran t{name} param='{nested('max', names)}'")
        last.append(f"t{name}")
    measures += [f".meas tran t_write0_ns param='tto0*1e9'",
                 f".meas tran t_write1_ns param='tto1*1e9'",
                 f".meas tran t_write_ns param='max(tto0,tto1)*1e9'",
                 "* cells holding the written value once the column is precharged again"]
    lines, written = holding(columns, lambda value: 1 - value, tstop - 0.1)
    measures += lines
    measures.append(f".meas tran cells_written param='{' + '.join(written)}'")
    return column_deck(
        "* skew_write: SCCS cell written both ways, thresholds skewed 4 sigma",
        ["Two live columns: cell 0 of column to0 stores 1 and is written 0, that of",
         "column to1 stores 0 and is written 1, through the column's write driver with",
         "the precharge off. Each cell's 18 devices are skewed 4 sigma (the kit's",
         "Pelgrom sigma) the way that hurts its write (scripts/gen_upset_decks.py).",
         "The wordline is held 3.5 ns, past the 3 ns write limit, so the figure is the",
         "cell's own time. Prints t_write_ns (wordline 50% to the last of the six nodes",
         "past VDD/2, worse value) and cells_written (of 2, after the wordline falls)."],
        drives, columns, WRITE_SKEW, tstop, measures)


def disturb_deck() -> str:
    wl_off = D_WL_ON + D_WL_WIDTH
    tstop = wl_off + 3.0
    columns = {"hold1": (1, "d"), "hold0": (0, "d")}
    drives = [held("pre_b", 0, "inv_4"),
              held("wden", 0, "inv_4"),
              held("sae", 0, "inv_2"),
              driven("wl", [(D_WL_ON, wl_off)], WL_DRIVER),
              held("d", 0, "inv_2")]
    measures = ["* highest 0-node level from the wordline's rise to the end of its fall"]
    peaks = []
    for name, (value, _) in columns.items():
        for k, n in enumerate(nodes(f"x{name}"), 1):
            if not high(value, k):
                peaks.append(f"p{name}_{k}")
                measures.append(f".meas tran {peaks[-1]} max v({n}) "
                                f"from={D_WL_ON:g}n to={wl_off + 0.2:g}n")
    measures.append(f".meas tran v_zero_peak_mv param='{nested('max', peaks)}*1e3'")
    measures.append("* lowest bitline level meanwhile: the precharge holds the lines, not a source")
    lows = []
    for name in columns:
        for line in ("bl", "bln"):
            lows.append(f"l{name}_{line}")
            measures.append(f".meas tran {lows[-1]} min v(x{name}_{line}) "
                            f"from={D_WL_ON:g}n to={wl_off + 0.2:g}n")
    measures.append(f".meas tran v_bitline_min_mv param='{nested('min', lows)}*1e3'")
    measures.append("* cells that lost their value, 3 ns after the wordline fell")
    lines, kept = holding(columns, lambda value: value, tstop - 0.1)
    measures += lines
    measures.append(f".meas tran disturb_flips param='{' + '.join(f'(1-{expr})' for expr in kept)}'")
    return column_deck(
        "* skew_disturb: SCCS cell read disturb, thresholds skewed 4 sigma",
        ["Two live columns with the precharge on and the write driver off: both",
         "bitlines are held at VDDP while the wordline of cell 0 is high for 2 ns, as if",
         "a read's wordline stayed open against full bitlines. Cell 0 of column hold1",
         "stores 1, that of hold0 stores 0; each cell's 18 devices are skewed 4 sigma",
         "(the kit's Pelgrom sigma) the way that hurts its value",
         "(scripts/gen_upset_decks.py). Prints v_zero_peak_mv (highest 0-node level",
         "while the wordline is open), v_bitline_min_mv (lowest bitline meanwhile) and",
         "disturb_flips (cells that lost their value)."],
        drives, columns, DISTURB_SKEW, tstop, measures)


def main(root=None) -> None:
    """Write the decks under ROOT/benches (default: the project's root)."""
    root = Path(root) if root else Path(__file__).resolve().parent.parent
    strike = [(s, v, (k,)) for s in SHAPES for v in (1, 0) for k in range(1, 7)]
    (root / "benches/strike.sp").write_text(deck(
        "* strike: single-node upsets of the SCCS cell, 30 fC, both values, both pulse shapes",
        ["24 cells: 6 nodes x 2 stored values x 2 shapes (a: 5 ps / 150 ps, b: 0.1 ps / 3 ps).",
         "scripts/upset.py prints t_recover_ns: the worst time from the strike to every",
         "node of the cell back within 10% of its rail (the run's length after the",
         "strike for a cell that does not recover)."],
        strike, "strike.dat"))
    dnu = [(s, v, p) for s in SHAPES for v in (1, 0) for p in combinations(range(1, 7), 2)]
    (root / "benches/dnu.sp").write_text(deck(
        "* dnu: double-node upsets of the SCCS cell, 30 fC on each node of a pair at once",
        ["60 cells: 15 pairs x 2 stored values x 2 shapes (a: 5 ps / 150 ps, b: 0.1 ps / 3 ps).",
         "scripts/upset.py prints pairs_recovered: for each stored value, the pairs whose",
         "cell is back within 10% of every rail, value kept, within 2 ns under both",
         "shapes; the figure is the smaller of the two counts. The tables go to the log."],
        dnu, "dnu.dat"))
    _, wp, lp = SIZES["p1"]
    _, wn, ln = SIZES["n1"]
    (root / "benches/strike_skew.sp").write_text(deck(
        "* strike_skew: the strike bench with the cell's thresholds skewed 4 sigma",
        ["As benches/strike.sp, but before the run every storage PMOS of each cell is",
         "made 4 sigma weaker and every storage NMOS 4 sigma stronger (delvto, with",
         "sigma = sw_mm_vth0 / sqrt(W L) from the kit's mismatch model at the schematic's",
         f"sizes: {sigma_mv('n1'):.1f} mV on the {wn:g}/{ln:g} pull-downs, {sigma_mv('p1'):.1f} mV "
         f"on the {wp:g}/{lp:g} pull-ups).",
         "Meant for sf and ss, 1.62 V, -40 C. scripts/upset.py prints t_recover_ns.",
         "The cells are sccs_cell_roles, the extracted cell with its devices renamed by",
         "role (scripts/skew_extracted.py), so alter can address them."],
        strike, "strike_skew.dat", skew(strike, NSIGMA), ROLES_CELL))
    (root / "benches/skew_write.sp").write_text(write_deck())
    (root / "benches/skew_disturb.sp").write_text(disturb_deck())


if __name__ == "__main__":
    import sys
    main(sys.argv[1] if len(sys.argv) > 1 else None)
