# Design notes

Each design failure met, with its cause and fix. Figures name the run that made them
(`signoff sim CONFIG BENCH --corner C` on the schematic, unless a note says otherwise).

## sccs_cell and its upset benches

**Strike on a 0-node never recovered (I2 stuck high, I1 at 0.35-0.4 V).**
Seen with P 1.2/0.15 against N 0.42/0.15 under the short pulse (0.1 ps /
3 ps), every corner. Cause: 30 fC in 3 ps drives the struck 0-node to about
3.7 V; the only clamp is the PMOS drain diode, which at -40 C stops
conducting near VDD + 0.6 V, so N1's gate stays overdriven and N1 beats P1.
I1 falls under N2's threshold and I2 floats high. The rule "P out-drives N"
must hold with the NMOS gate at VDD + 0.6 V, not VDD. Fix: P 2.7/0.2 and
pull-downs 0.42/0.5 (a long NMOS loses more current than a wide PMOS gains).

**The worst corner for that strike is ss, -40 C, not fs.** With P at L 0.2
and N at W 0.42, the PMOS/NMOS current ratio is lowest at ss cold (P 65 uA/um
against N 124 uA at ss; 96 against 131 at fs). P 3.0/0.2 with N 0.42/0.15
recovered at fs in 0.83 ns and never at ss. Fix: size at ss as well as fs;
the strike bench runs every corner anyway.

**PMOS at minimum length broke the leakage budget.** pfet_01v8 at L 0.15 leaks
116 nA/um off at ff, 1.98 V, 105 C (0.42 nA/um at L 0.2): a cell with three
off 1.2 um pull-ups drew 0.38 uA against 30 nA. Fix: L 0.2 on P1..P6
(1.0 nA a cell at ff 105 C in a scratch run).

**Write and read disturb share one mechanism in this cell.** The write pulls
a 1-node down through one access device against a 2.7 um PMOS and does not
flip on that alone; it flips because the other bitline lifts the 0-nodes
through their access devices, which turns on N1/N3/N5 and weakens P1/P3/P5.
That lift is the read-disturb level. P 3.5/0.2 failed to write at ff and at
ss 105 C with a 0.42/0.35 access; access 0.42/0.5 failed at sf, tt, ff and ss 105 C. Kept: access 0.42/0.3 (write
within 0.4 ns of WL at sf, ff, ss 105 C; 0-node during a read with both
bitlines held at VDD 0.43 V at sf, 0.55 V at ff 1.98 V, over the ~0.45 V aim).

**The transient stepped over the short pulse.** With only TMAX = 5 ps,
ngspice took a 4 ps step right after the strike and placed the nodes up to
1 V off a 0.01 ps fixed-step run (and turned a lost case into a recovered
one). Fix: a zero PWL source in the decks breaks at 0.1 ps ... 1 ns after the
strike; the nodes then agree with the fine run within 5 mV. Breakpoints at
0.01-0.05 ps stopped the 60-cell dnu run ("timestep too small") at tt and sf;
they are left out.

**Linearized data showed the strike before it happened.** `linearize` before
`wrdata` interpolates across the 0.1 ps edge, so samples before the strike
moved and every short-pulse case read as void. Fix: write the simulator's own
time points (no linearize).

**wrdata in .control needs the analysis there too.** In `ngspice -b`, a
.control block runs before a `.tran` card's analysis, so wrdata finds no
vectors; `run` in .control runs the analysis twice. Fix: no `.tran` card; the
decks call `tran` in .control and then `wrdata` into the run's folder, read by
scripts/upset.py.


## wake_seq, pd_header, wl_clamp (first cut)

**SLEEP driver too weak for the header at ss.** The sequence bench, strobing
4-5 ns after each CLK edge, counted SLEEP low after the sleep edge at ss (2) and
sf (1). Cause: abc maps SLEEP = p1 & CLAMP to and2_0, which raises the gate of
the header's 160 um PMOS (~0.35 pF) 6 ns after CLAMP at ss, -40 C; with the strobe
moved to just before the next edge, SLEEP still reached 90% only 0.14 ns before
the next CLK rise. An and2_4 raised it in 1.3 ns but turned the header on so hard
that the wake inrush on the always-on VDD reached 25 mA at ff (VDDP at 95% in
0.34 ns, against an 8 ns budget: the speed buys nothing). Fix: syn/wake_seq.ys
changes SLEEP's driver to and2_1 and asserts it: 3.5 ns of margin at ss, inrush
13.5 mA at ff, VDDP at 95% 0.5-1.2 ns after SLEEP falls. A staged header (a small
trickle finger first) would cut the inrush further; not done.

**Header leakage at L = 0.15 um.** At ff, 1.98 V, 105 C the pfet_01v8 leaks
92 nA/um at L = 0.15 um against 0.46 nA/um at 0.18 um and 0.025 nA/um at 0.2 um.
160 um at L = 0.15 would leak ~15 uA, fifteen times the whole gated periphery's
budget. Fix: L = 0.18 um (73 nA measured with VDDP held at 0 V). At 50 mV and
ss it gives 9.9 uA/um against 11.7 (L = 0.15) and 8.9 (L = 0.2): 160 um keeps the
IR drop at 14 mV for 0.5 mA.

**Bench and tool traps met on the way** (no design change):
- ngspice .meas has no round(): use floor(x+0.5).
- `.meas ... when ... rise=2` counted an edge of the operating point settling
  just after t = 0 (no reset: the flops start anywhere). Use `rise=1 td=...`.
- Yosys `%ci` selects nothing on mapped cells (their ports have no direction in
  the design): select SLEEP's driver with `w:SLEEP %x1:+[X,Y]`.
- Icarus 13's `$isunknown` on a concatenation flagged known outputs; the reset
  test uses `(^{...}) === 1'bx`.


## sense_amp and write_driver (first cut)

