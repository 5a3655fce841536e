# tafsextram: SCCS 16 x 16 soft-error-hardened SRAM macro on SKY130

A 16-word by 16-bit SRAM hard macro for a microcontroller that sleeps most of its life.
Every bit is an 18-transistor Sextuple Cross-Coupled (SCCS) cell that recovers from any
single-node upset; the periphery sits behind a PMOS header and is switched off in
power-down while the array keeps its data; a wake from power-down reaches a correct read
in about one clock period plus a read. SKY130 (sky130A), nfet_01v8 and pfet_01v8,
1.62 to 1.98 V, -40 to 105 C. The cell, the precharge, the write driver and the sense
amplifier are drawn in Magic, with a four-cell column slice that abuts them; the rest of the
periphery is schematic.

```
 CLK PD ──► wake_seq (kit cells, VDD) ──► READY
               │ EN    │ SLEEP (1 = header off) ─► pd_header ─► VDDP
               │       └ CLAMP (1 = WL held low, ctrl reset) ─► wl_clamp x16, ctrl
 A[3:0] WE ─► ctrl (latches, clock gate, access timing; VDDP; reset by CLAMP)
 D[15:0] ─►   │ PRE_B  WLEN  WDEN  SAE ◄── replica column (RDONE: SAE and the read WL's end)
              ▼
        row_decoder (NAND-NOR + inverter drivers) ─► WL[15:0]
              │                 ┌──────── array 16 x 16 sccs_cell (VDD) ────────┐
              │                 │ BL/BLN per column: precharge, write_driver,   │
              │                 │ sense_amp + output latch ─► Q[15:0]            │
              └─────────────────┴───────────────────────────────────────────────┘
```

## Results

