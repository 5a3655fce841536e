# tafsextram: SCCS 16 x 16 soft-error-hardened SRAM macro on SKY130

A 16-word by 16-bit SRAM hard macro for a microcontroller that sleeps most of its life.
Every bit is an 18-transistor Sextuple Cross-Coupled (SCCS) cell that recovers from any
single-node upset; the periphery sits behind a PMOS header and is switched off in
power-down while the array keeps its data; a wake from power-down reaches a correct read
in about one clock period plus a read. SKY130 (sky130A), nfet_01v8 and pfet_01v8,
1.62 to 1.98 V, -40 to 105 C. This is the first cut: every block as transistors on the
schematic, nothing drawn yet.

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

RESULTS_TABLE

## Interface

- Inputs are sampled at CLK rise: A[3:0], WE, D[15:0] (setup 1 ns, hold 0.5 ns) and PD.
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
tools are ngspice, xschem, yosys, iverilog, python3 with numpy and pytest, and the SKY130
kit under `$PDK_ROOT`.

On a fresh machine, from the project's root:

- `make setup pattern`: installs what the project uses (apt and pip), builds the netlists and
  runs the main job, the pattern at typical (`signoff sim signoff/sram.toml pattern --corner tt`).
- `make setup test`: the same install, then the tests (pytest over the project's own Python).

`make signoff` runs `signoff run` on every configuration in signoff/; `.ci/run` is CI's
script (install, build, `make test`, `signoff run`, the pending list, each bench's time).
`make seq-sim` runs wake_seq's Icarus bench. The limits are the specification's, locked;
`rsync -rl --exclude pending ../shared/lock/ .` copies them, and they are never edited here.

## Layout of the repository

| path | what |
|---|---|
| `xschem/` | leaf cells in xschem: sccs_cell, sense_amp, write_driver |
| `spice/` | hand-written leaves (precharge, row_decoder, wl_clamp, replica, ctrl, pd_header) and the levels above them (column, column_stub, sccs_sram16x16, sccs_sram16x16_live) |
| `rtl/`, `syn/` | wake_seq in SystemVerilog, its yosys script (sky130_fd_sc_hd) |
| `benches/` | ngspice decks of the rows; the array decks are written by `scripts/gen_benches.py`, the upset decks by `scripts/gen_upset_decks.py` |
| `scripts/` | the generators, measurement scripts (upset.py, wake_time.py), netlist_to_spice.py |
| `signoff/` | sram.toml (kind models), the locked sram.limits.toml, pending |
| `tests/` | pytest tests; `tests/cases/` their inputs; `tests/faults/` the planted faults |
| `docs/` | design notes, the wake path's datasheet page and plots |
| `doc/design_review.rst` | the cases of the plan's second review, as answered |

## Design review (R1..R12)

Each finding of the plan's review ("Design review of the plan") and what answers it now.

| finding | answered by | state |
|---|---|---|
| R1 header gate polarity | the net is SLEEP (1 = header off) in rtl/wake_seq.sv and spice/pd_header.spice; row `seq_transistors` (bench seq: SLEEP, CLAMP, EN, READY on the synthesised netlist at every corner); bench leak (VDDP stays near 0 V with PD high, `v_vddp_mv`); bench wake (VDDP up when awake) | answered |
| R2 cell sizing rule | P 2.7/0.2 over N 0.42/0.5, access 0.42/0.3 (sizes and reasons in xschem/sccs_cell.sch); rows `snu_recovery` (bench strike: 6 nodes x 2 values x 2 pulse shapes, every corner), `write_time` (bench write, every corner, sf included), `pattern` (every corner) | answered; see the results table for the corners met |
| R3 per-value double-node claim | bench dnu prints the 15-pair table for both values; row `dnu_pairs_stretch` takes the smaller count; the layout's separation test | dnu answered; the layout test is pending (nothing drawn yet) |
| R4 reset of the gated domain at wake | CLAMP resets ctrl's clock gate, so ACT, WLEN, WDEN, SAE stay low and PRE_B low (spice/ctrl.spice); row `clamp_holds_wl` (bench clamp: the clamp against a wordline driver that is on, every corner); bench wake drives a destructive write on the bus at the waking edge and reads the word back | answered, except ctrl's latches set to their worst states by .ic in the wake bench: pending (see signoff/pending) |
| R5 warm periphery in the wake bench | bench wake collapses VDDP to 0 V during the sleep (a bench switch, the harsh bound) and reads the complement of the last Q before sleep; bench leak measures from VDDP at 0 V, the header's worst | answered |
| R6 sense enable tracking the cell | the replica column fires SAE and ends the read wordline (spice/replica.spice); rows `bitline_split` (ss, locked) and `bitline_split_all` (every corner, own); goals `sense_margin_mv` and `sense_margin_with_mean_mv` | answered |
| R7 systematic offset | bench offset prints the signed offset; row `sa_offset_mean` (50 samples at ss); goal `sense_margin_with_mean_mv`; the planted unequal-pair fault | offset rows answered; the sense-amplifier fault is pending |
| R8 read power at a small swing | the replica ends the read wordline; row `active_power` (bench power, all 16 columns live) | measured; the swing at SAE is ~1.3 V, not the planned 0.2-0.3 V (docs/design-notes.md) |
| R9 model's read mechanism | the model (issue 3): access = t(CLK to SAE) + t_sa + t_out from block runs | pending: no model yet |
| R10 CI time | sccs_sram16x16_live (live row and column as transistors, the other 225 cells as their measured capacitance, bench cell_loads); `.save` of Q only in the pattern bench; .ci/run prints each bench's time | answered; times in the table below |
| R11 corners | the locked five corners and rows `read_access_slow_hot`, `wake_time_slow_hot`, run by signoff | answered |
| R12 layout fault with no check | a project test that reads the drawn cell's islands, and the merged-island fault on it | pending (nothing drawn yet) |

## Benches and run time

BENCH_TIMES