**Offset 36 mV sigma at ss in the first sizing.** Cause: the StrongARM's
cross-coupled NMOS at W 1 L 0.15 (kit sigma(dVt) ~20 mV each: the NMOS mismatch
term is scaled up ~2.4x at minimum L and W) and the input pair at W 4 L 0.3. With
the inputs at VDD the pair runs at high overdrive and gives little gain ahead of
the latch, so the latch's own dVt reaches the input almost unscaled (per-group
runs: pair 5.0, latch NMOS 11.5, latch PMOS 5.3, precharge 3.1, output stage
2.2 mV). Fix: latch NMOS W 6 L 0.3, PMOS W 2 L 0.3, pair W 8 L 0.3, tail W 2
(a narrow tail lowers the pair's overdrive): 9.4 mV at ss, 11.9 mV at ff.

**Offset highest at the fast, hot corner.** Cause: higher VDD means higher
overdrive on the pair (same mechanism). With tail W 3, ff gave |mean| + 4 sigma =
50.7 mV, over the 50 mV budget. Fix: tail W 2 (47.8 mV at ff), for 35 ps more
resolve time at ss.

**Resolve 420 ps at ss, falling Q slower than rising.** Cause: Q fell through
four stages, the last a NOR's series PMOS pull-up. Fix: direct PMOS pull-ups from
R1B/R0B onto the latch nodes (one stage), the NOR pair kept as minimum keepers.

**700 nA idle leakage per sense amplifier at ff 105 C.** Cause: pfet_01v8 at
L 0.15 leaks ~116 nA/um at ff 105 C (nfet ~0.1 nA/um); the set/reset inverters,
direct pull-ups and Q buffer hold ~7 um of PMOS off while SAE is low. Fix: L 0.18
on every PMOS that is off at idle (3.6 nA/um, 8% less drive): 19 nA per sense
amplifier. The same rule in the write driver's logic.

**Write bench: the held bitline collapsed.** Cause: the bench opened static
stored-0 nodes on the held line together with WDEN; they pull it like a read
(~70 uA each at ss) before the cross-coupled PMOS engage, the low-side PMOS then
turns on, drags the shared source PH into the low line, and both lines end low.
sky130's PMOS (|Vt| ~1 V cold) cannot hold three always-on 0-nodes at any
reasonable width. Fix (bench): the held line is tested against 6T stand-ins that
flip as they are written, which is what a cell does; with WL 0.5 ns after WDEN
the held line droops 0.10-0.20 V, and with WL together with WDEN it dips to
0.5-0.8 V and recovers, all cells written. Interface note for ctrl: raise WDEN
no later than the wordline.

**ngspice control loop: `let dec = qend > vdv/2` wrote a file.** Cause: `>` is
output redirection in control lines. Fix: `gt`, `eq`. Vectors made after a `tran`
live in its plot and die with `destroy all`: carry the decision in a `set`
variable.

## ctrl, row_decoder, replica, column and the array benches (first cut)

**The read bitline swings ~1.3 V before SAE, not the planned 0.2-0.3 V.** Seen in the
read bench at tt (`signoff sim signoff/sram.toml read --corner tt`: split_mv = 1264 at
SAE's 50% point). Cause: an SCCS cell reads through three access/pull-down stacks at once
into a light bitline (16 cells x 0.85 fF, 56 um of metal, the column's periphery: ~30 fF),
so the bitline falls at ~3 V/ns; the replica (12 stacks) trips only about twice as fast,
and the trip-to-SAE path (NAND3, three drivers into the 16 sense amplifiers) takes
~0.25 ns, during which the bitline falls another ~0.7 V. The sense margin is ample; the
cost is read energy (design review R8). Not fixed in the first cut; the ways out are a
replica with more stacks or a lower trip point, and a shorter SAE path.

**The pattern bench is slow.** 66 clock edges (1.32 us) of sccs_sram16x16_live (about
1,700 transistors) did not finish in 16.5 minutes on one thread at tt (stand-in sense
amplifier and write driver, scratch run). KLU instead of Sparse 1.3 gave the same time
(the device models, not the matrix, take it) and the trapezoidal method was slower than
gear. Kept as is for the first cut: the CI runs the five corners in parallel.

**ngspice -b runs a .control block before the netlist's analysis.** A `wrdata` in
.control found no vectors, and a `run` there ran the analysis twice (once for .control,
once in batch). Decks that write data for a post script (wake, strike, dnu) carry no
`.tran` card and run `tran` inside .control; the others are plain `.tran` and `.meas`.

**The bus back-powered the collapsed periphery through ctrl's input latches.** Seen in the
wake bench at tt (`signoff sim signoff/sram.toml wake --corner tt`, VDDP saved): when the
bus changed for the waking edge while VDDP was held at 0 V, VDDP rose to 0.11 V against the
bench's 10-ohm collapse switch (about 11 mA from the input sources) and to 0.9 V once the
switch let go, 3 ns before the wake. Cause: A, D and WE entered their latches through a
transmission gate, so an input at VDD met the PMOS drain, whose n-well is VDDP: the
junction forward-biases and the always-on bus powers the gated domain. Fix: every latch
input now meets only a gate (an inverter ahead of the transmission gate, the latch keeps
its polarity); CLK, EN and CLAMP already met only gates. The leak bench now holds the bus
high during the sleep and counts the inputs' current (69 pA each at ff, 105 C after the
fix), and the wake bench holds it high while asleep.

**Active power over the limit: 0.561 mW at tt against 0.35 (11.2 pJ a cycle against 7).**
Seen in the first whole signoff run (bench power: 15.1 pJ a write, 8.2 pJ a read, every bit
flipping on each write). A run with each block fed through its own 0 V source (same deck)
split it: a write spent 4.6 pJ in the cells (VDD), 4.8 pJ in the 16 precharges, 3.3 pJ in
the write drivers, 1.5 pJ in ctrl; a read 4.0 pJ in the 16 sense amplifiers, 2.0 pJ in the
precharges, 1.5 pJ in ctrl, 0.5 pJ in the replica. Causes and the attempts so far (each
measured with `signoff sim signoff/sram.toml power --corner tt`):
1. PRE_B fell with ACT, so at the end of a write the precharge fought the write drivers and
   the open row was read through bitlines being restored; and the replica fired on writes
   too. Fix: PRE_B falls six delay stages (~1.2 ns) after ACT, once the wordline and WDEN
   are off; the replica's wordline enable RWLEN is high on reads only. 0.561 -> 0.485 mW
   (a write 15.1 -> 12.1 pJ; a column's precharge after a write 0.30 -> 0.13 pJ, about
   C V^2 of its bitline).
2. The sense amplifier was sized for a 10 mV offset sigma (input pair 8/0.3), right for the
   planned 0.2-0.3 V swing, but the bitlines split by about 1 V at sense enable (first
   note above). Resized for energy: see the next note.
3. The precharge devices (1.5 um pull-ups, 0.75 um equaliser) loaded PRE_B with 0.45 pJ a
   cycle of ctrl's drive. Fix: 0.84 um and 0.42 um, still several time constants inside
   the 2 ns restore budget. 0.485 -> 0.472 mW.
What stays: a bit that flips on a write costs ~0.4 pJ of contention, half from VDD through
its 2.7 um pull-ups fighting the access devices for ~0.6 ns (~300 uA a cell), half from the
write driver's held-high bitline feeding the rising node against its pull-down. That
is the price of the pull-ups that the strike recovery needs (the cell's notes above): 16
flipping bits spend ~6.4 pJ, nearly the whole 7 pJ budget of a cycle.

## sense_amp resized for read energy

**Each sense amplifier drew 0.25 pJ a read (4 of the macro's 8.2 pJ, budget 7).**
Cause: sized for the 0.2-0.3 V bitline split of the plan (offset |mean| + 4 sigma
<= 50 mV), but the macro splits the bitlines by ~1 V at SAE at every corner (1.0 V
worst, ss 105 C), so the offset has room. Every StrongARM node swings rail to rail
each read and the pair and latch channels are inverted and emptied, so the energy
follows the core's gate area (9.6 um2 before): 225 of the 324 fJ came through the
precharge devices. Fix: pair W 1 L 0.3, latch NMOS W 1.5 L 0.3, latch PMOS and the
four precharge devices W 0.42 L 0.15, tail W 1; output stage S inverters P 0.84 /
N 0.42, direct pull-ups W 0.65, set/reset NMOS W 0.55, keeper PMOS L 0.25, Q buffer
P 1.26 / N 0.65. The latch NMOS sets the offset (pair W 2 -> 1.5: no change in
sigma; latch NMOS W 1.5 -> 1.2: 23.1 -> 25.8 mV at ss), so the pair went to W 1.
The output stage is now about half the energy (Q's 10 fF alone is 16 fJ a read)
and two thirds of the resolve time.

| figure | before | after |
|---|---|---|
| energy per read, tt (fJ) | 324 | 107 (99 at a 1 V split) |
| offset ss: mean, sigma, abs(mean)+4 sigma (mV) | 0.35, 9.39, 37.9 | -0.43, 23.1, 92.7 |
| offset tt (mV) | 0.24, 10.6, 42.6 | 0.40, 26.1, 104.7 |
| offset ff (mV) | 0.30, 11.9, 47.8 | 1.18, 29.3, 118.2 |
| resolve tt / ss / ff / sf / fs / ss 105 C (ps) | 298 / 402 / 244 / 379 / 351 / 449 | 327 / 467 / 254 / 413 / 381 / 490 |
| idle current ff 105 C (nA) | 19.0 | 18.7 |
| bitline capacitance, SAE low, tt (fF) | 6.8 | 0.93 |

Commands: `make build/xschem/sense_amp.spice`; `signoff sim signoff/sram.toml
sa_resolve --corner C` (C in tt ss ff sf fs, and ss `--at temp=105`; figure
e_read_fj: VDDP charge over a read of 1 and a read of 0, each with its reset, 10 fF
on Q toggling); `signoff sim signoff/sram.toml offset --corner C --samples 50 -j 3`.
Bitline capacitance: a scratch deck (not kept), BL ramped 0.5 V in 1 ns on an
instance with SAE low, charge / 0.5 V.

Margins are thin: energy 107.1 against 107.8 (one third of 324), resolve 490 ps
against 500 at ss 105 C, offset 92.7 mV against 100 at ss; at tt and ff it is over
100 mV (105, 118), well inside the 1 V split. The slow edge is Q falling: the direct
pull-up M26 cannot lift QBI past the keeper M20 until S0 and M15 pull QI down, so
QBI follows QI; a weaker keeper (L 0.5 or 1) adds gate load and was slower.

**Narrow pfet_01v8 at L 0.18 leaks more than wide (the kit's bins).** At ff 105 C,
V(DS) = 1.98 V: W 1.0 leaks 5.8 nA, W 0.84 5.0, W 1.26 4.9, W 1.5 4.4, W 0.42 1.6;
at L 0.25 every width leaks 0.01-0.14 nA, but drive drops (all output PMOS at L 0.25:
+60 ps at ss 105 C, 558 ps). Fix: L 0.18 on the PMOS in the read path, at widths
away from the worst bin (Q buffer W 1.26, not 1.0); L 0.25 on the keepers, which
need no speed.

**Active power after the three attempts: 0.398 mW at tt, still over 0.35.** With the
resized sense amplifier (above), `signoff sim signoff/sram.toml power --corner tt` gives
7.96 pJ a cycle (0.472 mW before it). The row stays unmet and pending. What is left is set by
the cell and by the read's timing, not by a block's sizing: each of the 16 bits that flip on a
write costs ~0.4 pJ of contention (see above), and a read swings its bitlines by ~1 V because
the wordline cannot end sooner than the decoder's ~0.5 ns after the replica trips. The ways
out are a cell whose write fights less (weaker pull-ups against the strike-recovery row, or a
stronger access against read disturb) and a read path that ends the wordline closer to the
trip; both change more than this first cut does.

## sccs_cell drawn, first floorplan (layout/sccs_cell.tcl)

This floorplan was replaced by the redrawn cell of "The cell at the kit's skewed corners"
below. The cell was three columns, one for each exempt pair: a vertical NMOS strip
BL|N7|I1|N1|VSS|N2|I2|N8|BLN under a PMOS strip I1|P1|VDD|P2|I2. The access devices of a
column share one horizontal poly line with those of the other columns, node wires are
local interconnect, and the six cross-column gate connections run on five metal1 tracks
above the n-well. 8.00 x 9.45 um (75.6 um2, signoff's lvs figure). The least distance
between diffusions of a non-exempt pair is 1.17 um (p+ to p+ between the PMOS strips of
neighbouring columns) against the stated 1.0 um (`python3 scripts/separation.py
build/layout/sccs_cell.gds`).

**Via1 drawn as a 0.15 um cut failed Magic's DRC (via.1a + 2 via.4a).** Magic's via1
contact type is drawn with its metal enclosure included. Fix: via1 drawn 0.26 um square.

**The separation command found no diffusion at all.** The implant regions were klayout
Regions that read their Layout lazily, and that Layout was gone once the function that
owned it returned. Fix: flat merged copies.

**signoff refused the separation bench ("never read $SIGNOFF_NETLIST") and judged it at
five corners.** A command bench must read the circuit it judges. Fix: the command reads the
extracted netlist and checks each node's device count there against the channels drawn
beside its diffusions (three each), so a label on the wrong net fails; its rows carry
corners = ["tt"] with a reason.

## precharge, write_driver, sense_amp and the column slice drawn

Each periphery leaf is 8.0 um wide with BL and BLN on metal2 through it; from the bottom
up the column is sense amplifier (8 x 12.1 um), write driver (8 x 11.0), precharge
(8 x 3.6), then the cells. SAE, WDEN, PRE_B, VDDP and VSS cross the full width. D and Q
are one per column, so they run vertically on metal2 (a horizontal line reaching both
edges would short neighbouring columns). The slice joins VDD of its four cells, VSS of the
cells and the periphery, and VDDP of the periphery on three metal3 straps: 8 x 64.5 um,
118 devices.

**`load write_driver` read the kit's SRAM macro cell of that name.** The kit's
sky130_sram_macros folder is on Magic's search path and holds cells named write_driver and
sense_amp, and `gds write` then copied that macro's GDS. Fix: the search path is set to
the build folder before any `load`.

**A rerun painted over the previous run's shapes.** `load` reads back the .mag that the last
run wrote, so shapes moved in the script stayed in the cell (a D/WDEN short in LVS). Fix:
the cell's .mag and .gds are deleted before `load`.

**The sense amplifier's QBI drains extracted on a net of their own.** Two diffusion strips
drew overlapping contact areas where their widths step; Magic's own extraction of the .mag
matched, but signoff judges the GDS, whose contact cuts generated over the union left that
diffusion uncontacted. Fix: one strip draws the shared contact, the other a bare diffusion
piece.

**Rules met on the way.** poly.4 where a shared contact region stepped width exactly at a
gate's edge (the step sits 0.1 um into the contact region); poly.7 where a strip stepped
0.1 um before a wider gate (at least 0.25 um from the wider gate and 0.075 um from the
narrower); li.3 between gate contacts and bitline contacts (gate contacts moved up); via1's
metal1 pad 0.32 um tall broke metal1 spacing between tracks 0.44 um apart (the metal1 pad is
wide along x, the metal2 pad along y).

**The drawn sense amplifier resolved in 840 ps at ss against 500 (467 on the schematic).**
`signoff run signoff/slice.toml --only spec`: tt 567, ss 840, ff 456, sf 708, fs 652 ps.
R1B and R0B carried 4.9 and 4.6 fF of wiring (their parallel cross-coupling bars 0.94 fF,
the R1B riser 0.16 um from Q's metal2 0.64 fF, the R1B track beside QBI's 0.64 fF): SAE to
R1B took 223 ps (115 on the schematic) and R1B to S1 another 340 ps (128).

## The read path re-timed (first-cut review, F1, F2, G1, G5)

Figures on the schematic from `signoff sim signoff/sram.toml BENCH --corner C`, unless a
note names the extracted core.

**Every read swung its low bitline to ground (split 1.40 V at SAE, low line at -25 mV,
tt).** RDONE to SAE was five stages (NAND3 and three drivers), and the wordline ended
through the whole decoder after WLEN fell (WL fall 650 ps after RDONE). Fix: WLEN enters
each row at the last gate before the driver (W = NAND(SEL, WLEN), WL = !W), WLEN =
NOR(ACTB, RDONE) falls one stage after the trip, SAE = inv8(NAND(RDONE, ACT)) is two
stages from it, and the row driver's NMOS is 4 um. The wordline is down about 70 ps after
SAE at tt.

**A replica that only detected the wordline.** Its wordline is a quarter-size copy of the
row's last two stages and leads the real wordline by 130-180 ps (RWLEN carries one gate,
WLEN sixteen). With 10 fF on RBL it tripped before the wordline reached 50%, so SAE sat a
fixed gate delay after it and the split fell to 155 mV at ff. Fix: the RBL load makes the
stacks' discharge a real part of the delay (schematic sweep, tt / ff split: 14 fF 267 / 140 mV,
22 fF 366 / 217, 24 fF 390 / 239; 30 fF kept). A wider WLEN PMOS in each row lengthened the
replica's lead and cut ff to 111 mV, so the faster wordline end was taken from NMOS only.

**The write driver's pull-ups dragged the high bitline down.** Fixed by putting MPL and MPR
on VDDP with no enable device: they now keep the high line during a read. The read bench
prints droop_mv, VDDP minus the high line at SAE: -14 to -26 mV at every corner (the line
sits above VDDP, lifted through the access and precharge devices' overlap as WL and PRE_B
rise).

**PRE_B's six delay stages after ACT were no longer needed.** With the wordline ending at
SAE, two stages put PRE_B's fall 170-280 ps after the wordline's in a write (tt, ff, ss).

**A stable half-written state at fs, 1.62 V, 105 C.** Found by running the read bench at fs
hot (the first cut's cell failed the same way): the write left I1 at 1.35 V and I2 at
0.41 V with the held bitline at 1.39 V, and the cell stayed there for the whole wordline.
The 1-nodes' access devices (0.42/0.3) could not pull their nodes past the 2.7 um pull-ups,
and the 0-nodes, lifted only to 0.41 V against fast pull-downs, never released the
interlock. The cell skewed 4 sigma against the write failed the same way at ff
(skew_write). A stronger keeper on the held line (MPL and MPR at 3 and 4.5 um in scratch
netlists) wrote the skewed cell at ff in 2.16 and 1.89 ns but not the nominal one at fs hot.
Fix: access devices at L 0.25 (and the replica's stacks with them). Nominal write at fs
hot 1.10 ns; skewed write 0.52-0.93 ns at the four corners; skewed read disturb flips
nothing, with the 0-nodes' peak at 589 mV at ff against 545 mV before. Strike, dnu and
strike_skew figures did not move (access devices are off in those benches).

**Active power on the schematic: 0.344 mW at tt (met)**, after the read re-timing (0.365
mW), the two-stage PRE_B delay (0.360), kit buffers on the inputs (0.364) and the shorter
access devices (0.344: the write flips sooner, so the contention lasts less), measured at
commit 7a3a705.

## Bench repairs (first-cut review, F3, F4)

**Kit buffers on every input.** CLK, PD, WE, A and D of the array decks come from
sky130_fd_sc_hd__buf_4 on their own supply (VDRIVE), so i(Vdd) stays the macro's current.
CLK edges at the pin, 10-90%: 66/58 ps at tt, 93/67 at ss, 65/48 at ff.

**The write driver's held line droops 0.31-0.46 V on real cells**, not the 0.10-0.20 V that
the 6T stand-ins showed, and to 0.7-0.9 V when WL opens with WDEN; it recovers in every case
and every cell is written (wd_drive, four columns of real cells).

**The first setup-and-hold bench did not move every input at the setup time.** The bus held
the complement of the current value between windows, so an input whose next value equalled
that complement stayed put (setup printed -0.56 ns, the hold crossing). Fix: the bus goes to
the complement of the next value at the CLK fall. A scratch copy whose window opens 0.3 ns
after the edge reads 15 wrong bits at ff, so the bench can fail.

**Sense-amplifier benches on loaded bitlines.** The offset bench's inputs float from 0.1 ns
before SAE on a bitline's load, so the kickback counts: sigma 25-31 mV against 23-29 mV on
ideal inputs, and the sense margin abs(mean) + 4 sigma + 60 mV is 160-187 mV (ff highest).

## Skewed write and read disturb (second review, case 1)

The skew follows each device's role for the value its cell holds (the generator's
docstring has the table), not its type: a uniform "pull-downs weaker" also weakens the
devices that hold the 0-nodes down and eases the lift that the write needs (uniform 4 sigma
wrote at ff in 1.13 ns, by role not at all with the L 0.3 access devices). At ff the failure
set in between 3.5 and 4 sigma (1.71 ns at 3.5, 2.69 at 3.75), most of it from the access
devices (access alone 4 sigma weaker: 1.74 ns). These figures were taken on the cell's
schematic with the replacing `alter` described below, so they understate the skew.

**The skewed benches ran the schematic cell (design review, H4).** `alter` addresses
devices by name, and Magic numbers the extracted devices in its own order. Fix: the three
benches are command benches (scripts/skew_extracted.py), which give each extracted device
its role by its terminals (a PMOS on Ik is XPk, an NMOS gated by WL on Ik is XN(k+6), any
other NMOS on Ik is XNk), fail unless exactly those 18 roles are found, and run the deck on
the extracted cell renamed (sccs_cell_roles), parasitics kept.

**The skew replaced the corner's own threshold shift.** The kit carries each corner's shift
in the device's delvto, and `alter ... [delvto] = dv` overwrote it, so at sf a pull-down
meant to be 4 sigma stronger than the corner's fast NMOS came out weaker (-59 mV at sf,
-19 mV after the alter). strike_skew at sf read 0.66 ns on the old extracted cell with the
replacing alter and misses with the skew added. Fix: the generator writes
`let dv = @m...[delvto] + skew`, checked with a print in ngspice (sf: PMOS -77 to -114 mV,
NMOS -59 to -78 mV). The sigma of each device now comes from the sizes in
xschem/sccs_cell.sch (9.3 mV for the pull-ups, 4.7 mV for the pull-downs, 9.0 mV for the
access devices).

**The precharge does not hold a bitline against an open row at ss.** In skew_disturb (PRE_B
low, wordline open 2 ns) the 0-nodes' bitline falls to 398 mV at ss: the 0.84 um pull-up gives
83 uA there against 38 uA through each of three access devices. The macro never opens a
wordline under the precharge, so this only weakens the bench's bound at ss and fs, and the
bench prints the bitline's lowest level (v_bitline_min_mv).

## The drawn core in the macro's benches (review of the revised plan, G2, G3)

signoff/sram.toml gives the four drawn leaves and the slice their layouts, so every bench
simulates their extracted netlists (capacitance only). The live column is the slice (rows
12-15 and the periphery) plus twelve drawn cells; the other columns use the drawn leaves,
and their fifteen cells that are not simulated are the drawn cell's loads from cell_loads.

**The drawn cell carries twice the estimated capacitance.** `signoff sim signoff/sram.toml
cell_loads`: 3.10 fF on a bitline (0.85 fF on the schematic, plus 0.69 fF of estimated
metal) and 6.45 fF on the wordline (2.78 fF, plus 1.19 fF estimated), the other corners
within 5%. Its bitline connectors are metal1 strips across the cell, 0.22 um from the
metal1 wordline. column_stub takes these values and the estimated wire loads are gone.

**The replica, tuned to the schematic's bitline, fired too early on the drawn one.** With
30 fF on RBL the split at SAE fell to 190 mV at ss, and 55 fF gave 155 mV at ff against its
187 mV sense margin. Fix: 70 fF on RBL and 18 fF on the replica wordline (a quarter of the
drawn wordline): split 203-393 mV over the corners, 316 mV at tt, read access 2.76 ns at ss
(`signoff sim` of the read bench with the replica in a scratch copy of the configuration).

**Active power rose from 0.344 mW (schematic, commit 7a3a705) to 0.487 mW on the drawn
core** (`signoff sim signoff/sram.toml power --corner tt` after the layout keys, 9.73 pJ a
cycle). By block, each on its own 0 V source in a scratch copy of that deck: cells 2.37 pJ
(1.94 on the schematic), precharges of the 15 stub columns 1.88 (1.08 for all 16), their
write drivers 1.74 (1.51), their sense amplifiers 0.95 (0.78), the live column's slice
periphery 0.30, ctrl 1.81 (1.48), row decoder 0.41 (0.30), replica 0.22 (0.14), wake_seq
0.06. The bitline and wordline capacitance of the drawn cell and the extracted gate and wire
load of the control lines account for it. The row stays pending; a cell with its bitline
connectors away from the wordline, or the wordline on metal3, is the next attempt.

**ngspice ran out of memory with six read runs at once.** Without a `.save` card ngspice
keeps every node of the extracted netlists, about 1.8 GB a read run, and the kernel killed
runs. Fix: gen_benches writes a `.save` of every voltage and current its measures read.

**The drawn sense amplifier misses its resolve and offset rows.** Extracted, the resolve at a
100 mV split is 547 ps at tt (467 ps at ss on the schematic), and the offset's mean is
-33.8 mV at ss over 50 samples (sigma 29.9 mV) against -0.4 to 3.3 mV on the schematic.
R1B and R0B carry 4.3 and 4.7 fF of wiring with 0.94 fF between them, most of it inside the
latch (gate poly beside the other node's contacts); an imbalance of 1 fF between them costs
about 180 ps on the slower edge at ss and acts as an offset. The matched pairs' fingers
(latch pair 2 x 0.75 um, input pair and tail 2 x 0.5 um) fall in other model bins than the
schematic's single devices: the drawn devices with no wiring resolve in 518 ps at ss.
Moving the R0B bar 0.7 um away and the R1B riser off Q's metal2 took ss from 840 to 800 ps.
A resized output stage was started and not finished; both rows stay pending.

**A third attempt at the resolve, not taken.** Q taken straight from the output latch node
(no Q buffer), a release device in series with each keeper NMOS so that the direct pull-up
does not fight it, the latch NMOS at L 0.15 and the tail at W 1.5: extracted resolve 338 ps
at tt and 492 ps at ss (`signoff run signoff/slice.toml --only spec`, with the resolve
bench's .ic moved to the new latch node), energy 132 fJ a read at tt against 144. The
shorter latch devices raised the offset: abs(mean) + 4 sigma 130 mV at ss and 160 mV at ff
on the schematic (`signoff sim signoff/sram.toml offset --samples 50 --schematic`), over the
~110 mV that the read's tightest split leaves. Keeping both needs a latch pair of W 3 at
L 0.15, which does not fit under the pair in the present cell height.

## Crossings outside the locked corners

Each block's shortest bench was run once at the crossings of the specification's ranges
that the five corners leave out (`make crossings` at commit a5db94e, on the schematic
periphery with the drawn core extracted): ff at 1.62 V and 105 C, ss at 1.98 V and -40 C,
sf and fs at 1.98 V, and fs at 1.62 V and 105 C. The read bench also runs each crossing at
105 C (the locked read_access_slow_hot row's `at`). The macro uses no kit passive (no
resistor or capacitor of the kit), so there is no passive-against-transistor crossing.

| block, bench | ff 1.62 V 105 C | ss 1.98 V -40 C | sf 1.98 V 105 C | fs 1.98 V -40 C | fs 1.62 V 105 C |
|---|---|---|---|---|---|
| cell, strike (ns) | 0.54 | 0.32 | met | 0.30 | 0.68 |
| array, read access (ns) | 1.71 | 1.69 | met | 1.36 (at 105 C: 16 read errors) | 2.05 |
| array, split at SAE (mV, row 187) | **158** | 496 | met | 284 | **182** |
| array, write (ns) | 0.82 | met | met | 0.81 | 2.06 |
| sense amplifier, resolve (ps, row 500) | **561** | **519** | **500.4** | 431 | **681** |
| write driver, fall (ps) | 291 | met | met | 221 | 340 |
| precharge, restore (ns) | 1.02 | met | 1.11 | 0.91 | met |
| header, clamp, wake_seq | met | met | met | met | met |

"met" marks a row met at that crossing whose figure is in build/crossings but not copied
here. Misses, all listed in signoff/pending:
- The cell's write fails at fs, 1.98 V, 105 C: the read bench's write of edge 3 leaves the
  live row half written, as at fs 1.62 V 105 C before the access devices were shortened
  (there it now writes in 2.06 ns, two thirds of the limit). The cell's write margin at fs
  hot is thin; a wider access device or weaker pull-ups, checked against read disturb and
  strike recovery, is the mend.
- The split at SAE falls under the ff sense margin at ff 1.62 V (158 mV) and at fs 1.62 V
  105 C (182 mV), since the replica's RBL load was tuned at the five corners.
- The drawn sense amplifier's resolve misses as at the locked corners.

These crossings were run before the corners were corrected; "Crossings at the corrected
corners" below gives the runs on the redrawn cell.

## The real-number model and the logic's sign-off

The model (model/sccs_sram16x16.sv) computes a read as t(CLK to SAE) + t_sa(split), with the
split at SAE = I_cell x t(WL to SAE) / C_BL and t_sa = t_sa(100 mV) + tau x ln(100 mV /
split). Its bench (`model`, scripts/model_bench.py) takes every parameter from the block
decks of benches/model/ at the corner where it runs, then runs the transistor read there.
Figures below are from `signoff sim signoff/sram.toml model --corner C` on the working tree
of this change (base a58978b), drawn core extracted.

- **The split came out at 767 mV against the transistors' 316 mV at tt.** The first cell
  block took I_cell with the wordline stepped to VDD, but the read's wordline never gets
  there: it rises to about 1.3 V and falls again one stage after the replica trips, before
  SAE. Fix: the cell block drives the wordline that the access-path block produced (its
  waveform from the 10% point to SAE, written out by that block), and I_cell is the charge
  the cell draws over that window divided by it.
- **The split was then 21% high (383 mV against 316).** The access-path block loaded the
  selected wordline with 16 capacitors of the cell's measured wordline load (6.46 fF each);
  its wordline peaked at 1.38 V, where the transistor read's peaks at 1.29 V. The cells'
  load is larger while their access devices turn on. Fix: the selected row is 16 real
  drawn cells in the access-path block, and the other rows stay capacitors. The split is
  now 357 mV at tt (13% high) and 437 mV at ss (against 396, 11% high); the read access
  is within 2.1% at tt (1.649 ns against 1.684 ns) and 5.5% at ss (2.601 against 2.751).
  What stays is a wordline peak of 1.34 V against 1.29 V; the model's margin is therefore
  a little optimistic, which the datasheet states.
- **ngspice -b ran the access-path transient twice.** With a .control block in a batch
  run, ngspice runs the analysis again after the block ends, and the second pass prints
  every `param` measure as failed. Fix: the block ends with `quit`. A raw file (`-r`) was
  no way round it: ngspice then skips every .meas.
- **Icarus misread $isunknown on a concatenation with hierarchical names.** The reset test
  `$isunknown({Q, READY, dut.en, dut.clamp, dut.sleep})` failed with every bit known once
  another module read the same signals, and the model's write guard
  `$isunknown({address, data})` turned a good write into X in one build. Fix: one
  $isunknown a signal, or-ed.
- **The model's read bench could hang.** benches/model_read_tb.sv waited on `@(Q)` for the
  timed read; with a split under the offset band every read gives X, Q never moves, and
  the wait never ends (seen with OFFSET_SIGMA_MV forced to 200 mV by a defparam). Fix: the
  wait gives up 20 ns after the edge and counts a failure, so the model bench exits
  non-zero instead of running into signoff's time-out.

The logic's sign-off (`seq_sim`, `seq_flow`, both without corners):
- seq_sim runs benches/wake_seq_tb.sv (the RTL against a reference written from the
  interface's text) and benches/seq_sim_tb.sv (the macro's model through a reset from
  unknown flops, a wake whose sampling edge presents a write that must not land, a sleep
  mid-pattern with the clock stopped for 200 ns, a one-cycle sleep request and 300 seeded
  random cycles): 1,029 checks, no failure (`bash scripts/seq_sim.sh`). With READY
  released at the sampling edge (tests/faults/ready_early.patch, applied to a copy) it
  reports 144 failures, 56 of them in the model's bench.
- seq_flow (scripts/seq_flow.sh, flow/wake_seq/) runs the stock flow on sky130hd with
  CORNERS = slow fast (ss_n40C_1v60, ff_n40C_1v95: the kit has no Liberty at 1.62 or
  1.98 V) and a 5% derate in the SDC. The first run missed setup by 0.125 ns at the slow
  corner on CLK fall to a falling SLEEP through CLAMP; that path is false (CLAMP falls at a
  CLK fall only while p1 is already low, and SLEEP = p1 & CLAMP), so the SDC says so. Result:
  no routing DRC or antenna violation, setup slack 0.580 ns (PD's 1 ns pin setup into
  READY's flop, slow corner), hold slack 0.264 ns (fast corner), 17 logic cells on a 50 x 50 um
  die, in 43 s.
- The flow puts a buf_12 in front of SLEEP for the header's 0.35 pF gate, where the
  transistor benches use syn/wake_seq.ys's and2_1 (chosen to hold the wake's inrush, see
  "wake_seq, pd_header, wl_clamp"). The and2_1 is beyond its Liberty's max_capacitance
  (0.074 pF at ss, 0.21 pF at ff) and works only as the SPICE benches show. If the flow's
  netlist is ever used inside the macro, the inrush must be simulated again.

## sense_amp's layout balanced (offset mean)

- **The drawn sense amplifier's offset mean was -33.8 mV at ss** (50 samples, extracted;
  -0.4 to +3.3 mV on the schematic). The extraction held 4.31 fF on R1B against 4.68 fF on
  R0B, and a 0.5 fF capacitor added to R1B of the schematic moved the mean by +42 mV. Two
  couplings were unequal too: R1B's metal1 bar ran beside TAIL's (0.19 fF against 0.01 fF
  on R0B), and SAE's metal2 riser passed over R1B's gate contact only (0.27 fF against
  0.16 fF). In copies of the extracted netlist, equalising the SAE coupling moved the tt
  mean by about 17 mV; the output latch's and the bitlines' couplings moved it by less than
  0.5 mV. Fix (layout/sense_amp.tcl): a VSS metal1 shield between R1B's bar and TAIL's,
  a dummy SAE metal2 stub at the riser's mirror position, cut until the couplings matched,
  and dummy metal1 on R1B away from SAE. Extracted: R1B 4.876 fF, R0B 4.822 fF, SAE
  0.362/0.355 fF, TAIL 0.015/0.011 fF. The slice's DRC and LVS pass on all five cells.
- **The balance does not hold the same mean at every corner.** The capacitance step moves
  the mean by about 68 mV/fF at ss and 104 mV/fF at tt. With R1B and R0B equal the mean is
  -5.1 mV at ss (row met) but +12.6 mV at tt, +15.9 at ff, +12.9 at sf and +6.3 at fs
  (`signoff sim signoff/sram.toml offset --corner C --samples 50`). The source of the
  remaining corner dependence was not found; the row is judged at ss, where the
  specification sets the sense margin. abs(mean) + 4 sigma is 124 mV at ss, 148 at tt,
  167 at ff, 152 at sf and 124 at fs: the 4 sigma of the small latch pair alone is over
  120 mV at tt and ff, which only a larger latch pair would cut.
- **Resolve moved a little** (tt 548 -> 518, ss 799 -> 757, ff 428 -> 398, sf 685 -> 639,
  fs 640 -> 615 ps, `signoff sim signoff/sram.toml sa_resolve --corner C`), because both
  edges are now balanced; the read energy rose by about 2.5 fJ at ss.
- **The planted fault of the input pair** (tests/faults/sense_amp_pair.patch: M2 at W 1.2
  against M1 at W 1.0, drawn as 0.6 um fingers) moves the mean at ss from -5.1 to +38.9 mV
  (50 samples, on a patched copy), so the own row sa_offset_mean catches it. The model
  takes the fault's offset from its block run: at tt its nominal offset moves from +12.1 to
  +64.4 mV and its sense margin from 243 to 203 mV (`signoff sim signoff/sram.toml model
  --corner tt`, clean and patched). The model's margin row still holds with the fault, so
  the fault has one [[fault]] entry, on sa_offset_mean.

## The sense margin from the drawn sense amplifier

- **The split at ff no longer covered the drawn sense amplifier's offset.** The own row
  bitline_split_all took its bound (187 mV) from the schematic sense amplifier's offset.
  The drawn one, balanced, gives abs(mean) + 4 sigma + 60 mV of 227.1 mV at ff, 208.2 at tt,
  211.7 at sf, 184.3 at ss and 183.9 at fs (`signoff sim signoff/sram.toml offset --corner C
  --samples 50`), and the read's split at ff was 208 mV. Fix: the replica's RBL load from 70
  to 80 fF, so the wordline stays open longer before SAE, and the row's bound is 228 mV.
  Read bench with 80 fF (`signoff sim signoff/sram.toml read --corner C`): split 365 mV at
  tt, 457 at ss, 239 at ff, 246 at fs; read access 1.72 ns at tt and 2.81 ns at ss; active
  power 0.492 mW at tt against 0.489 at 70 fF.
- The offset and sa_resolve benches load each input with 30 fF, where the drawn bitline
  is about 65 fF (the model bench's bitline block). The model bench's own offset runs on
  C_BL give a sigma of 29.5 mV at tt (12 samples) against 33.9 mV on 30 fF, so the bound
  above is the more cautious one.
- At the crossings of the supply and temperature ranges the split stays short of the
  bound: 191 mV at ff 1.62 V 105 C and 221 mV at fs 1.62 V 105 C (pending).

## Datasheet plots (make plots)

- signoff sim exits 1 when a row misses (the offset's sa_offset_mean did, before the
  balance), so `make plots` does not use its status; each plot script checks the run's own
  output instead (every sample's offset_mv with bracketed and repeat_ok set, the read's
  vectors, all 24 strikes recovered) and stops make on a missing or partial run.
- Reran for its waveforms with `ngspice -b -r`, signoff's read deck used more than one
  thread (1 min 26 s of CPU in 1 min 7 s): the deck has no num_threads setting. `make plots`
  writes `set num_threads=1` into a .spiceinit in that run folder first.
- The read bench runs twice at `--corner tt` (read_access_slow_hot adds 105 C); only the
  tt folder is rerun for the plot.

## The cell at the kit's skewed corners (design review M1, H2, J1, L2, N1-N3)

The kit's sf models have the fast NMOS and the slow PMOS, so the corners first locked (sf
hot, fs cold, both at 1.62 V) never put the weakest pull-up against the strongest
pull-down cold, nor the strongest pull-up against the weakest access device at 1.98 V. With
the corrected corners (sf at 1.62 V, -40 C; fs at 1.98 V, 105 C) the drawn cell of 93cb714
recovered a 30 fC strike in 2.09 ns at sf, lost 3 exempt pairs there, and was never
written at fs. The cell's window has four walls, each at its own point: strike recovery and
the exempt pairs at sf cold, the write at fs hot, read disturb at ff and fs, and the energy
of a flip at tt.

### Sizing table

Each candidate was simulated on a sizing proxy: the drawn cell of 93cb714, extracted, with
its 18 devices re-sized in the netlist and their junction areas and perimeters scaled with
the width, so the wiring stays that of the old drawing. The proxy and its runs were scratch
work (`signoff sim` of each bench at one corner on signoff/sram.toml with the proxy in place
of sccs_cell) and are not committed. Columns:

- strike: snu_recovery's figure at sf, 1.62 V, -40 C (worst of 6 nodes, 2 values, 2 pulse
  shapes).
- -20% C and +20% C: the same strike with every capacitance of the cell 20% lower or higher.
  A cell whose capacitances all scale by k behaves as the nominal cell struck by a pulse
  stretched in time by 1/k at the same peak current, with its recovery time scaled by k, so
  the columns are the nominal cell struck by 37.5 fC (time constants x1.25) with its
  recovery x0.8, and by 25 fC (x0.833) with its recovery x1.2. The nodes carry 12-18 fF
  each at sf cold (a 10 mV step from a source on each node in turn), so 20% is 2.4-3.6 fF.
  A negative capacitor beside each node, tried first, stopped ngspice at the strike
  (timestep too small) from -2.4 fF.
- lost (pairs): dnu's exempt pairs lost and double-node pairs recovered, at sf cold.
- write: the write bench's t_write at fs, 1.98 V, 105 C, in the live column with the write
  driver on the bitline, nominal / skew_write (cell skewed 4 sigma against the write).
- 0-node: the highest 0-node level with the wordline open against precharged bitlines, at
  ff nominal / skew_disturb at ff and fs (cell skewed 4 sigma against read stability); no
  cell flipped.
- The skewed figures of this table were taken before the skew was added to the corner's
  own threshold shift (see Skewed write and read disturb), so they understate the skew;
  the chosen cell's skewed rows were rerun on the redrawn cell below.
- flip: energy of a flip at tt, wordline edge as the drawn row's (0.87 ns 10-90%).
- area: gate area, the sum of W x L over the 18 devices.

| P1-P6 | N1-N6 | N7-N12 | strike | -20% C | +20% C | lost (pairs) | write nom / skew | 0-node ff / skew ff, fs | flip | area |
|---|---|---|---|---|---|---|---|---|---|---|
| 2.7/0.2 | 0.42/0.5 | 0.42/0.25 (93cb714) | 2.09 ns | 2.24 ns | 1.10 ns | 3 (6) | never / 1.03 ns | 557 / not run mV | 278 fJ | 5.13 um2 |
| 2.7/0.2 | 0.42/0.8 | 0.55/0.25 | 0.62 | 0.52 | 0.61 | 0 (9) | 0.74 / 0.56 | 719 / 748, 759 | 263 | 6.08 |
| 2.7/0.4 | 0.42/1.5 | 0.42/0.25 | 0.98 | 1.31 | 0.92 | 2 (10) | 0.72 / 0.58 | 832 / 852, 856 | 205 | 10.89 |
| 2.7/0.3 | 0.42/1.5 | 0.42/0.25 | 0.97 | 1.00 | 0.92 | 0 (12) | 0.75 / 0.60 | 851 / 851, 855 | not run | 9.27 |
| 2.7/0.25 | 0.42/1.0 | 0.55/0.25 | 0.77 | 0.69 | 0.68 | 0 (9) | 0.66 / 0.51 | 766 / 793, 805 | 238 | 7.40 |
| 2.0/0.2 | 0.42/1.0 | 0.55/0.25 | 0.76 | 0.69 | 0.83 | 0 (9) | 0.58 / 0.46 | 768 / 794, 806 | 222 | 5.75 |
| 2.0/0.2 | 0.42/0.8 | 0.55/0.25 | 1.12 | not run | not run | 3 (6) | 0.58 / 0.46 | not run | not run | 5.24 |
| **2.0/0.2** | **0.42/1.2** | **0.55/0.25** | **0.81** | **0.82** | **0.84** | **0 (9)** | **0.58 / 0.47** | **810 / 833, 847** | **224** | **6.25** |

The chosen cell (last row) is the smallest pull-up with a pull-down long enough that the
exempt pairs hold with margin: at L 1.0 the pairs hold, but L 0.9 loses 3 of them at sf
cold, so L 1.2 keeps two steps of margin, and a 2.0/0.2 pull-up gives the fastest write at
fs hot of all the candidates. Its strike on the proxy is 0.79 ns at tt, 0.93 at ss, 0.75 at
ff, 0.81 at sf and 0.90 at fs; dnu recovers 12, 9, 12, 9 and 12 pairs with no exempt pair
lost. Access W 0.45 still writes at fs hot (0.67 ns nominal), so the chosen W 0.55 holds a
margin of about one access-width step against the write driver's pull-down (design review,
N3). The 0-node rises higher than with today's cell (810 against 557 mV at ff) because
the pull-downs are longer, and no cell flips, nominal or skewed, at ff or fs; the
skew_disturb_peak row is a stretch row and stays unmet.

No cell of the table needs a write assist: the chosen cell holds all four walls, so none is
built, and the write at fs hot is met with the full rail.

### The redrawn cell

Each column's NMOS is split into two strips, BL|N7|I1|N1|VSS from the bottom edge and
VSS|N2|I2|N8|BLN down from the top edge, with the PMOS pair I1|P1|VDD|P2|I2 between them in
the n-well. The top half is the bottom half turned 180 degrees, so the BL contacts lie on the
bottom edge and the BLN contacts on the top edge, and the two metal1 connectors to the
bitline stripes are images of each other. Rows are mirrored, so vertical neighbours share
each bitline contact. The wordline moved to metal3: two tracks, symmetric about mid-height,
of which the lower one is tapped from both access-gate poly lines through metal2 risers at
x = 2.8 and 5.2 um, and the upper one is left for the partner row's wordline in the array.
The cell is 8.00 x 7.44 um (59.5 um2 against 75.6 um2 before); signoff's LVS figure,
63.9 um2, counts the half contacts and implant that the mirrored neighbours share. The
least distance between the diffusions of a non-exempt pair is 1.35 um (p+ to p+ between
the PMOS strips; `python3 scripts/separation.py build/layout/sccs_cell.gds`). The slice is
8 x 56.7 um with rows 1 and 3 flipped; its supply straps moved to metal4, because metal3
now carries the wordlines, and metal4 jumpers join each row's untapped track to the
partner row's wordline, so no metal floats.

The untapped track is drawn in the leaf cell unlabelled. The lone cell's extraction keeps
it as a floating net with only capacitors, which neither ngspice nor netgen minds (the cell
passes LVS, and cell_loads and strike run on it).

The cell's loads, from cell_loads on the extracted cell at tt (signoff sim, commit
c573e35), against the drawing of 93cb714:

| figure | redrawn | 93cb714 |
|---|---|---|
| BL, a cell | 2.86 fF | 3.10 fF |
| BLN, a cell | 2.87 fF | 2.92 fF |
| wordline, a cell | 7.10 fF | 6.45 fF |
| BL to wordline | 0.70 fF | 1.09 fF |
| BLN to wordline | 0.73 fF | 0.49 fF |

The wordline load rose with the wider access devices and the metal3 risers. The lone cell
carries its whole bitline contact, which mirrored rows share, so column_stub's bitline loads
(2.87 fF) are slightly high. On the redrawn cell, extracted, the strike recovers in 0.82 ns
at sf cold (0.81 ns on the proxy), dnu keeps its three exempt pairs at sf and ss with 9 pairs
recovered, strike_skew recovers in 0.89 ns at sf, 0.91 ns at ss and 0.88 ns at fs,
skew_write writes at fs in 0.68 ns, and skew_disturb flips nothing at ff and fs (0-node
peak 854 and 804 mV) (signoff sim of each bench at that corner, commit c573e35). The margin
columns rerun on the redrawn cell's extracted netlist (a scratch copy of the strike and dnu
decks with the scaled pulses, same method as the table) give 0.81 ns with 20% less
capacitance and 0.85 ns with 20% more, and dnu at 20% less still keeps the three exempt
pairs with 9 pairs recovered (node capacitance 12.3-18.2 fF at sf cold).

### The replica after the cell

The replica's stacks now copy the cell's access device and pull-down (0.55/0.25 over
0.42/1.2), which carry less current than the old 0.42/0.25 over 0.42/0.5, so the split at
sense enable grew with the same RBL. RWL stays at 18 fF: a quarter of the new wordline
(16 x 7.10 fF) less the stacks' own gates. RBL was set by the read bench at each corner
(signoff sim, commit c573e35 with Crbl edited):

| RBL | ff | tt | fs | sf | ss | ff, 1.62 V, 105 C |
|---|---|---|---|---|---|---|
| 80 fF | 289 mV | 405 mV | 334 mV | 588 mV | 487 mV | 224 mV |
| 88 fF | 317 mV | 446 mV | 367 mV | 622 mV | 515 mV | 264 mV |

88 fF keeps the 228 mV bound at every corner and at the low-supply crossing at ff, and costs
about 40 ps of read access (2.96 ns at ss).

### Each bench at the corrected corners

Every bench of both configurations was run once at the corrected sf and fs corners on the
redrawn cell (`signoff sim` of each bench at that corner, commit c573e35 with RBL at 88 fF;
the read, write and skewed benches at the same commit). The table below gives each
bench's main figure there; the rows bound at other corners are printed for information.

| bench | figure | sf, 1.62 V, -40 C | fs, 1.98 V, 105 C |
|---|---|---|---|
| strike | snu_recovery | 0.82 ns | 0.89 ns |
| dnu | exempt pairs lost (pairs recovered) | 0 (9) | 0 (12) |
| write | write_time | 0.65 ns | 0.58 ns |
| read | read_access, split at SAE | 2.67 ns, 622 mV | 1.59 ns, 367 mV |
| pattern | wrong bits | 0 | 0 |
| wake | wake_time | 22.8 ns | 21.7 ns |
| setup_hold | wrong bits (row at ss and ff) | 0 | 0 |
| power | active power (row at tt: 0.438 mW) | 0.335 mW | 0.583 mW |
| leak | PD-high current (row at ff) | 0.0063 uA | 0.29 uA |
| strike_skew | recovery | 0.89 ns | 0.88 ns |
| skew_write | write time, cells written | 0.76 ns, 2 | 0.68 ns, 2 |
| skew_disturb | flips, 0-node peak | 0, 494 mV | 0, 804 mV |
| offset | mean, sigma (row at ss) | 2.5, 32.5 mV | 14.3, 35.8 mV |
| sa_resolve | SAE to Q (pending) | 654 ps | 484 ps |
| wd_drive | wd_fall | 352 ps | 256 ps |
| clamp | clamp_holds_wl | 39 mV | 150 mV |
| header | ramp, IR drop at 0.5 mA | 1.05 ns, 14.2 mV | 0.58 ns, 9.4 mV |
| seq | errors | 0 | 0 |
| model | read access against transistors, sense margin | 5.9%, 627 mV | 3.2%, 319 mV |
| slice_precharge, slice_read (slice) | restore, WL to Q | 1.66 ns, 0.74 ns | 0.91 ns, 0.60 ns |

Only sa_resolve misses, as at the other corners (pending). The leak bench at sf prints
6.3 nA, which `signoff sim` declines to judge against the 10 uA row ("seems not to be
printed in uA"); pd_leakage is bound at ff only, where the current is 0.3 uA, so nothing
gates on it.

### Crossings at the corrected corners

Each block's shortest bench ran once at the crossings that the corrected corners leave out
(`make crossings` points, run in parallel by the same `signoff sim` commands, commit
c573e35 with RBL at 88 fF): ff at 1.62 V, 105 C; ss at 1.98 V, -40 C; sf at 1.98 V, -40 C
and at 1.62 V, 105 C; fs at 1.62 V, 105 C, at 1.98 V, -40 C and at 1.62 V, -40 C. The
points that left the corners are sf at 1.62 V, 105 C and fs at 1.62 V, -40 C.

| block, bench | ff 1.62 V 105 C | ss 1.98 V -40 C | sf 1.98 V -40 C | sf 1.62 V 105 C | fs 1.62 V 105 C | fs 1.98 V -40 C | fs 1.62 V -40 C |
|---|---|---|---|---|---|---|---|
| cell, strike (ns) | 1.09 | 0.59 | 0.50 | 1.19 | 1.36 | 0.55 | 0.86 |
| array, read access (ns) | 1.86 | 1.83 | 1.62 | 2.30 | 2.24 | 1.46 | 2.29 |
| array, split at SAE (mV, row 228) | 264 | 624 | 688 | 467 | 303 | 398 | 330 |
| array, write (ns) | 0.62 | 0.51 | 0.43 | 0.64 | 0.81 | 0.50 | 0.71 |
| sense amplifier, resolve (ps, row 500) | **534** | 492 | 419 | **639** | **662** | 414 | **615** |
| write driver, fall (ps) | 288 | 251 | 227 | 337 | 338 | 219 | 317 |
| precharge, restore (ns) | 1.02 | 1.19 | 1.20 | 1.34 | 1.07 | 0.91 | 1.14 |
| header ramp (ns), clamp (mV), wake_seq errors | 0.75, 94, 0 | 0.76, 69, 0 | 0.68, 58, 0 | 0.96, 84, 0 | 0.88, 121, 0 | 0.62, 83, 0 | 0.99, 62, 0 |

The cell writes at every crossing, so the old crossing fs, 1.98 V, 105 C, where the first
cell was never written, is now the fs corner and met there. The split at SAE held its bound
at both low-supply crossings only after RBL went from 80 to 88 fF (224 mV at ff, 1.62 V, 105 C
with 80 fF). The offset measured at those two points (`signoff sim` of offset with
`--at vdd=1.62`, 50 samples) gives a sense margin of abs(mean) + 4 sigma + 60 mV = 208.3 mV
at ff (mean 11.6, sigma 34.2 mV) and 194.7 mV at fs (8.9, 31.5 mV), under the split, so the
case is kept as the row bitline_split_low_supply. The sense amplifier's resolve misses
where it misses at the corners (pending).

## The write's energy: a sharp wordline and the power row's attempts (design review H1, H7, H9, J4, J5, L1, M3-M5, N2)

Figures in this section are `signoff sim signoff/sram.toml BENCH --corner C` on main at
the commits named, unless a note says otherwise.

### The power bench at the row's worst data

The power bench now starts the live row at 0xAAAA, the complement of its first write, so
each of its four measured writes flips all 16 bits, and its stub columns carry the cell's
full-swing bitline load, 3.03 fF a cell against 2.87 fF for a read's 0.3 V swing (bench
cell_loads at tt; 3.14 and 2.98 fF at ss, 2.90 and 2.76 fF at ff). The write, pattern,
setup_hold and wake benches take the full-swing load too, which is right for their writes
and conservative for their reads; read and leak keep the read's value. Every block's
supply pin sits on its own 0 V source in sccs_sram16x16_live and column_stub, and the bench
prints each block's energy a write and a read, averaged over the four of each, beside the
row. The blocks add up to the supply's total (the bench prints both), and the sources
alone leave the figure as it was (0.4301 mW before and after on the same netlist).

The design of adee9f8, run on this bench with its own ctrl and replica (a scratch
worktree), draws 0.457 mW, against 0.438 mW on the old bench with 56 of 64 bit-writes
flipping and the read's stub loads.

### Sharp wordline, replica and sense enable

**The wordline driver took 0.87 ns 10-90%.** Its 2 um PMOS hung straight off the row's
NAND. The row is now a select gate (NOR of the predecodes, NAND with WLEN) and a taper of
two inverters into the driver (dec_row_gate, its own cell, so that the replica can
instantiate it), which keeps WLEN's load at 17 small gates. A 7 um PMOS, sized in a
scratch deck of the row with 16 x 7.10 fF on its wordline, gave 0.20 ns there but 0.31 ns
in the write bench (`write.wl_rise_ps`, a figure added for this, at 8108c29).
Cause: a write turns on all six access devices of each cell on the row, three of them from
the low bitline, so the wordline carries about 170 fF then, against the 7.10 fF a cell
that cell_loads measures with the bitlines high. Fix: PMOS 12 um, 0.20 ns at tt, 0.30 ns at
ss, 0.31 ns at sf and 0.17 ns at ff and fs (7a31c68). A row of the project's own, wl_rise,
holds it under 350 ps at every corner.

**The replica lost its lead once its wordline followed WLEN.** The replica's wordline now
goes through dec_row_gate, selected on reads by WEL, and a quarter-size driver into a
quarter of a wordline's load, so it rises and falls with WLEN as the rows do (design review
J4, M4). Before, RWLEN led the wordline by about 180 ps. With the sharp wordline and no
lead, sense enable came 485 ps after the wordline's 50% point and the split at SAE was
820-1145 mV over the corners (67d6920). RBL at 20 fF still gave 678 mV at tt, because the
trip inverter, the NAND and SAE's driver took 300 ps after RBL had crossed. Fix: SAE is
one stage from RBL, the replica's trip inverter (PMOS 12, NMOS 3 um) driving the 16 sense
amplifiers itself, and a light second inverter on RBL gives RDONE, which ends the
wordlines through WLEN. The split at SAE is 343-447 mV over the corners and 271 mV at fs,
1.62 V, 105 C (bitline_split_low_supply's bound is 228 mV), 379 mV at tt, with RBL's own
capacitor at 4 fF (452852d; 10 fF gave 379-488 and 298 mV at 7a31c68). SAE no
longer waits for ACT: it falls when PRE_B restores RBL, about 0.5 ns after ACT, with Q
held by the output latch. The read access fell from 2.96 to 2.09 ns at ss.

**The sharp wordline lengthened the read's discharge after SAE.** The low bitline kept
falling at full cell current for the 190-250 ps that WLEN takes through the row's four
stages, so it reached 0.95 V at tt where the old, slow wordline left it at 1.55 V at ff;
the read's precharge rose from 0.86 to 1.35 pJ (15 stub columns). The taper and the
driver's NMOS were skewed for the fall (WLEN to WL fall 230 to 191 ps), which took
0.09 pJ off the read's precharge and gave it back in the decoder. An RDONE inverter with a
high trip point (PMOS 4 um over an NMOS at L 0.5) fired 77 ps ahead of SAE in a scratch run
at tt, but its gate slowed RBL, so the split rose 16 mV and the low line ended only 60 mV
higher; it was not taken.

**CLAMP rose in 3.8 ns at ss.** The 16 clamps, sized against the 12 um driver at fs,
1.98 V, 105 C (16 um each: 191 mV on the wordline against the 300 mV row, 14 um gave
225 mV and 12 um 269 mV in a scratch sweep), carry 256 um of gate on wake_seq's flop, and
SLEEP reached 90% only 0.25 ns before the next clock edge in the seq bench. Fix: CLAMP
goes through a kit buf_8 on VDD to the clamps and ctrl; it now rises in about 1 ns at ss,
with 4.3 ns of SLEEP margin. The clamp bench now instantiates row_decoder itself, selected
with WLEN high, on a wordline of 16 extracted cells, and prints the wordline's rise once
CLAMP falls.

**Twenty-five ngspice runs at once were killed for memory.** Each array run holds about
1.9 GB, so a read and a write bench at every corner with three other benches overran the
machine's 23 GB. Runs while designing are now held to six at once.

signoff assembles dec_row_gate once for row_decoder and once for the replica, so every
array run logs "redefinition of .subckt dec_row_gate, ignored". The two copies are the same
file, so nothing is lost.

### The power row's three attempts

Each attempt is the power bench at tt on the design named, every bit flipping; energy in
pJ a write and a read. The aims are the architecture's, scaled to 15 columns for the stub
rows and to one column for the live column's slice, whose precharge, write driver and
sense amplifier share one supply pin.

| block | adee9f8 write / read | attempt 1 | attempt 2 | attempt 3 | aim |
|---|---|---|---|---|---|
| cells | 3.93 / 0.00 | 2.39 / 0.00 | 2.40 / 0.00 | 2.13 / 0.00 | 3.60 / 0.00 |
| precharges, 15 stub columns | 3.01 / 0.86 | 3.01 / 1.35 | 3.00 / 1.26 | 3.01 / 1.31 | 2.63 / 0.61 |
| write drivers, 15 stub columns | 2.57 / 0.16 | 2.31 / 0.18 | 2.34 / 0.17 | 2.45 / 0.02 | 2.81 / 0.09 |
| sense amplifiers, 15 stub columns | 0.01 / 1.91 | 0.01 / 1.85 | 0.01 / 1.83 | 0.01 / 1.83 | 0.01 / 1.97 |
| live column's slice periphery | 0.37 / 0.19 | 0.35 / 0.24 | 0.35 / 0.23 | 0.36 / 0.22 | 0.36 / 0.18 |
| ctrl | 1.94 / 1.75 | 1.93 / 1.18 | 1.94 / 1.18 | 2.10 / 0.94 | 1.70 / 1.60 |
| row decoder | 0.57 / 0.37 | 0.65 / 0.54 | 0.68 / 0.57 | 0.74 / 0.63 | 0.60 / 0.60 |
| replica | 0.00 / 0.51 | 0.01 / 0.85 | 0.01 / 0.87 | 0.01 / 0.88 | 0.00 / 0.20 |
| wake_seq | 0.06 / 0.06 | 0.06 / 0.06 | 0.06 / 0.06 | 0.06 / 0.06 | 0.06 / 0.06 |
| total | 12.46 / 5.83 | 10.71 / 6.24 | 10.80 / 6.17 | 10.86 / 5.90 | 11.8 / 5.3 |
| active power | 0.457 mW | 0.424 mW | 0.424 mW | 0.419 mW | 0.43 mW |

1. Attempt 1, the sharp wordline (7 um driver behind the taper), the replica's wordline
   through the rows' gate and SAE one stage from RBL (75d9a7f, 8108c29 with the power
   bench merged): 0.424 mW. The cells' share fell by 1.5 pJ a write, as the write's contention
   ended sooner. SAE's drive moved from ctrl to the replica, so the read's ctrl and
   replica together fell from 2.26 to 2.03 pJ, while the read's precharge rose by 0.49 pJ
   (previous note).
2. Attempt 2, the taper and driver skewed for the wordline's fall and the replica's
   pull-up at three times its width (a scratch state of the working tree after the merge):
   0.424 mW. The read's precharge fell by 0.09 pJ and the decoder and replica took it back.
3. Attempt 3, the 12 um driver (the in-situ 0.2 ns edge), the clamps at 16 um behind a
   buf_8, the D latches transparent only while WE is high, and RBL at 4 fF (452852d):
   0.419 mW. The cells fell by 0.27 pJ more, and the write drivers' read
   share went (their D inputs no longer follow the bus on reads). On this bench's data the
   D latches move their toggles from the reads to the writes, because DL now goes from one
   written word to the next: ctrl lost 0.24 pJ a read and gained 0.17 pJ a write.

The row is unmet after the three attempts: 16.76 pJ a pair against 14.0 pJ. What bounds
each block that is over its aim:

- Precharges, writes: a write swings one bitline of every column fully, 0.20 pJ a column
  on the drawn bitline of about 62 fF (15 x 3.03 fF of cells and the periphery).
- Precharges, reads: the low bitline ends about 0.85 V down at tt, the split at SAE
  (379 mV, held at 228 mV at fs, 1.62 V, 105 C, by the replica's spread over the
  corners) plus what the cells discharge while the wordline closes through the row's four
  stages after WLEN.
- ctrl, writes: the enables of the drawn column periphery, WDEN into 16 write drivers
  (0.47 pJ) and PRE_B into 16 precharges (0.41 pJ), the D latches as the bus moves
  (0.29 pJ) and the write pulse's delay chain (0.21 pJ) (a scratch split of ctrl's
  supply in the power deck of attempt 1).