Every figure below is from one `signoff run signoff/sram.toml` on 2026-12-24 at commit 373af4e
(CI's script on a clean clone, SIGNOFF OPEN; written into this page by `python3 scripts/results_table.py signoff/sram.toml`
from that run's report). Everything is on the schematic: no block is drawn yet, so rows
whose condition is the extracted slice (read access) are schematic figures, with estimated
wire loads. "worst" is the worst corner's figure; the rows below the specification's own
are the project's (budgets of the plan and answers to its reviews).

| row | limit | worst | corner | state |
|---|---|---|---|---|
| read_access | <= 6 ns | 2.252 ns | ss | met (schematic) |
| read_access_slow_hot | <= 6 ns | 2.112 ns | ss temp=105 | met (schematic) |
| write_time | <= 3 ns | 0.8684 ns | ff | met (schematic) |
| snu_recovery | <= 2 ns | 0.5575 ns | sf | met (schematic) |
| pattern | <= 0 bits | 0 bits | tt | met (schematic) |
| wake_time | <= 30 ns | 22.22 ns | ss | met (schematic) |
| wake_time_slow_hot | <= 30 ns | 22.12 ns | ss temp=105 | met (schematic) |
| pd_leakage | <= 10 uA | 0.3136 uA | ff | met (schematic) |
| active_power | <= 0.35 mW | 0.3976 mW | tt | pending: 0.398 mW at tt against 0.35 (signoff sim signoff/sram.toml power --corner tt: 7.96 pJ a cycle, every bit flipping on each write); unmet after three recorded attempts (0.561, 0.485, 0.472, 0.398 mW: docs/design-notes.md). What stays is the cell's write contention, ~0.4 pJ a flipping bit (its 2.7 um pull-ups, kept for strike recovery), and a read's ~1 V bitline swing |
| bitline_split | >= 60 mV | 1388 mV | ss | met (schematic) |
| sa_offset_sigma | no limit (sigma of 50 samples) (stretch) | 23.08 mV | ss, sigma of 50 samples | stretch, measured on the schematic |
| model_read_access | <= 15 % |  |  | pending: not built yet: the real-number model of the macro (model/sccs_sram16x16.sv) and its command bench are the model issue's work |
| logic_bench | <= 0 checks |  |  | pending: not built yet: the self-checking Icarus bench around the model and the reset test come with the model; the RTL's own bench (make seq-sim) is not a signoff bench yet |
| logic_route | <= 0 violations |  |  | pending: not built yet: the stock OpenROAD flow script for wake_seq |
| logic_setup_slack | >= 0 ns |  |  | pending: not built yet: the stock OpenROAD flow script for wake_seq |
| logic_hold_slack | >= 0 ns |  |  | pending: not built yet: the stock OpenROAD flow script for wake_seq |
| read_access_slow_stretch | <= 4 ns (stretch) | 2.252 ns | ss | stretch, met on the schematic |
| dnu_pairs_stretch | >= 9 pairs (stretch) | 9 pairs | tt | stretch, met on the schematic |
| bitline_split_all | >= 60 mV | 1197 mV | sf | met (schematic) |
| strike_skew_recovery | <= 2 ns | 0.5825 ns | sf | met (schematic) |
| sa_offset_mean | >= -10 and <= 10 mV (mean of 50 samples) | -0.4277 mV | ss, mean of 50 samples | met (schematic) |
| sa_resolve | <= 500 ps | 467.1 ps | ss | met (schematic) |
| wd_fall | <= 500 ps | 316.1 ps | ss | met (schematic) |
| seq_transistors | <= 0 errors | 0 errors | tt | met (schematic) |
| header_ramp | <= 8 ns | 1.198 ns | ss | met (schematic) |
| header_ir_drop | <= 50 mV | 14 mV | sf | met (schematic) |
| clamp_holds_wl | <= 300 mV | 117 mV | ff | met (schematic) |

Headline: a wake from the edge that samples PD low to a correct read takes 22.2 ns at worst
(ss); the pattern reads all 62 checked bits right at all five corners; every strike of 30 fC
on one node recovers within 0.56 ns; nine node pairs of fifteen recover from double strikes
at every corner. Active power, 0.398 mW against 0.35 mW, is the one row of the specification
that is built and unmet (signoff/pending; docs/design-notes.md says why).

![wake at tt](doc/img/wake_macro.png)

The wake path's blocks have a page of their own (doc/datasheet-wake.md).

## Interface

- Inputs are sampled at CLK rise: A[3:0], WE, D[15:0] and PD, with a setup time of 1 ns and
  a hold time of 0.5 ns. The setup_hold bench holds A, D and WE valid only in that window
  around each sampling edge, driven through kit buffers, and reads back 34 bits with no error
  at ss and ff (row setup_hold; measured at the pins: setup 1.018 ns and hold 0.562 ns at ss,
  1.017 and 0.520 ns at ff, in `signoff sim signoff/sram.toml setup_hold --corner C` at
  commit 7a3a705's read path).
  At an edge where the macro is awake, WE = 1 writes D to word A, WE = 0 reads word A to
  Q[15:0], which holds until the next read (Q drives 10 fF). There is no chip select: every
  awake edge is an access, so an idle bus must hold WE low.
- Power-down: an edge that samples PD = 1 still completes its own access; READY falls
  after it, CLAMP rises at the next CLK fall and SLEEP (header off) follows; CLK may stop.
  Q is invalid while asleep (it floats low) and while READY is low.
- Wake: the edge k that samples PD = 0 turns the header on (VDDP ramps while ctrl is held in
  reset by CLAMP until the CLK fall of that cycle). **Edge k+1 is already an access, although
  READY rises only at that edge and a synchronous CPU samples it low there**: A, D and WE
  must be valid at edge k+1, with WE low unless a write is meant (second review of the plan,
  case 3). The first read's data is valid one period plus a read access after edge k.

## Set-up and commands

The project needs the sign-off command `signoff` (installed on the project's machines,
`signoff help`); only a `signoff run` whose last line is SIGNOFF PASS is signed off, and
SIGNOFF OPEN means every failing item is on the pending list `signoff/pending`. The other
tools are ngspice, xschem, magic, netgen, klayout, yosys, iverilog, python3 with numpy,
pytest and the klayout module, and the SKY130 kit under `$PDK_ROOT`.

On a fresh machine, from the project's root:

- `make setup pattern`: installs what the project uses (apt and pip), builds the netlists and
  runs the main job, the pattern at typical (`signoff sim signoff/sram.toml pattern --corner tt`).
- `make setup test`: the same install, then the tests (pytest over the project's own Python).

`make signoff` runs `signoff run` on every configuration in signoff/; `.ci/run` is CI's
script (install, build, `make test`, `signoff run`, the pending list, each bench's time).
`make layout` draws the leaves and the slice into build/layout (.mag and GDS), `make seq-sim`
runs wake_seq's Icarus bench, and `make crossings` runs each block's shortest bench at the
crossings of the supply and temperature ranges (outside CI). The limits are the specification's, locked;
`rsync -rl --exclude pending ../shared/lock/ .` copies them, and they are never edited here.

## Layout of the repository

| path | what |
|---|---|
| `xschem/` | leaf cells in xschem: sccs_cell, sense_amp, write_driver |
| `spice/` | hand-written leaves (precharge, row_decoder, wl_clamp, replica, ctrl, pd_header) and the levels above them (column_slice, column, column_stub, sccs_sram16x16, sccs_sram16x16_live) |
| `layout/` | Magic Tcl scripts of the drawn cells and the slice, their shared procedures (devices.tcl), the column pitch (pitch.tcl) and the batch wrapper |
| `rtl/`, `syn/` | wake_seq in SystemVerilog, its yosys script (sky130_fd_sc_hd) |
| `benches/` | ngspice decks of the rows; the array decks are written by `scripts/gen_benches.py`, the upset and skewed-cell decks by `scripts/gen_upset_decks.py` |
| `scripts/` | the generators, measurement scripts (upset.py, wake_time.py, separation.py), netlist_to_spice.py, the layout plot |
| `signoff/` | sram.toml (kind models, the whole macro), slice.toml (kind analog, the drawn core), the locked limits, pending |
| `tests/` | pytest tests; `tests/cases/` their inputs; `tests/faults/` the planted faults |
| `doc/` | design notes, the design review table, block pages and plots |

## Design review

Each finding of the reviews and what answers it. The full table, with each failing case,
its severity and its fix, is in doc/design_review.rst.

| finding | answered by | state |
|---|---|---|
| R1 header gate polarity | row seq_transistors; leak bench (v_vddp_mv); wake bench | answered |
| R2 cell sizing rule | rows snu_recovery, write_time, pattern (every corner) | answered |
| R3 per-value double-node claim | dnu bench tables; stretch row dnu_pairs_stretch; rows dnu_exempt_lost, separation_merged, separation_distance | answered |
| R4 reset of the gated domain at wake | row clamp_holds_wl; wake bench (destructive write on the bus at the waking edge) | answered, except the latches' worst states by .ic (pending wake_latch_worst_state) |
| R5 warm periphery in the wake bench | wake bench (VDDP collapsed to 0 V), leak bench | answered |
| R6 sense enable tracking the cell | replica column; rows bitline_split, bitline_split_all (every corner) | answered |
| R7 systematic offset | row sa_offset_mean; goal sense_margin_with_mean_mv | row answered and unmet on the drawn sense amplifier (pending); its planted fault comes with the model |
| R8 read power at a small swing | read bench (split_mv, v_low_after_mv); row active_power | the read ends at a 0.2-0.4 V split; power unmet on the drawn core (pending) |
| R9 model's read mechanism | row model_read_access | pending (the model is later work) |
| R10 CI time | live row and column as transistors; each bench's time below | answered |
| R11 corners | locked rows read_access_slow_hot, wake_time_slow_hot | answered |
| R12 layout fault with no check | rows separation_merged, separation_distance; fault merged_island | answered |
| Case 1 drive ratios with mismatch | rows strike_skew_recovery, skew_write_time, skew_write_cells, skew_disturb_flips | answered |
| Case 2 exempt pairs unproven | row dnu_exempt_lost; the exempt list in scripts/cell_pairs.py | answered |
| Case 3 access at edge k+1 | Interface above; wake bench | answered |
| F1 read swings to ground | read bench (split_mv, v_low_after_mv at every corner); row bitline_split_all at the sense margin | answered |
| F2 write driver drags the high bitline | read bench droop_mv; row bitline_droop | answered |
| F3 write-driver bench on stand-ins | wd_drive on real cells; row wd_fall | answered |
| F4 ideal sources, no setup and hold | kit buffers on every input; row setup_hold (ss, ff); offset and resolve benches on loaded bitlines | answered |
| F5 stale texts | one folder doc/; this table; corrected comments and pages | answered |
| G1 one split ceiling | only the sense margin gates (bitline_split_all) | answered |
| G2 loads of cells not simulated | cell_loads on the extracted cell sets column_stub's loads; power before and after in the design notes | answered |
| G3 read access on the extracted slice | the live column is the drawn slice plus twelve drawn cells | answered |
| G4 separation rule | every diffusion of a node counts, three distances; separation rows | answered |
| G5 PH at VSS | PH is VDDP (no enable device); row bitline_droop | answered |

## Benches and run time

`.ci/run` prints this for its own run. From the run above (8 cores, 897 s for the whole of
`.ci/run`: install, build, tests and `signoff run`; each run a single ngspice thread; `python3 scripts/bench_times.py
build/signoff/sram/report.json`):

```
bench           runs  longest s   total s  longest run
clamp              5          0         2  tt
dnu                5         23        82  ss
header             5          2         9  sf
leak               1         40        40  ff
offset            50          2        58  ss_sample_15
pattern            5        818      3932  tt
power              1        124       124  tt
read               6         62       338  fs
sa_resolve         5          4        17  sf
seq                5         28       126  ff
strike             5          6        23  tt
strike_skew        3          6        15  sf
wake               6         88       498  ff
wd_drive           5          4        14  tt
write              5         46       217  tt
```

The pattern bench (sccs_sram16x16_live, about 1,700 transistors, 66 clock edges) is the
longest run, about 13 minutes a corner with all eight cores busy.
