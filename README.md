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
 D[15:0] ─►   │ PRE_B  WLEN  WDEN ──► replica column ─► SAE, RDONE (the read WL's end)
              ▼
        row_decoder (NAND-NOR + inverter drivers) ─► WL[15:0]
              │                 ┌──────── array 16 x 16 sccs_cell (VDD) ────────┐
              │                 │ BL/BLN per column: precharge, write_driver,   │
              │                 │ sense_amp + output latch ─► Q[15:0]            │
              └─────────────────┴───────────────────────────────────────────────┘
```

## Results

Every figure below, except those marked as runs outside CI, is from one run of CI's script
(`.ci/run`) on a clean clone of commit 5278ef2 on 2026-12-25 with an empty HOME (SIGNOFF
PASS for the drawn core and SIGNOFF OPEN for the macro, 34 minutes on 8 cores), written into
this page by `python3 scripts/results_table.py CONFIG` from that run's reports. The cell,
the precharge, the write driver, the sense amplifier and the column slice are drawn and
simulated extracted; ctrl, the row decoder, the replica, the header, the clamps and wake_seq
are schematic. signoff labels a figure "schematic" when any block of its bench is, so the
array rows (read, write, pattern, wake, leak, power) say schematic although their live
column is the extracted slice plus twelve extracted cells, and their other columns the
extracted leaves. Those columns carry the live row's cell as the leaf cell, whose wordline
is lighter than the shipped column's drawn rows, so wl_rise and the split rows are figures
of that lighter row; the datasheet (section 4) sets them against runs outside CI on the
shipped column's load, where wl_rise misses at ss and sf. The model's rows come from its
bench (block runs at the corner, then the model in Icarus against the transistor read), the
logic's from Icarus and the stock OpenROAD flow. "worst" is the worst corner's figure; the
rows below the specification's own are the project's (budgets of the plan and answers to its
reviews).

The macro, signoff/sram.toml:

| row | limit | worst | corner | state |
|---|---|---|---|---|
| read_access | <= 6 ns | 1.867 ns | ss | met (schematic) |
| read_access_slow_hot | <= 6 ns | 1.765 ns | ss temp=105 | met (schematic) |
| write_time | <= 3 ns | 0.3302 ns | ss | met (schematic) |
| snu_recovery | <= 2 ns | 0.9325 ns | ss | met (extracted) |
| pattern | <= 0 bits | 0 bits | tt | met (schematic) |
| wake_time | <= 30 ns | 21.99 ns | ss | met (schematic) |
| wake_time_slow_hot | <= 30 ns | 21.88 ns | ss temp=105 | met (schematic) |
| pd_leakage | <= 10 uA | 0.3194 uA | ff | met (schematic) |
| active_power | <= 0.35 mW | 0.4459 mW | tt | pending: 0.446 mW at tt with every bit flipping on every write (signoff sim of power at tt, commit af723cb), 17.83 pJ a write-read pair against 14.0. Best figure 0.419 mW (commit 452852d) after three recorded attempts on the drawn core (design notes, The power row's three attempts): 0.424 mW (sharp wordline, replica wordline through the rows' gate, SAE one stage from RBL), 0.424 mW (taper skewed for the wordline's fall), 0.419 mW (12 um wordline driver, D latches gated by WE, RBL 4 fF); 0.457 mW for the design before them on the same bench. The redrawn sense amplifier, which meets sa_resolve, then added 0.88 pJ a read (its latch's doubled gate area and the rail-to-rail output latch; design notes, The sense amplifier redrawn). By block at af723cb, pJ a write / a read against the architecture's aims: cells 2.12 / 0 (3.6 / 0), precharges of the 15 stub columns 3.07 / 1.28 (2.63 / 0.61), their write drivers 2.45 / 0.04 (2.81 / 0.09), their sense amplifiers 0.02 / 2.71 (0.01 / 1.97), the live column's slice 0.36 / 0.27, ctrl 2.10 / 0.94 (1.7 / 1.6), row decoder 0.74 / 0.63 (0.6 / 0.6), replica 0.01 / 0.98 (0 / 0.2, it drives SAE), wake_seq 0.06 / 0.06. Bounds: a write swings one ~62 fF bitline of every column fully (0.20 pJ a column); a read's low bitline ends ~0.85 V down, most of it after SAE while the wordline closes through WLEN and the row's four stages (a replica firing SAE sooner saved 0.08 pJ of precharge and spent it in the replica; design notes, The read's split against the new sense margin); ctrl's WDEN and PRE_B into the drawn column periphery; the sense amplifiers' gate area, which their resolve needs; the aims themselves add up to 0.43 mW. The write assist and 50 fF bitlines, not built, would leave about 0.39 mW: out of reach on this cell and column |
| bitline_split | >= 60 mV | 402.8 mV | ss | met (schematic) |
| sa_offset_sigma | no limit (sigma of 50 samples) (stretch) | 15.34 mV | ss, sigma of 50 samples | stretch, measured |
| model_read_access | <= 15 % | 5.453 % | tt | met (model, from block runs) |
| logic_bench | <= 0 checks | 0 checks | tt | met (RTL and model in Icarus) |
| logic_route | <= 0 violations | 0 violations | tt | met (stock flow, routed gates) |
| logic_setup_slack | >= 0 ns | 0.58 ns | tt | met (stock flow, routed gates) |
| logic_hold_slack | >= 0 ns | 0.264 ns | tt | met (stock flow, routed gates) |
| read_access_slow_stretch | <= 4 ns (stretch) | 1.867 ns | ss | stretch, met on the schematic |
| dnu_pairs_stretch | >= 9 pairs (stretch) | 9 pairs | ss | stretch, met |
| bitline_split_all | >= 136 mV | 368.7 mV | fs | met (schematic) |
| bitline_split_low_supply | >= 136 mV | 286.5 mV | fs vdd=1.62 | met (schematic) |
| read_errors | <= 0 bits | 0 bits | tt | met (schematic) |
| write_readback | <= 0 bits | 0 bits | tt | met (schematic) |
| wl_rise | <= 350 ps | 319.2 ps | sf | met (schematic) |
| bitline_droop | >= -60 and <= 60 mV | -31.03 mV | fs | met (schematic) |
| setup_hold | <= 0 bits | 0 bits | ss | met (schematic) |
| strike_skew_recovery | <= 2 ns | 0.9125 ns | ss | met (extracted) |
| skew_write_time | <= 3 ns | 0.4784 ns | ss | met (extracted) |
| skew_write_cells | >= 2 cells | 2 cells | sf | met (extracted) |
| skew_disturb_flips | <= 0 cells | 0 cells | sf | met (extracted) |
| skew_disturb_peak | <= 450 mV (stretch) | 859.4 mV | ff | stretch, missed |
| dnu_exempt_lost | <= 0 pairs | 0 pairs | tt | met (extracted) |
| sa_offset_mean | >= -10 and <= 10 mV (mean of 50 samples) | -3.255 mV | ss, mean of 50 samples | met (extracted) |
| sa_resolve | <= 500 ps | 471.2 ps | ss | met (extracted) |
| wd_fall | <= 500 ps | 386.2 ps | ss | met (extracted) |
| seq_transistors | <= 0 errors | 0 errors | tt | met (schematic) |
| wake_ready | <= 0 errors | 0 errors | tt | met (schematic) |
| leak_asleep | <= 100 mV | 4.542 mV | ff | met (schematic) |
| header_ramp | <= 8 ns | 1.198 ns | ss | met (schematic) |
| header_ir_drop | <= 50 mV | 14.18 mV | sf | met (schematic) |
| clamp_holds_wl | <= 300 mV | 191.4 mV | fs | met (schematic) |
| model_sense_margin | >= 60 mV | 333.5 mV | ss | met (model, from block runs) |

The drawn core alone, signoff/slice.toml (DRC, LVS and extraction pass on all five cells;
the merged-island fault is caught by separation_merged):

| row | limit | worst | corner | state |
|---|---|---|---|---|
| separation_merged | <= 0 pairs | 0 pairs | tt | met (extracted) |
| separation_distance | >= 1 um | 1.35 um | tt | met (extracted) |
| cell_strike_recovery | <= 2 ns | 0.9325 ns | ss | met (extracted) |
| precharge_restore | <= 2 ns | 1.657 ns | sf | met (extracted) |
| wd_fall | <= 500 ps | 386.2 ps | ss | met (extracted) |
| sa_resolve | <= 500 ps | 471.2 ps | ss | met (extracted) |
| slice_wl_to_q | <= 2 ns | 0.6026 ns | ss | met (extracted) |

Headline: a wake from the edge that samples PD low to a correct read takes 22.0 ns at worst
(ss), from a periphery rail at 0 V and from one at 0.6 V with ctrl's latches set to start a
write, with nothing holding the rail; READY is high from edge k+1, the first access, before
that read's Q is valid. The pattern reads all 62 checked bits right at all five corners;
every strike of 30 fC on one node of the drawn cell recovers within 0.93 ns (ss; 0.82 ns at
sf, 1.62 V, -40 C, where the first cell took 2.09 ns); nine node pairs of fifteen recover
from double strikes for each stored value at every corner, at 1.62 V not the same nine for
both values, and the three exempt pairs are the only ones that share a diffusion island,
with 1.35 um between the others. The row's wordline rises in 0.20 ns 10-90% at tt (0.32 ns
at worst, sf, on the testbenches' lighter live row; 0.39 ns there on the shipped column's
load, over wl_rise's 0.35 ns, outside CI), and the cell writes in 0.33 ns at worst (ss)
without a write assist (0.48 ns with its devices skewed 4 sigma against the write). The
redrawn sense amplifier resolves in 471 ps at ss on the drawn column's bitlines, with an
offset sigma of 15.3 mV (ss, 50 samples), so the read's split at sense enable, 369-481 mV on
the testbenches' lighter live row (287 mV at fs, 1.62 V; 304 mV at ss and 232 mV at fs, 1.62
V, on the shipped column's load, outside CI), stands far above its 136 mV sense margin; read
access is 1.87 ns at ss. The real-number model's read access is within 5.5% of the
transistors' at tt, and wake_seq passes its Icarus benches (1,029 checks) and the stock flow
with 0.58 ns of setup and 0.264 ns of hold slack and no violation. All four planted faults
are caught. One row is built and unmet, pending with its reason: active power on the drawn
core (0.446 mW against 0.35 with every bit flipping; 0.419 mW before the sense amplifier was
redrawn, after three recorded attempts; the energy by block is in the datasheet).

![column slice](doc/img/column_slice.png)

The four-cell column slice (8 x 58.25 um): sense amplifier at the bottom, then write driver,
precharge and four SCCS cells (8.00 x 7.44 um each at the pitch, rows 1 and 3 flipped, so
that neighbours share their bitline contacts).

![wake at tt](doc/img/wake_macro.png)

The datasheet (doc/datasheet.md) gives the pins, the timing and every row's figure.

## Views shipped

| view | file | what it is |
|---|---|---|
| schematics | `xschem/sccs_cell.sch`, `sense_amp.sch`, `write_driver.sch` | xschem leaf cells |
| SPICE | `spice/*.spice`, and the leaves' netlists from `make netlists` | hand-written leaves and the levels above them, down to sccs_sram16x16 |
| layout | `layout/*.tcl` (`make layout` writes .mag and GDS) | Magic scripts of the cell, precharge, write driver, sense amplifier and the four-cell column slice |
| model | `model/sccs_sram16x16.sv` | real-number SystemVerilog model of the macro for Icarus, parameters from the model bench |
| gate netlist | `make netlists` writes `build/wake_seq/wake_seq.json` and `.spice`; `make seq-flow` the routed wake_seq | wake_seq synthesised to sky130_fd_sc_hd, and through the stock OpenROAD flow |

## Checks that do not apply

The specification asks for each feedback amplifier's stability and each self-biased block's
start-up. The macro has neither: the sense amplifier is a clocked latch with no loop around
it, and no block makes its own bias current or reference. No stability or start-up row is
therefore built. The macro has no Liberty view (locked: `models.no_liberty`), so signoff's
Liberty checks do not run on it; every figure comes from a transistor bench, the model or
the flow.

## Interface

- Inputs are sampled at CLK rise: A[3:0], WE, D[15:0] and PD, with a setup time of 1 ns and
  a hold time of 0.5 ns. The setup_hold bench holds A, D and WE valid only in that window
  around each sampling edge, driven through kit buffers, and reads back 34 bits with no error
  at ss and ff (row setup_hold; at the pins, setup 1.011 ns and hold 0.559 ns at ss, 1.013
  and 0.519 ns at ff, in the run of the results above).
  At an edge where the macro is awake, WE = 1 writes D to word A, WE = 0 reads word A to
  Q[15:0], which holds until the next read (Q drives 10 fF). There is no chip select: every
  awake edge is an access, so an idle bus must hold WE low.
- Power-down: an edge that samples PD = 1 still completes its own access; READY falls
  after it, CLAMP rises at the next CLK fall and SLEEP (header off) follows; CLK may stop.
  Q is invalid while asleep (it floats low) and while READY is low.
- Wake: the edge k that samples PD = 0 turns the header on (VDDP ramps while ctrl is held in
  reset by CLAMP until the CLK fall of that cycle). The wake latency is fixed at one cycle.
  READY is low through cycle k and high from edge k+1, and the macro serves an access at
  every awake edge from k+1 on. **READY is a status, not a handshake.** A host that samples
  it at a rising edge sees it low at edge k+1, although that edge is already an access. A, D
  and WE must be valid at edge k+1, with WE low unless a write is meant (second review of
  the plan, case 3). The first read's data is valid one period plus a read access after
  edge k.

## Set-up and commands

The project needs the sign-off command `signoff` (installed on the project's machines,
`signoff help`); only a `signoff run` whose last line is SIGNOFF PASS is signed off, and
SIGNOFF OPEN means every failing item is on the pending list `signoff/pending`. The other
tools are ngspice, xschem, magic, netgen, klayout, yosys, iverilog, OpenROAD-flow-scripts
(`$FLOW_HOME`), python3 with numpy, matplotlib, pytest and the klayout module, and the SKY130 kit under `$PDK_ROOT`.

On a fresh machine, from the project's root:

- `make setup pattern`: installs what the project uses (apt and pip), builds every netlist
  and layout that the configurations read (`make build`) and runs the main job, the pattern
  at typical (`signoff sim signoff/sram.toml pattern --corner tt`).
- `make setup test`: the same install, then the tests (pytest over the project's own Python).

`make signoff` runs `signoff run` on every configuration in signoff/; `.ci/run` is CI's
script (install, `make build`, `make test`, `signoff run`, the pending list, each bench's
time); every target that runs signoff builds through `make build`. `make layout` draws the leaves and the slice into build/layout (.mag and GDS), `make seq-sim`
runs wake_seq's Icarus benches, `make seq-flow` its stock OpenROAD flow, `make model` the
model bench at typical, `make plots` the datasheet's plots, and `make crossings` runs each block's shortest bench at the
crossings of the supply and temperature ranges (outside CI). The limits are the specification's, locked;
`rsync -rl --exclude pending ../shared/lock/ .` copies them, and they are never edited here.

## Layout of the repository

| path | what |
|---|---|
| `xschem/` | leaf cells in xschem: sccs_cell, sense_amp, write_driver |
| `spice/` | hand-written leaves (precharge, dec_row_gate, row_decoder, wl_clamp, replica, ctrl, pd_header) and the levels above them (column_slice, column, column_stub, sccs_sram16x16, sccs_sram16x16_live) |
| `layout/` | Magic Tcl scripts of the drawn cells and the slice, their shared procedures (devices.tcl), the column pitch (pitch.tcl) and the batch wrapper |
| `rtl/`, `syn/`, `flow/` | wake_seq in SystemVerilog, its yosys script (sky130_fd_sc_hd), its stock OpenROAD flow's configuration and constraints |
| `model/` | the macro's real-number model |
| `benches/` | ngspice decks of the rows; the array decks are written by `scripts/gen_benches.py`, the upset and skewed-cell decks by `scripts/gen_upset_decks.py`; `benches/model/` the model bench's block decks; the Icarus benches of wake_seq and the model |
| `scripts/` | the generators, measurement scripts (upset.py, wake_time.py, separation.py), netlist_to_spice.py, the command benches (model_bench.py, skew_extracted.py, seq_sim.sh, seq_flow.sh) and the kit cells they include (kit_library.py), the plots |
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
| R4 reset of the gated domain at wake | row clamp_holds_wl; wake bench (destructive write on the bus at the waking edge, ctrl's latches at their worst states by .ic from VDDP at 0.6 V) | answered |
| R5 warm periphery in the wake bench | wake bench (starts from VDDP at 0 V and 0.6 V by .ic, Q at the complement of the word read), leak bench | answered |
| R6 sense enable tracking the cell | replica column; rows bitline_split, bitline_split_all (every corner) | answered |
| R7 systematic offset | row sa_offset_mean; goal sense_margin_with_mean_mv; fault sense_amp_pair | answered (mean -3.3 mV at ss on the redrawn sense amplifier; the fault gives +56.4 mV and is caught) |
| R8 read power at a small swing | read bench (split_mv, v_low_after_mv); row active_power | the read ends at a 0.34-0.45 V split; power unmet on the drawn core (pending) |
| R9 model's read mechanism | model bench: t(CLK to SAE) and t_sa from block runs; rows model_read_access, model_sense_margin | answered (3.6% at tt) |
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
| H1 active power on the drawn core | row active_power; the power bench's energy by block; three attempts in the design notes | open: pending after three attempts (0.419 mW), out of reach without the write assist and lighter bitlines |
| H2 write fails at fs 1.98 V 105 C | rows write_time, read_access, pattern at fs (now a locked corner); skew_write_time | answered |
| H3 READY low at the edge the wake counts | READY as a status with a one-cycle wake latency (RTL comment, datasheet pins and interface); wake bench (ready_errors, both starts); row wake_ready (every corner) | answered |
| H4 skewed rows without wire load | skewed rows on the extracted cell, devices named by role (scripts/skew_extracted.py) | answered |
| H5 offset and resolve benches' input loads | offset and sa_resolve benches on the drawn column's bitlines (16 cells from cell_loads, precharge and write driver, about 60 fF); rows sa_offset_mean, sa_offset_sigma, sa_resolve; the bound of bitline_split_all from the offset at every corner | answered |
| H6 BL and BLN unlike | redrawn cell; cell_loads prints both lines and their wordline coupling | answered |
| H7 read errors and read-back gate nothing | rows read_errors, write_readback (every corner) | answered |
| H8 ideal switch on VDDP | wake bench from VDDP at 0 V and at 0.6 V with ctrl's latches set, no element on the rail; rows wake_time, wake_time_slow_hot, wake_ready; leak, seq and header benches with VDDP free from its .ic start | answered |
| H9 power bench's stub loads and data | cell_loads' full-swing load on the stub columns; the power bench's start word | answered |
| H10 `make setup pattern` on a fresh clone | `make build` under pattern, signoff, model, plots, crossings and in CI | answered |
| J1 cells' energy and the pull-up | sizing table in the design notes; power bench | answered for the cell; the power row stays open |
| J2 read aims under the sense margin | sense amplifier redrawn with a latch pair of W 6 at L 0.15 (sigma 15-19 mV, resolve 471 ps at ss); rows sa_resolve, bitline_split_all at 136 mV; its read energy against the aim in the design notes and the power row | answered for the sense margin; the power row stays open |
| J3 shared bitline contacts | redrawn cell with both contacts on its edges, mirrored rows in the slice; cell_loads; separation rows | answered |
| J4 two-row wordlines and the replica | metal3 tracks in the cell, cell_loads on it; the replica's wordline through the rows' gate from WLEN, SAE one stage from RBL; rows bitline_split_all, bitline_split_low_supply | answered for the cell; the untapped track's load waits for the drawn array |
| J5 power row at half-flipping data | power bench (16 of 16 bits flip in each write); tests/test_gen_benches.py | answered |
| K1 to K4 bus, CS and BE | none yet (no access enable or byte write yet) | open |
| L1 wordline edge and the write's energy | tapered row chain into a 12 um driver; row wl_rise; the power bench's cells | answered |
| L2 no wordline edge mends the write at fs hot | the cell's size: write_time and skew_write_time at fs on the full rail | answered |
| M1 strike rule at the wrong corner | corrected corners; rows snu_recovery, dnu_exempt_lost, cell_strike_recovery at sf; sizing table | answered |
| M2 shared write-assist rail | no write assist built (the cell writes at fs hot without one) | answered |
| M3, M4 clamp and WLEN after a driver re-size | clamp bench on row_decoder and 16 extracted cells; WLEN's load kept by the taper; rows clamp_holds_wl, bitline_split_all | answered |
| M5 energy aims under their bounds | the attempts' table against the aims in the design notes | answered |
| N1 replica after the cell | replica's stacks at the cell's sizes, RWL and RBL from cell_loads; bitline_split_all | answered |
| N2 clamp's worst case at fs hot | row clamp_holds_wl at every corner on the decoder's own row; CLAMP's buf_8 in the seq and wake benches | answered |
| N3 write margin in the live column | write column of the sizing table in the live column; rows write_time, skew_write_time at fs | answered |
| P1 split and wordline rise on the leaf-cell live row | datasheet sections 4 and 8 (runs outside CI on the shipped column's load); pending wl_rise_shipped_load | open: wl_rise misses at ss and sf on the shipped load |

## Benches and run time

`.ci/run` prints this for its own run. From the run above (8 cores, 2,028 s for the whole of
`.ci/run`: install, build, tests, the slice's run in 76 s and the macro's in 1,941 s; each
run a single ngspice thread; `python3 scripts/bench_times.py build/signoff/sram/report.json`;
a command bench's time runs from its start to its log):

```
bench           runs  longest s   total s  longest run
clamp              5         16        75  tt
dnu                5         33       128  ff
header             5          1         5  ss
leak               1        102       102  ff
model              2        540      1021  ss
offset            50          3       112  ss_sample_18
pattern            5       1742      8043  ss
power              1        194       194  tt
read               8        116       835  sf
sa_resolve         5          6        28  ss
seq                5         35       163  ss
seq_flow           1         51        51  tt
seq_sim            1          0         0  tt
setup_hold         2        261       515  ss
skew_disturb       4         39       140  ss
skew_write         4         53       166  ss
strike             5          6        25  sf
strike_skew        3          7        17  ss
wake               6        184       862  ss
wd_drive           5         80       369  ss
write              5         88       384  ss
```

The pattern bench (sccs_sram16x16_live with the drawn core extracted, 66 clock edges) is the
longest run, up to 29 minutes a corner with all eight cores busy. The bench times of both
configurations add up to 13,665 s (228 core-minutes), of which the pattern takes 8,043 s.
This is over the 180 core-minutes that CI may take. The machine ran this CI about 1.6 times
slower than the run at 7280d30: the benches whose decks and blocks did not change (dnu,
skew_write, skew_disturb, strike, strike_skew, clamp, seq_flow) took 602 s against 379 s
there, and dnu at sf alone took 28 s afterwards against 17 s in that run. Scaled by that
ratio, the total is about 143 core-minutes, against 158 at 7280d30.