- Row decoder: a 12 um driver and its taper on a wordline of about 170 fF in a write and
  120 fF in a read.
- Replica: it now drives SAE (16 sense amplifiers and the line, about 0.48 pJ of its
  0.88 pJ); with ctrl, the read's control costs 1.82 pJ against the aims' 1.80 pJ.

The aims add up to 17.1 pJ a pair (0.43 mW), over the limit by themselves. Of the levers
the architecture names, the write assist and bitlines of 50 fF are not built. The assist
would take the cells from 2.13 pJ a write to about 1.0 pJ (the architecture's 1.3-1.5 pJ
at the old edge), and 50 fF against about 62 fF would take about 0.9 pJ a pair off the
precharges; with both the pair comes to about 14.8 pJ (0.37 mW), still over the limit.

### Crossings after the re-timed read

The blocks that changed (row decoder, clamp, replica, ctrl, the CLAMP buffer) ran their
benches once at the `make crossings` points (`signoff sim` of read, write, clamp and seq at
each point, commit 452852d). Every row held.

| bench | ff 1.62 V 105 C | ss 1.98 V -40 C | sf 1.98 V -40 C | sf 1.62 V 105 C | fs 1.62 V 105 C | fs 1.98 V -40 C | fs 1.62 V -40 C |
|---|---|---|---|---|---|---|---|
| read access (ns) | 1.42 | 1.29 | 1.13 | 1.67 | 1.70 | 1.09 | 1.68 |
| split at SAE (mV, row 228) | 319 | 441 | 499 | 378 | 271 | 377 | 306 |
| write (ns) | 0.28 | 0.22 | 0.19 | 0.30 | 0.37 | 0.21 | 0.30 |
| wordline rise, 10-90% (ps, row 350) | 210 | 193 | 199 | 256 | 212 | 156 | 215 |
| clamp (mV, row 300) | 126 | 103 | 94 | 107 | 148 | 127 | 88 |
| wake_seq errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

