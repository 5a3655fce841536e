"""The array benches: committed decks equal the generator's, and the sequences are the ones
the specification's rows describe."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import gen_benches as gb  # noqa: E402

DECKS = ("read", "write", "pattern", "wake", "leak", "power", "setup_hold")


def test_committed_decks_are_the_generators(tmp_path):
    gb.main(tmp_path)
    for name in DECKS:
        assert (tmp_path / f"{name}.sp").read_text() == (ROOT / "benches" / f"{name}.sp").read_text(), name
    assert (tmp_path / "wake.json").read_text() == (ROOT / "benches" / "wake.json").read_text()


def test_checkerboard_and_inverse():
    assert gb.checkerboard(0) == 0xAAAA
    assert gb.checkerboard(15) == 0x5555
    assert gb.checkerboard(15, inverse=True) == 0xAAAA
    for row in range(16):
        assert gb.checkerboard(row) ^ gb.checkerboard(row, True) == 0xFFFF


def test_pattern_checks_62_reads_of_the_live_cells():
    bench, _ = gb.pattern_bench()
    checks = [line for line in bench.lines if re.match(r"\.meas tran q\d+_\d+ find", line)]
    assert len(checks) == 62
    # every read checks the live column; the read of the live row checks all 16 bits
    cols = [int(re.match(r"\.meas tran q\d+_(\d+)", line)[1]) for line in checks]
    assert cols.count(gb.LIVE_COL) == 32
    assert sorted(set(cols)) == list(range(16))
    # 64 accesses after the wake edge, at 50 MHz
    assert len(bench.cycles) == 1 + 64 + 1
    assert gb.TPER == 20e-9


def test_every_checked_read_expects_what_was_written():
    bench, _ = gb.pattern_bench()
    text = "\n".join(bench.lines)
    # row 3 of the checkerboard: bit 15 is (3 + 15) mod 2 = 0, so Q15 is an error when high
    k = 1 + 16 + 3 + 1          # the wake edge, 16 writes, then rows 0..3 read
    assert f"(q{k}_15 > vdd/2)" in text
    # the inverse pass reads row 3 as 1
    k_inv = 1 + 32 + 16 + 3 + 1
    assert f"(q{k_inv}_15 < vdd/2)" in text


def test_wake_starts_asleep_and_reads_at_edge_k_plus_1():
    bench, control, meta = gb.wake_bench()
    k = gb.WAKE_EDGE
    waking, read = bench.cycles[k - 1], bench.cycles[k]
    assert waking.pd == 0 and waking.we == 1 and waking.addr == gb.LIVE_ROW
    assert read.we == 0 and read.addr == gb.LIVE_ROW
    assert abs(meta["t_edge_k1"] - meta["t_edge_k"] - gb.TPER) < 1e-15
    assert abs(gb.edge(k) - meta["t_edge_k"]) < 1e-15 and bench.end == gb.edge(k + 2)
    # the cells hold the word read after wake; the bus at edge k writes its complement
    assert live_row_word(bench.cells) == meta["expected"]
    assert waking.data == meta["expected"] ^ 0xFFFF


def test_wake_runs_once_a_start_with_nothing_on_vddp():
    bench, control, meta = gb.wake_bench()
    text = gb.deck(bench, control)
    assert not re.search(r"(?mi)^[svrei]\w* vddp ", text)
    assert not re.search(r"(?mi)^\.model \w+ sw\b", text)
    assert not re.search(r"(?m)^\.tran|^tran .*uic", text)
    assert ".ic v(VDDP)={vddp_start}" in text
    assert [s["vddp"] for s in meta["starts"]] == [0.0, 0.6]
    runs = [line for line in control if line.startswith("tran ")]
    files = [line.split()[1] for line in control if line.startswith("wrdata ")]
    assert len(runs) == 2 and files == [s["waves"] for s in meta["starts"]]
    assert "alterparam vddp_start=0.6" in control and "reset" in control
    assert f".param vddp_start=0" in text


def test_wake_sets_the_latches_to_the_write_that_must_not_land():
    bench, control, meta = gb.wake_bench()
    text = gb.deck(bench, control)
    data = meta["expected"] ^ 0xFFFF
    # WE and A latched high (Q = !x), the clock gate enabled and DONEL clear
    for name in ("xlwe", "xla0", "xla1", "xla2", "xla3"):
        assert f".ic v(xtop.xctrl.{name}.x)=0 v(xtop.xctrl.{name}.xb)={{vddp_start}}" in text, name
    for c in range(16):
        x = "0" if (data >> c) & 1 else "{vddp_start}"
        assert f"v(xtop.xctrl.xld{c}.x)={x} " in text, c
    assert ".ic v(xtop.xctrl.ix)=0 v(xtop.xctrl.enl)={vddp_start} v(xtop.xctrl.ifb)=0" in text
    assert ".ic v(xtop.xctrl.donel)=0 v(xtop.xctrl.donelb)={vddp_start}" in text
    # Q starts at the complement of the word the read returns
    assert ".ic v(Q0)=0 v(xtop.xcol0.xsa.qbi)={vddp_start}" in text
    assert ".ic v(Q15)={vddp_start} v(xtop.xcol15.xslice.xsa_qbi)=0" in text
    # wake_seq asleep: p1 = 1, READY = 0, CLAMP's master holding 1
    assert ".ic v(xtop.xseq.x_6_.a_891_413#)={vdd} v(xtop.xseq.x_6_.a_1059_315#)=0" in text
    assert ".ic v(xtop.xseq.x_7_.a_891_413#)=0 v(xtop.xseq.x_7_.a_1059_315#)={vdd}" in text
    assert ".ic v(xtop.xseq.x_8_.a_634_159#)={vdd} v(xtop.xseq.x_8_.a_466_413#)=0" in text


def test_the_nodes_set_by_ic_are_in_the_netlists():
    ctrl = (ROOT / "spice" / "ctrl.spice").read_text()
    for name in ("XlWE", "XlA0", "XlA3", "XlD0", "XlD15"):
        assert re.search(rf"(?m)^{name} \S+ \S+ \S+ \S+ VDDP VSS ctrl_latch$", ctrl), name
    latch = ctrl[ctrl.index(".subckt ctrl_latch"):]
    assert "Xi1 x xb VDDP VSS ctrl_inv1" in latch and "Xo x Q VDDP VSS ctrl_inv1" in latch
    for card in ("Xenl ix CLAMP enl", "Xenf enl ifb", "Xdl1 gclkb donelb donel", "Xdl2 done donel donelb"):
        assert card in ctrl, card
    sense = (ROOT / "xschem" / "sense_amp.sch").read_text()
    assert "lab=Q}" in sense and "lab=QBI}" in sense
    live = (ROOT / "spice" / "sccs_sram16x16_live.spice").read_text()
    assert re.search(r"(?m)^Xseq CLK PD READY en clamp_seq sleep vdd_seq VSS wake_seq$", live)


def test_every_input_pin_is_driven_by_a_kit_buffer():
    bench, analysis = gb.read_bench()
    text = gb.deck(bench, analysis)
    for name in ("CLK", "PD", *gb.BUS):
        node = name.lower()
        assert re.search(rf"(?m)^V{node} {node}_pwl 0 pwl\(", text), name
        assert re.search(rf"(?m)^X{node}_buffer {node}_pwl 0 0 VDRIVE VDRIVE {name} {gb.DRIVER}$", text), name
    # no source drives a pin directly
    assert not re.search(r"(?m)^V\w+ (CLK|PD|WE|A\d|D\d+) 0 ", text)


def test_setup_hold_moves_every_bus_input_at_both_limits():
    bench, _ = gb.setup_hold_bench()
    for name in gb.BUS:
        field_, bit = {"W": ("we", 0), "A": ("addr", None), "D": ("data", None)}[name[0]]
        bit = int(name[1:]) if bit is None else bit
        levels = gb.bus_levels(bench, lambda c: (getattr(c, field_) >> bit) & 1, window=True)
        changes = [start + gb.TBUS / 2 for (start, level), (_, last) in zip(levels[1:], levels) if level != last]
        for k in range(2, len(bench.cycles) + 1):
            assert any(abs(t - (gb.edge(k) - gb.SETUP)) < 1e-15 for t in changes), (name, k)
            assert any(abs(t - (gb.edge(k) + gb.HOLD)) < 1e-15 for t in changes), (name, k)


def test_leak_counts_the_inputs_at_the_pins():
    bench, analysis = gb.leak_bench()
    text = gb.deck(bench, analysis)
    # VDDP free from its .ic start, from an operating point that holds it
    assert ".ic v(VDDP)=0" in text and analysis == [f".tran 100p {gb.ns(bench.end)}"]
    assert not re.search(r"(?mi)^[svrei]\w* vddp ", text)
    for name in gb.BUS:
        assert f"Vin_{name.lower()} {name.lower()}_drive {name} 0" in text
        assert f"avg i(Vin_{name.lower()})" in text


def live_row_word(cells):
    return sum(bit << col for (row, col), bit in cells.items() if row == gb.LIVE_ROW)


def test_power_flips_every_bit_of_the_live_row_in_every_write():
    bench, _ = gb.power_bench()
    writes = [c for c in bench.cycles if c.we == 1]
    reads = [c for c in bench.cycles if c.we == 0 and c.check]
    assert len(writes) == 4 and len(reads) == 4
    assert all(c.addr == gb.LIVE_ROW for c in writes + reads)
    # the row starts at the complement of the first write; the rest of column 15 holds 0
    assert live_row_word(bench.cells) == writes[0].data ^ 0xFFFF
    assert set(bench.cells) == set(gb.live_cells())
    assert all(bit == 0 for (row, _), bit in bench.cells.items() if row != gb.LIVE_ROW)
    word = live_row_word(bench.cells)
    for write in writes:
        assert bin(word ^ write.data).count("1") == 16
        word = write.data
    # the .ic cards hold that word: column 0 stores bit 0 of the complement of 0x5555
    text = gb.deck(bench, gb.tran(bench))
    assert writes[0].data == 0x5555
    assert ".ic v(xtop.xcol0.c15_i1)=0 v(xtop.xcol0.c15_i2)={vdd}" in text
    assert ".ic v(xtop.xcol1.c15_i1)={vdd} v(xtop.xcol1.c15_i2)=0" in text
    # every read follows a write and is checked against it: Q0 after the first write is 1
    assert "(q3_0 < vdd/2)" in text and "(q3_1 > vdd/2)" in text


def test_power_measures_every_block_in_every_write_and_read():
    bench, analysis = gb.power_bench()
    text = gb.deck(bench, analysis)
    save = next(line for line in text.splitlines() if line.startswith(".save")).split()[1:]
    meas = {m[1]: m[2] for m in re.finditer(r"(?m)^\.meas tran (\w+) (.*)$", text)}
    sources = {"cells": ["vcells"], "col15": ["vcol15"], "ctrl": ["vctrl"], "row_decoder": ["vdec"],
               "replica": ["vrep"], "wake_seq": ["vseq"], "header": ["vhdr", "vhdrp"],
               **{f"stub_{kind}": [f"xcol{c}.v{kind}" for c in range(15)] for kind in ("pre", "wd", "sa")}}
    assert {block for block, _ in gb.POWER_BLOCKS} == set(sources)
    writes, reads = [2, 4, 6, 8], [3, 5, 7, 9]
    for k in writes + reads:
        window = f"from={gb.ns(gb.edge(k) - gb.TPER / 2)} to={gb.ns(gb.edge(k) + gb.TPER / 2)}"
        assert meas[f"q_total_{k}"] == f"integ i(Vdd) {window}"
        for block, names in sources.items():
            if len(names) == 1 and block != "header":
                assert meas[f"q_{block}_{k}"] == f"integ i(v.xtop.{names[0]}) {window}", (block, k)
            else:
                for n, name in enumerate(names):
                    assert meas[f"q_{block}_s{n}_{k}"] == f"integ i(v.xtop.{name}) {window}", (block, name, k)
            for name in names:
                assert f"i(v.xtop.{name})" in save, name
        # the stub kinds sum their 15 columns; the header's own figure is its input less its output
        for kind in ("pre", "wd", "sa"):
            assert meas[f"q_stub_{kind}_{k}"] == "param='" + " + ".join(f"q_stub_{kind}_s{c}_{k}" for c in range(15)) + "'"
        assert meas[f"q_header_{k}"] == f"param='q_header_s0_{k} - q_header_s1_{k}'"
    for access, ks in (("write", writes), ("read", reads)):
        for block in sources:
            charges = " + ".join(f"q_{block}_{k}" for k in ks)
            assert meas[f"e_{access}_{block}_pj"] == f"param='({charges})/4*vdd*1e12'"
        terms = meas[f"e_{access}_blocks_pj"][len("param='"):-1].split(" + ")
        assert sorted(terms) == sorted(f"e_{access}_{block}_pj" for block in sources)
        assert meas[f"e_{access}_total_pj"] == f"param='-({' + '.join(f'q_total_{k}' for k in ks)})/4*vdd*1e12'"
        assert f"{access}_blocks_gap_pct" in meas
    assert "i(Vdd)" in save


def test_each_block_supply_pin_is_on_its_own_zero_volt_source():
    def cards(path):
        return [line.split() for line in (ROOT / "spice" / path).read_text().splitlines() if line[:1] in "VX"]
    live, stub = cards("sccs_sram16x16_live.spice"), cards("column_stub.spice")
    sources = {c[0]: c[1:] for c in live + stub if c[0].startswith("V")}
    for name, rail, node in (("Vcells", "VDD", "vdd_cells"), ("Vseq", "VDD", "vdd_seq"), ("Vhdr", "VDD", "vdd_hdr"),
                             ("Vctrl", "VDDP", "vddp_ctrl"), ("Vdec", "VDDP", "vddp_dec"), ("Vrep", "VDDP", "vddp_rep"),
                             ("Vcol15", "VDDP", "vddp_col15"), ("Vpre", "VDDP", "vddp_pre"), ("Vwd", "VDDP", "vddp_wd"),
                             ("Vsa", "VDDP", "vddp_sa")):
        assert sources[name] == [rail, node, "0"], name
    assert sources["Vhdrp"] == ["vddp_hdr", "VDDP", "0"]
    # each block's supply pin (the pin before VSS, or the last for the header and precharge)
    instances = {c[0]: c for c in live + stub if c[0].startswith("X")}
    assert instances["Xseq"][-3] == "vdd_seq" and instances["Xhdr"][1:3] == ["vdd_hdr", "vddp_hdr"]
    for name, node in (("Xctrl", "vddp_ctrl"), ("Xdec", "vddp_dec"), ("Xrep", "vddp_rep"), ("Xwd", "vddp_wd"), ("Xsa", "vddp_sa")):
        assert instances[name][-3] == node, name
    assert instances["Xpre"][-2] == "vddp_pre"
    columns = [c for c in live if re.fullmatch(r"Xcol\d+", c[0])]
    assert len(columns) == 16
    for c in columns:
        supply = c[-5:-2] if c[-1].startswith("c_bl_cell=") else c[-4:-1]
        assert supply == ["vdd_cells", "vddp_col15" if c[0] == "Xcol15" else "VDDP", "VSS"], c[0]
    # no instance of the live netlist is on VDD itself, and only the stub columns (whose sources
    # are inside) are on VDDP: every supply path is on a source
    assert not [c[0] for c in live if c[0].startswith("X") and "VDD" in c]
    assert sorted(c[0] for c in live if c[0].startswith("X") and "VDDP" in c) == sorted(f"Xcol{k}" for k in range(15))
    assert not [c[0] for c in stub if c[0].startswith("X") and "VDDP" in c]


def test_stub_bitlines_take_the_load_of_their_swing():
    stub = (ROOT / "spice" / "column_stub.spice").read_text()
    assert re.search(r"(?m)^\.param c_bl_read_cell=\S+ c_bl_full_cell=\S+$", stub)
    assert "params: c_bl_cell={c_bl_read_cell}" in stub
    live = (ROOT / "spice" / "sccs_sram16x16_live.spice").read_text()
    assert "params: c_bl_cell={c_bl_read_cell}" in live
    assert len(re.findall(r"(?m)^Xcol\d+ .* column_stub c_bl_cell=\{c_bl_cell\}$", live)) == 15
    full = "c_bl_cell={c_bl_full_cell}"
    for make in (gb.write_bench, gb.pattern_bench, gb.setup_hold_bench, gb.power_bench):
        bench, analysis = make()
        xtop = next(l for l in gb.deck(bench, analysis).splitlines() if l.startswith("Xtop "))
        assert xtop.endswith(f"sccs_sram16x16_live {full}"), bench.name
    bench, control, _ = gb.wake_bench()
    assert full in gb.deck(bench, control)
    for make in (gb.read_bench, gb.leak_bench):
        bench, analysis = make()
        xtop = next(l for l in gb.deck(bench, analysis).splitlines() if l.startswith("Xtop "))
        assert xtop.endswith("sccs_sram16x16_live"), bench.name


def test_write_prints_the_wordline_rise():
    bench, analysis = gb.write_bench()
    text = gb.deck(bench, analysis)
    t2 = gb.ns(gb.edge(2))
    assert (f".meas tran wl_rise trig v(xtop.wl15) val='0.1*vdd' rise=1 td={t2} "
            f"targ v(xtop.wl15) val='0.9*vdd' rise=1 td={t2}") in text
    assert ".meas tran wl_rise_ps param='wl_rise*1e12'" in text
    assert bench.cycles[1].we == 1 and bench.cycles[1].addr == gb.LIVE_ROW