## The replica's wordline at its trip

**Ending the replica's wordline at its trip does not keep RBL off ground.** The read of
the power and read benches at tt (main at c23a410, a scratch copy of `signoff sim
signoff/sram.toml read --corner tt` with measures added) shows RBL from its trip to ground
in about 80 ps: RDONE rises at 65.92 ns, SAE at 65.97 ns, RBL is at 0.13 V at 66.00 ns and
at -0.12 V when the replica's wordline falls (66.18 ns), and it reaches -0.24 V as that
wordline's fall couples through the 16 access gates. RBL is about 30 fF, most of it the
SAE driver's 15 um of gate, so its restore costs at most 0.11 pJ of the replica's 0.86 pJ a
read. Two ways of ending the wordline sooner were run on the same scratch copy:

| replica wordline | wordline 50% after RDONE | RBL lowest | split at SAE | replica a read |
|---|---|---|---|---|
| through the rows' gate from WLEN (as built) | 255 ps | -0.24 V | 379 mV | 0.86 pJ |
| the gate's second select input on RDONE | 211 ps | -0.23 V | 378 mV | 0.88 pJ |
| a NOR driver on RDONE (two 6 um PMOS in series, a 1.5 um NMOS to ground) | 112 ps | -0.16 V | 399 mV | 0.91 pJ |

Neither was taken: each cost energy. The NOR driver's series pull-up slowed the replica's
wordline, so SAE fired 9 ps later and the split grew by 20 mV. With a supply source on the SAE driver alone (same copy), the driver
draws 0.47 pJ a read, charging the SAE line of the 16 sense amplifiers and its crowbar
while RBL slews through its threshold, and the RDONE inverter 0.04 pJ. The replica now
does what ctrl's SAE chain did, so the two are judged together: 1.82 pJ a read against
the aims' 1.80 pJ. A lighter RBL (a small inverter on RBL and a two-stage SAE driver,
fewer stacks) would cut the crowbar and about 0.06 pJ of RBL's restore, at two stages of
delay that the stacks must win back; it is not built.

RBL's own load moves the split little: at ff, RBL's capacitor from 4 fF to 0.01 fF took the
split at SAE from 404 to 387 mV (scratch copy of `signoff sim signoff/sram.toml read
--corner ff`).

## The wake from a free rail, and READY

The wake, leak, seq and header testbenches used to hold VDDP at 0 V with an ideal switch
during each sleep (design review H8). No element now touches the rail in any of them. The
sleep's start state is set by .ic and the transient starts from an operating point without
uic, which holds the .ic nodes and settles every other node at that state, with the header
off and the periphery free.

The wake testbench starts asleep. wake_seq's flops hold p1 = 1, READY = 0 and CLAMP = 1
(.ic on the dfxtp_1 latch nodes of yosys's instances x_6_, x_7_ and x_8_), the live row holds
0x5555 and every column's Q latch holds the complement. Edge k is the first edge (5 ns) and
carries a write of 0xAAAA to row 15 on the bus, edge k+1 reads row 15, and the run ends at
edge k+2 (45 ns). The deck runs tran twice from .control (alterparam of vddp_start, then
reset), writing one waveform file for each start:

- collapsed: VDDP and every node of the periphery at 0 V, where no latch holds a state.
- partial: VDDP at 0.6 V, with ctrl's latches in the states that would start that write at
  the waking edge (WE, A[3:0] = 15 and D[15:0] = 0xAAAA latched, the clock gate's latch
  enabled with ENL high, DONEL clear). 0.6 V is the lowest level in 0.1 V steps at which
  ctrl_inv1, the gate of ctrl's latches, swings within 3% of both rails with a peak gain of
  6 or more at all five corners (scratch DC sweeps of the inverter). At 0.5 V its low output
  stays at 0.34 V at fs, and at 0.4 V its gain there is 0.2, so below 0.6 V the latches hold
  no clean state and the 0 V start stands for them.

scripts/wake_time.py judges each start and prints t_wake_ns as the worse of the two. It also
prints ready_errors, one count for READY high anywhere from edge k to edge k+1 and one for
READY not high from the moment the read's Q is valid to the run's end. The project row
wake_ready holds ready_errors at 0 at every corner (design review H3). A start whose VDDP
moved by more than 0.1 V before edge k is not judged, and a run whose log shows an ignored
.ic fails, because ngspice drops an .ic on a missing node with only a warning.

The table below gives the wake time of each start (`signoff sim signoff/sram.toml wake
--corner C -j 1`, branch wake-ready, deck of commit d57e906). ready_errors was 0 at every
corner.

| corner | from 0 V (ns) | from 0.6 V, latches set (ns) | t_wake_ns |
|---|---|---|---|
| tt | 21.438 | 21.446 | 21.446 |
| ss, -40 C | 22.190 | 22.207 | 22.207 |
| ss, 105 C (wake_time_slow_hot) | 22.107 | 22.111 | 22.111 |
| ff | 21.081 | 21.113 | 21.113 |
| sf | 21.884 | 21.937 | 21.937 |
| fs | 21.291 | 21.293 | 21.293 |

The switch-held bench gave 22.21 ns at ss and 22.11 ns at ss, 105 C (CI's run at 7280d30).
The start from 0.6 V is the slower by 2 to 53 ps, because there every Q starts at the
complement and must flip one way or the other, while the ramp from 0 V leaves all sixteen
high (below) and only the bits that read 0 move. Each
run took 96 to 117 s on one thread (199 s for one at sf while other runs shared the
machine), against 118 s on average for the switch-held bench in CI.

In the start from 0 V, ctrl's chains come up for about a nanosecond in the states their
inputs at 0 V give, before CLAMP's reset reaches them through the clock gate. In a scratch
rerun of the tt deck with those nodes saved, PRE_B rose to 1.70 V, WDEN to 0.67 V, ACT to
0.63 V and SAE to 1.02 V while VDDP ramped, and every Q went high. The clamps held WL15 at
3 mV, so the cells were not touched, and the read at edge k+1 returned the word. From
0.6 V the same nodes stayed under 0.22 V. CLAMP pulled ENL from its set 0.6 V to ground
within 50 ps, and the clock gate's latch kept ix = 0 until the ramp, because at 0.6 V its
transmission gate cannot overwrite it before edge k. Once VDDP rose with CLK high, the latch
took ix = 1 through its feedback from ENL. The start therefore holds the state it names up
to the waking edge.

The ready_early fault (READY released at the sampling edge) was checked on a patched copy
of d57e906 with wake_seq synthesised again. The wake testbench at tt gave ready_errors = 1
for each start and the row wake_ready missed, while wake_time still met (21.44 ns). Its
[[fault]] entry stays on logic_bench, which signoff reruns without a netlist build and
which failed 144 of 1,029 checks on the same copy.

The leak testbench now starts from VDDP at 0 V by .ic with wake_seq asleep, and averages the
supply from 60 to 120 ns while the header's leakage charges the free rail, so the header
sees nearly its full drain voltage and its figure is the upper bound of the settled one.
i_pd_ua at ff rose from 0.3046 uA (`signoff sim` at c23a410, switch released at 40 ns) to
0.3193 uA (d57e906). In scratch reruns of both decks with each block's source measured, the
header's VDD pin gave 70.5 nA against 62.3 nA, because VDDP now sits at 3-5 mV over the
window against 31-40 mV after the switch let go, and the live cells gave 31.2 against
27.9 nA. VDDP reached 4.7 mV at 120 ns.

The seq testbench starts asleep by .ic with VDDP at 0 V, so its first wake (50 ns) ramps
VDDP from 0 V, and the later sleeps let VDDP fall through its 100 kOhm load. Its figures
moved only where the switch had acted: CLK rise to SLEEP fall is up to 26 ps shorter, as
the wake at 190 ns now starts from a partly collapsed rail, and SLEEP reaches 90% 0.5 ns
sooner at ss and sf, where the switch had pulled VDDP down against the header's gate while
SLEEP rose. The header testbench takes its off leakage from 1 to 5 ns, before SLEEP falls,
with VDDP free from 0 V (72 nA at ff against 73 nA with the switch).

No design failure was met. Every row held at every corner on the first run of each
testbench.

## The sense amplifier redrawn

The latch NMOS M3 and M4 are now W 6 at L 0.15, four 1.5 um fingers a device, which doubles
their gate area against the old W 1.5 at L 0.3. The input pair and the tail are W 2, two 1 um
fingers each. Q is the output latch's own node: R1B pulls it up through M25 (W 1.26) and S0
pulls it down through M15 (W 0.84). Each keeper NMOS stands in series with a release device
gated by its side's latch node (M27 on R1B, M28 on R0B), so the direct pull-up never fights
the keeper. The Q buffer is gone, which takes one stage out of both edges. The cell is
8.0 x 13.65 um (109.2 um2, against 8.0 x 12.1 um), and the column slice grows by the same
1.55 um. Q leaves the cell on metal3 at the column's centre, where it passes R1B and R0B
alike, and the slice's Q port is now that metal3. The reasons for each size and the
alternatives tried stand beside the devices in xschem/sense_amp.sch.

The sizes were chosen on scratch copies of the sa_resolve and offset decks, with each finger
a separate device and the old cell's wiring on the latch nodes. With the W 6 latch and the
Q buffer kept, the resolve was still 612 ps at ss, so Q is taken from the latch node. The
alternatives beside the devices were measured on the extracted cell of 6adad94 with one size
changed in a copy of its netlist.

### Figures of each attempt

Every figure below comes from the extracted cell on the drawn column's load (the benches as
of c23a410). The commands are `signoff sim signoff/sram.toml sa_resolve --corner C`
(t_resolve_ps, e_read_fj), `signoff sim signoff/sram.toml offset --corner C --samples 50 -j 3`
(mean and sigma of offset_mv) and `signoff sim signoff/slice.toml slice_read --corner C`
(slice_wl_to_q), each run on the commit named in the column heading.

| figure | before (c23a410) | first cut (68fc3fb) | balanced (6adad94) |
|---|---|---|---|
| resolve tt / ss / ff / sf / fs (ps) | 518 / 757 / 398 / 654 / 484 | 291 / 460 / 220 / 421 / 264 | 297 / 471 / 226 / 439 / 270 |
| energy a read, tt / ss (fJ) | 146.7 / 112.6 | 194.5 / 152.3 | 196.0 / 153.5 |
| offset mean, sigma at ss (mV) | -4.9, 29.9 | -13.5, 15.3 | -3.3, 15.3 |
| offset mean, sigma at tt (mV) | +12.8, 34.0 | -14.9, 17.1 | +0.2, 17.1 |
| offset mean, sigma at ff (mV) | +16.1, 38.0 | -20.4, 18.7 | -0.2, 18.8 |
| offset mean, sigma at sf (mV) | +2.6, 32.6 | -15.0, 16.3 | -1.6, 16.3 |
| offset mean, sigma at fs (mV) | +14.5, 36.0 | -15.1, 17.9 | +1.4, 17.9 |
| abs(mean) + 4 sigma + 60 mV, tt / ss / ff / sf / fs | 209 / 185 / 228 / 193 / 218 | 143 / 135 / 155 / 140 / 147 | 129 / 125 / 135 / 127 / 133 |
| slice_wl_to_q tt / ss / ff / sf / fs (ns) | 0.847 at ss (CI 7280d30) | 0.452 / 0.597 / 0.388 / 0.538 / 0.428 | 0.455 / 0.603 / 0.390 / 0.543 / 0.432 |

**The first cut met the resolve and missed the offset's mean.** sa_resolve held 500 ps at
every corner, but the mean was -13.5 mV at ss against +-10 (and -20.4 mV at ff). Cause: R0B
carried 0.26 fF more than R1B, mostly from Q's wiring in the output latch (0.77 fF to R0B
against 0.45 fF to R1B, where R0B's gate line and metal2 riser run beside Q's lines), and TAIL's
metal1 bar coupled 0.11 fF to R1B's bar only. In copies of the extracted netlist, 0.3 fF
added from R1B to VSS moved the mean by +8 mV at ss (24 samples), about 25 mV a fF. Moving
Q's metal2 jog off R0B's line changed the coupling by 0.005 fF only. Fix (6adad94): a VSS
metal1 shield 0.14 um below R1B's bar, which also stands between it and TAIL's bar, and two
VSS metal2 stubs that mirror the VSS strap and D over R1B's gate contact. Extracted
(`signoff extract signoff/sram.toml sense_amp`), R1B carries 5.86 fF and R0B 5.79 fF, and the
mean lies within 3.3 mV of zero at every corner. The shield's capacitance costs 11 ps of the
resolve at ss, which still meets 500 ps, so no third attempt was made.

**The read costs a third more energy.** The amplifier draws 196 fJ a read at tt against
147 fJ before, because every latch node swings rail to rail and the latch's gate area has
doubled. At tt the precharge devices put back 56 fC after each read and the evaluation draws
42 fC (read of 0) or 63 fC (read of 1, with Q's 10 fF). Scaled by that ratio, the power
bench's 1.83 pJ for the sense amplifiers of 15 columns becomes about 2.6 pJ for 16, against the
aim of 2.1 pJ. That is an estimate, because the power bench was not run. A W 4.8 latch would
save 9 fJ and W 4 would save 15 fJ, with sigma 17.2 mV instead of 15.3 mV at ss for W 4.8.
Neither reaches the aim.

**Outside the locked corners** (commit 46f2bb2, the layout of 6adad94), the resolve is
462 ps at ss 105 C, 316 ps at ff 1.62 V 105 C and 385 ps at fs 1.62 V 105 C. The offset's
mean and sigma are -0.7 and 17.6 mV at ff 1.62 V 105 C, and +0.6 and 16.4 mV at fs 1.62 V
105 C, so the sense margin there is 131 and 126 mV (`--at vdd=1.62 --at temp=105`).

**The planted fault** (tests/faults/sense_amp_pair.patch, M2 at W 2.4 with its fingers
1.2 um wide and its gates lengthened with them, against M1 at W 2.0) moves the mean at ss
from -3.3 to +56.4 mV (50 samples, on patched copies of 6adad94 and 0cb18cb), so the own row
sa_offset_mean catches it. The patched layout breaks poly.2 where the lengthened gates come
within 0.14 um of the latch's, and still matches its patched schematic.

`signoff run signoff/slice.toml -j 3` at 46f2bb2 passes (DRC and LVS of the five cells, every
spec row, both faults). Of the array's benches only the read ran on the new cell
(`signoff sim signoff/sram.toml read --corner tt -j 1` at c9a99d3): read access 1.21 ns
(1.23 ns at 105 C), split at SAE 403 mV (359 mV at 1.62 V), no read errors and a bitline
droop of -25 mV. The model bench, the power bench and the other array benches were not run.

## The read's split against the new sense margin

The redrawn sense amplifier's largest sense margin is 135.4 mV (ff), so the rows
bitline_split_all and bitline_split_low_supply now hold the split at 136 mV instead of 228.
On the merged design (commit af723cb, `signoff sim signoff/sram.toml read --corner C`) the
split at SAE is 403 mV at tt, 403 at ss, 434 at ff,
481 at sf and 369 at fs, and 343 and 287 mV at ff and fs at 1.62 V. It grew by 24-34 mV
against the old amplifier, because the tail at W 2 loads SAE more. The read access is
1.21 ns at tt and 1.87 ns at ss.

With 150 mV of room at its lowest point, the replica could fire SAE sooner and save the
read's precharge some swing. Scratch copies of those read decks and of the power deck at tt
tried two ways:

| replica | split tt / ff / fs 1.62 V (mV) | precharge a read, 15 columns | replica a read | active power |
|---|---|---|---|---|
| 16 stacks, SAE one stage from RBL (as built) | 403 / 434 / 287 | 1.28 pJ | 0.98 pJ | 0.446 mW |
| 32 stacks, the replica's wordline load less their gates | 326 / 355 / 225 | 1.20 pJ | 1.02 pJ | 0.445 mW |
| 16 stacks, SAE through three inverters (2.52/0.63, 2/4, 24/6 um) | 374 / 398 / 263 | 1.20 pJ | 1.11 pJ | 0.447 mW |

Neither was taken. The split falls slowly with the stacks, because RBL already falls from
90% to 50% of VDD in 47 ps at tt and most of the 177 ps from the wordline's 50% point to
SAE's is the SAE driver's edge into the 16 amplifiers. The three-inverter driver sharpens
that edge (41 ps from 10% to 50% against 100 ps) but adds its two stages back. In both, the
replica's own energy takes back what the precharge saves. Most of the read's precharge is
spent after SAE, while the wordline closes through WLEN and the row's four stages.

## The live row on the shipped column's load

**wl_rise misses at ss and sf on the shipped column's wordline load.** The array
testbenches' stub columns (column_stub) carry the live row's cell as the leaf cell. The
shipped column puts rows 12-15 in the drawn column slice, where each wordline also runs on
its partner row's second metal3 track through the metal4 jumpers, so its live row is
heavier. A copy of commit 6b122fd with column_stub made like the shipped column's slice
gave the figures in the datasheet (section 4): the wordline's rise missed wl_rise's 350 ps
at ss and sf, and the split at sense enable fell by a fifth to a quarter but kept its rows.
Cause: cell_loads and column_stub take the wordline's load from the leaf cell, whose
wordline carries neither the partner track nor the jumpers (design review J4 left the
untapped track's load to the drawn array). Fix: not made yet; the stub columns are to load
the live row as shipped, then the row driver or the slice's wordline wiring is to take the
rise back under 350 ps (pending, wl_rise_shipped_load).
