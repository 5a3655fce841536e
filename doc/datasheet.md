# sccs_sram16x16: 16 x 16 soft-error-hardened SRAM macro, SKY130

## 1 Description

sccs_sram16x16 is a synchronous 16-word by 16-bit SRAM hard macro for the SKY130 process
(sky130A, nfet_01v8 and pfet_01v8). Every bit is an 18-transistor Sextuple Cross-Coupled
(SCCS) cell, which recovers from a 30 fC strike on any one of its six storage nodes. The
array, the wordline clamps and the wake-up sequencer are on the always-on supply VDD. The
rest of the periphery is on VDDP, an internal rail behind a PMOS header, and is switched off
in power-down while the array keeps its data. The macro runs from one supply of 1.62 to
1.98 V between -40 and 105 C.

The block diagram below shows the signal flow. Control and address enter ctrl, whose
self-timed phases drive the row decoder and the sixteen columns, and a replica column ends
each read.

```
 CLK PD ──► wake_seq (kit cells, VDD) ──► READY
               │ EN    │ SLEEP (1 = header off) ─► pd_header ─► VDDP
               │       └ CLAMP (1 = WL held low, ctrl reset) ─► wl_clamp x16, ctrl
 A[3:0] WE ─► ctrl (latches, clock gate, access timing, VDDP, reset by CLAMP)
 D[15:0] ─►   │ PRE_B  WLEN  WDEN ──► replica column ─► SAE, RDONE (the read WL's end)
              ▼
        row_decoder (NAND-NOR + inverter drivers) ─► WL[15:0]
              │                 ┌──────── array 16 x 16 sccs_cell (VDD) ────────┐
              │                 │ BL/BLN per column: precharge, write_driver,   │
              │                 │ sense_amp + output latch ─► Q[15:0]            │
              └─────────────────┴───────────────────────────────────────────────┘
```

The cell, the precharge, the write driver and the sense amplifier are drawn, and a
four-cell column slice abuts them. ctrl, the row decoder, the replica, the header, the
clamps and wake_seq are schematic (wake_seq is synthesised to sky130_fd_sc_hd cells). The
macro has no Liberty view and is characterised on transistor testbenches only.

## 2 Pins

The macro has the pins listed below. VDDP is internal and is not a pin.

| pin | direction | domain | function |
|---|---|---|---|
| CLK | input | VDD and VDDP | clock, every input is sampled at its rising edge |
| PD | input | VDD | power-down request, sampled by wake_seq (1 = sleep) |
| WE | input | VDDP | 1 writes D to word A, 0 reads word A to Q |
| A[3:0] | input | VDDP | word address |
| D[15:0] | input | VDDP | write data |
| Q[15:0] | output | VDDP | read data, held until the next read, characterised with 10 fF |
| READY | output | VDD | awake status with a fixed one-cycle wake latency: low through the cycle of the edge that samples PD low, high from the next edge on, which is already an access. Q is invalid while it is low |
| VDD | supply | | 1.62 to 1.98 V, always on |
| VSS | ground | | |

Every input of the VDDP domain meets only a transistor gate, so the bus may stay driven
high while VDDP is off. The leak testbench holds it high in sleep and counts the inputs'
current (69 pA each at ff, 105 C, design notes).

## 3 Timing

### 3.1 Access cycle

A, D, WE and PD are sampled at the rising edge of CLK with a setup time of 1 ns and a
hold time of 0.5 ns. At an edge where the macro is awake, WE = 1 writes D to word A and
WE = 0 reads word A to Q, which holds its value until the next read. There is no chip
select. Every awake edge is an access, so an idle bus must hold WE low. The testbenches
run the macro at 50 MHz, and no other clock frequency is characterised.

Within a cycle, the rising edge closes ctrl's input latches and clock gate and turns the
precharge off. WLEN then opens the selected wordline through the row's gate, a taper and a
12 um driver (0.2 ns 10-90% at tt on the testbenches' lighter live row, section 4), and a
replica wordline through a copy of the same gate. A replica bitline, discharged by the same
stacks as a cell, falls with it and drives SAE in one stage, and the wordline ends from the
same bitline, so a read splits the bitlines by a few hundred millivolts only. A write holds
WDEN and the wordline for a self-timed pulse. The precharge restores the bitlines before
CLK falls. ctrl's D latches are transparent only while CLK is low and WE is high, so a read
leaves the write drivers' inputs still. The diagram below shows one read, not to scale.

```
                  edge n (read of A)              edge n+1
                  v                               v
CLK     __________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________/‾‾‾‾‾‾‾
A WE D  xxxxxX=======Xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx
             |    |  |
              tsu  th
Q       ======================X===========================
                  |<-access-->|
          previous word         word A
```

The plot below shows two reads of row 15 at tt from the read testbench, with the live
column's bitlines, the wordline, SAE and Q15. The first read returns 1, the second the 0
written at the edge between them (`make plots`, which runs `signoff sim signoff/sram.toml
read --corner tt` and reruns its deck for the waveforms). The access figures are in section 4.

![read at tt](img/read.png)

Setup and hold are held by the setup_hold testbench (section 4), which drives A, D and WE
through kit buffers, valid only in the 1 ns before and the 0.5 ns after each sampling edge.
In CI's run at 5278ef2 the window measured at the pins was a setup of 1.011 ns and a hold of
0.559 ns at ss, and 1.013 and 0.519 ns at ff.

### 3.2 Power-down and wake

PD is synchronous and is sampled by wake_seq only. An edge j that samples PD = 1 still
completes its own access, and READY falls after it. CLAMP rises at the next CLK fall and
holds every wordline low and ctrl in reset, and SLEEP then turns the header off. CLK may
stop while the macro sleeps. Q is invalid while the macro sleeps (it floats low) and while
READY is low.

An edge k that samples PD = 0 drops SLEEP at once, and VDDP ramps while CLAMP holds ctrl in
reset and the precharge on. CLAMP falls at the CLK fall of cycle k. The wake latency is fixed
at one cycle. READY is low through cycle k and high from edge k+1, and the macro serves an
access at every awake edge from k+1 on. READY is therefore a status, not a handshake. A host
that samples READY at a rising edge sees it low at edge k+1, although that edge is already an
access, so the host must count the cycle from edge k. A, D and WE must be valid at edge k+1,
with WE low unless a write is meant. The first read's data is valid one clock period plus
one read access after edge k. The diagram below shows a sleep and a wake, with a gap where
CLK has stopped.

```
            j                               k       k+1
            v                               v       v
CLK     ____/‾‾‾\___/‾‾‾\          _/‾‾‾\___/‾‾‾\___/‾‾‾\___/‾‾‾\___/‾‾‾\_____
PD      __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________________________
READY   ‾‾‾‾‾\_______________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
CLAMP   ________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________________
SLEEP   __________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________________________________
VDDP    ‾‾‾‾‾‾‾‾‾‾‾\__________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
```

wake_seq produces the sequence in the table below. It has no reset pin. Two cycles of
PD high leave every flop known, with the macro asleep.

| event | outputs |
|---|---|
| edge j samples PD = 1 | its access completes, READY and EN fall after edge j |
| CLK fall of cycle j | CLAMP rises, then SLEEP (SLEEP = p1 & CLAMP, 1 = header off) |
| edge k samples PD = 0 | SLEEP falls at once (VDDP ramps), EN rises before the CLK fall |
| CLK fall of cycle k | CLAMP falls (ctrl leaves reset, the clock gate latches EN = 1) |
| edge k+1 | READY rises, and the edge is an access |

The macro's wake at tt is plotted below from the wake testbench (`make plots`, from
`signoff sim signoff/sram.toml wake --corner tt`). The testbench starts asleep, with the word
in the live row, its complement on Q and a write of the complement on the bus at edge k. It
wakes once from VDDP at 0 V, the start plotted, and once from 0.6 V with ctrl's latches
holding that write. Nothing holds VDDP in either start. The read at edge k+1 must return the
word with READY already high, and the wake time is the worse of the two starts (section 4).
In the start from 0 V, ctrl's chains come up for about a nanosecond before CLAMP's reset
reaches them, so SAE pulses and Q goes high while the wordlines stay clamped.

![wake at tt](img/wake_macro.png)

wake_seq's outputs on transistors through sleeps and wakes at tt are plotted below
(`make wake-plots`, bench seq).

![wake_seq at tt](img/seq.png)

The wake path's blocks were characterised at every corner with `signoff sim
signoff/sram.toml BENCH --corner C` (schematic, with ss held at -40 C and again at 105 C by
`--at temp=105`). wake_seq's table below is from the seq bench at commit d57e906, where CLAMP reaches its 16 clamps and ctrl through a kit buf_8. The bench
starts asleep from .ic with VDDP at 0 V and nothing holding the rail, so its first wake (at
50 ns) ramps VDDP from 0 V and the later sleeps let VDDP fall through the periphery's
leakage.

| figure | tt | ss -40 C | ss 105 C | ff | sf -40 C | fs 105 C |
|---|---|---|---|---|---|---|
| seq_errors (28 strobes x 4 outputs, 3 timing checks) | 0 | 0 | 0 | 0 | 0 | 0 |
| CLK rise to SLEEP fall (ps) | 694 | 904 | 1074 | 638 | 740 | 817 |
| CLAMP (buffered) rise to SLEEP rise (ps) | 1522 | 2531 | 2001 | 1352 | 2509 | 1111 |
| SLEEP at 90% before the next CLK rise (ns of margin) | 6.7 | 4.8 | 5.5 | 6.9 | 4.7 | 7.2 |
| EN rise before the CLK fall (ns of margin) | 9.7 | 9.6 | 9.6 | 9.8 | 9.6 | 9.8 |
| wake edge to VDDP at 95%, from 0 V (ns) | 1.49 | 2.11 | 2.18 | 1.18 | 1.80 | 1.41 |

The logic's benches (`make seq-sim`, signoff's bench seq_sim) are two Icarus runs:
benches/wake_seq_tb.sv checks the RTL against a reference written from the interface's
rules, and benches/seq_sim_tb.sv checks the macro's model through a reset from unknown
flops, a wake whose sampling edge presents a write that must not land, a sleep in the
middle of a pattern with the clock stopped, and 300 random cycles. Together they made 1,029
checks with no failure in CI's run at 5278ef2 (row logic_bench). The stock OpenROAD flow
routes wake_seq with no violation and 0.58 ns of setup and 0.264 ns of hold slack over the
slow and fast corners with a 5% derate (section 4).

The header is 16 pfet_01v8 of W = 10 um and L = 0.18 um (160 um in all), loaded by the
periphery's 2.8 pF. Its ramp from 0 V at tt is plotted below (`make wake-plots`, bench
header), and its figures follow in the table, from the netlists of commit a3cfbde on
2026-12-24 and, for the sf and fs columns, of commit c573e35 at the corrected corners (the
header has not changed since). The off leakage is from the header bench at commit d57e906, which takes it with VDDP free from 0 V by .ic (1 to 5 ns, before SLEEP
falls) instead of pinned by a switch. The other rows came out the same there.

![pd_header ramp](img/header.png)

| figure (bench header) | tt | ss -40 C | ss 105 C | ff | sf -40 C | fs 105 C |
|---|---|---|---|---|---|---|
| SLEEP fall to VDDP at 95% (ns) | 0.78 | 1.20 | 1.10 | 0.52 | 1.05 | 0.58 |
| IR drop at 0.5 mA DC (mV) | 10.7 | 13.9 | 14.0 | 9.2 | 14.2 | 9.4 |
| IR drop at 3 mA DC (mV) | 67 | 90 | 89 | 57 | 92 | 58 |
| inrush peak from VDD (mA) | 10.5 | 7.0 | 6.7 | 13.5 | 7.5 | 11.6 |
| off leakage with VDDP at 0 V (nA) | 0.07 | 0.03 | 1.3 | 72 | 0.03 | 34 |

0.5 mA is 2.5 times the average current of the active-power limit. 3 mA is an access
peak held as DC, which overstates the drop because VDDP's 2.8 pF supplies a short peak.

Each wordline has a clamp of four nfet_01v8 fingers (W = 4 um each, L = 0.15 um, 16 um in
all) with their gate on CLAMP. The table below gives the clamp against the decoder's own
row driving the wordline high (row_decoder selected with WLEN high, its 12 um PMOS on a
wordline of 16 extracted cells, bench clamp, commit 7a31c68), and the wordline's rise once
CLAMP falls. The worst corner is fs (1.98 V, 105 C), where the clamp's NMOS is slow
against a driver PMOS about as strong as at ff. Over 20 mismatch samples (`--samples 20`)
the wordline stayed between 189.6 and 193.0 mV at fs and between 162.8 and 165.4 mV at ff.

| figure (bench clamp) | tt | ss -40 C | ss 105 C | ff | sf -40 C | fs 105 C |
|---|---|---|---|---|---|---|
| WL with CLAMP high and the driver on (mV) | 116 | 66 | 125 | 164 | 59 | 191 |
| CLAMP fall, WL 10% to 90% (ps) | 132 | 192 | 167 | 114 | 192 | 118 |

## 4 Electrical characteristics

The macro is characterised at the five corners below. A row holds at every corner unless
the tables name one.

| corner | process | VDD (V) | temperature (C) | interconnect |
|---|---|---|---|---|
| tt | tt | 1.80 | 27 | nominal |
| ss | ss | 1.62 | -40 | high R and C |
| ff | ff | 1.98 | 105 | low R and C |
| sf | sf (fast NMOS, slow PMOS) | 1.62 | -40 | nominal |
| fs | fs (slow NMOS, fast PMOS) | 1.98 | 105 | nominal |

Every figure in this section, except the runs outside CI named below, comes from one run of
CI's script (`.ci/run`) on a clean clone of commit 5278ef2 on 2026-12-25, the run of the
README's results. "worst" is the worst corner's figure. The source column gives signoff's
label. A row reads "extracted" when every block of its testbench is simulated on its
extracted layout (capacitance only), and "schematic" when any block is. The array
testbenches are labelled schematic because ctrl, the decoder, the replica and the wake path
are, although their live column is the extracted slice plus twelve extracted cells and
their other columns are the extracted leaves. Those other columns (column_stub) carry the
live row's cell as the drawn leaf cell sccs_cell, whose wordline is lighter than that of
the shipped column's rows 12-15: there, in the drawn column slice, each wordline also runs
on its partner row's second metal3 track through the metal4 jumpers. No testbench in CI
loads the live row's wordline as the shipped netlist does, so its rise (wl_rise) and the
split at sense enable (bitline_split, bitline_split_all, bitline_split_low_supply and the
sense margins drawn from them) are lighter-load figures. The table below sets them against
runs outside CI at commit 6b122fd (`signoff sim signoff/sram.toml read --corner ss` and
`--corner fs`, `write --corner ss` and `--corner sf`) on a copy in which column_stub
carries rows 12-15 and its periphery as the drawn column slice, with 12 cells' load on its
bitlines, as the shipped column does, and the read and write testbenches' .ic names follow
the moved cell. The splits still hold their rows; the wordline's rise misses wl_rise at ss
and sf.

| figure | testbenches as built | shipped column's rows in all 16 columns |
|---|---|---|
| bitline_split at ss | 402.8 mV | 303.9 mV |
| bitline_split_all at fs | 368.7 mV | 296.6 mV |
| bitline_split_low_supply (fs, 1.62 V, 105 C) | 286.5 mV | 232.0 mV |
| read_access at ss | 1.867 ns | 1.872 ns |
| write_time at ss | 0.3302 ns | 0.3567 ns |
| wl_rise at ss (limit 350 ps) | 294.7 ps | 372.3 ps |
| wl_rise at sf (limit 350 ps) | 319.2 ps | 391.7 ps |

The figures as built are CI's at 5278ef2, except wl_rise at ss, which is from
`signoff sim signoff/sram.toml write --corner ss` at 6b122fd on the testbenches as built
(its write_time, 0.3302 ns, is CI's). To refresh the tables of sections 4.1 to 4.3 after
a later run, replace the worst, corner and run columns with the figures of `python3
scripts/results_table.py CONFIG` from that run.

### 4.1 Specification rows (signoff/sram.limits.toml)

The rows of the specification, locked in signoff/sram.limits.toml, are listed below.
Stretch rows are printed and gate nothing.

| row | condition | limit | worst | corner | source | run |
|---|---|---|---|---|---|---|
| read_access | CLK rise to Q valid, 50% to 50% | <= 6 ns | 1.867 ns | ss | schematic | CI 5278ef2 |
| read_access_slow_hot | as read_access, ss at 105 C | <= 6 ns | 1.765 ns | ss 105 C | schematic | CI 5278ef2 |
| write_time | WL rise to the last storage node past 50%, both values | <= 3 ns | 0.3302 ns | ss | schematic | CI 5278ef2 |
| snu_recovery | 30 fC on one storage node to every node within 10% of its rail | <= 2 ns | 0.9325 ns | ss | extracted | CI 5278ef2 |
| pattern | checkerboard and inverse through the live row and column, 62 reads at 50 MHz | <= 0 bits | 0 bits | every corner | schematic | CI 5278ef2 |
| wake_time | edge that samples PD low to the first read's Q valid, worse of the starts from VDDP at 0 V and at 0.6 V with ctrl's latches set | <= 30 ns | 21.99 ns | ss | schematic | CI 5278ef2 |
| wake_time_slow_hot | as wake_time, ss at 105 C | <= 30 ns | 21.88 ns | ss 105 C | schematic | CI 5278ef2 |
| pd_leakage | VDD current with PD high, 256 cells, gated periphery and always-on logic, VDDP free from 0 V | <= 10 uA | 0.3194 uA | ff | schematic | CI 5278ef2 |
| active_power | 50 MHz, alternating reads and writes | <= 0.35 mW | 0.4459 mW | tt | schematic | CI 5278ef2 |
| bitline_split | abs(V(BL) - V(BLN)) at SAE 50%, the stub columns' live-row cell the leaf cell, lighter than the shipped column's (section 4) | >= 60 mV | 402.8 mV | ss | schematic | CI 5278ef2 |
| sa_offset_sigma | sense amplifier offset, sigma of 50 samples (stretch) | none | 15.34 mV | ss | extracted | CI 5278ef2 |
| model_read_access | model against transistors, read access | <= 15 % | 5.453 % | tt | model, from block runs | CI 5278ef2 |
| logic_bench | self-checking bench around the model and the reset test | <= 0 checks | 0 checks | tt | RTL and model in Icarus | CI 5278ef2 |
| logic_route | routing DRC and antenna violations of wake_seq's flow | <= 0 violations | 0 violations | tt | stock flow, routed gates | CI 5278ef2 |
| logic_setup_slack | worst setup slack, slow and fast corners, 5% derate | >= 0 ns | 0.58 ns | tt | stock flow, routed gates | CI 5278ef2 |
| logic_hold_slack | worst hold slack, slow and fast corners, 5% derate | >= 0 ns | 0.264 ns | tt | stock flow, routed gates | CI 5278ef2 |
| read_access_slow_stretch | read access at ss (stretch) | <= 4 ns | 1.867 ns | ss | schematic | CI 5278ef2 |
| dnu_pairs_stretch | node pairs of 15 that recover from 30 fC on both nodes, smaller count of the two values (stretch) | >= 9 pairs | 9 pairs | ss | extracted | CI 5278ef2 |

active_power is measured by the power testbench at tt over four writes and four reads of
row 15, whose cell is a transistor cell in every column. The row starts at the complement
of the first write, so every write flips all 16 bits, and the 15 stub columns carry a
cell's full-swing bitline load (3.03 fF a cell, bench cell_loads). Each block's supply is on
its own 0 V source, and the testbench prints each block's energy a write and a read. The
row is not met on the drawn core after three recorded attempts. The table below gives the
energy by block in CI's run, in pJ, against the architecture's aims (scaled to 15 columns
for the stub columns' rows).

| block | write | read | write aim | read aim |
|---|---|---|---|---|
| cells (16 columns, VDD) | 2.12 | 0.00 | 3.60 | 0.00 |
| precharges, 15 stub columns | 3.07 | 1.28 | 2.63 | 0.61 |
| write drivers, 15 stub columns | 2.45 | 0.04 | 2.81 | 0.09 |
| sense amplifiers, 15 stub columns | 0.02 | 2.71 | 0.01 | 1.97 |
| live column's slice (precharge, write driver, sense amplifier) | 0.36 | 0.27 | 0.36 | 0.18 |
| ctrl | 2.10 | 0.94 | 1.70 | 1.60 |
| row decoder | 0.74 | 0.63 | 0.60 | 0.60 |
| replica (drives SAE) | 0.01 | 0.98 | 0.00 | 0.20 |
| wake_seq | 0.06 | 0.06 | 0.06 | 0.06 |
| total | 10.94 | 6.89 | 11.8 | 5.3 |

The redrawn sense amplifier, whose latch pair has twice the old gate area so that it
resolves within its budget, added 0.88 pJ a read: the row stood at 0.419 mW before it. The
design notes give the attempts and what bounds each block.

### 4.2 Project rows of the macro (signoff/sram.toml)

The project holds the macro to the further rows below, budgets of its architecture and
answers to its design reviews.

| row | condition | limit | worst | corner | source | run |
|---|---|---|---|---|---|---|
| bitline_split_all | split at SAE 50%, against the largest sense margin of the corners | >= 136 mV | 368.7 mV | fs | schematic | CI 5278ef2 |
| bitline_split_low_supply | split at SAE 50% at ff and fs with VDD at 1.62 V, 105 C | >= 136 mV | 286.5 mV | fs 1.62 V 105 C | schematic | CI 5278ef2 |
| read_errors | wrong bits of the read testbench's two reads of the live row | <= 0 bits | 0 bits | every corner | schematic | CI 5278ef2 |
| write_readback | wrong bits of the write testbench's read-back of the word it wrote | <= 0 bits | 0 bits | every corner | schematic | CI 5278ef2 |
| wl_rise | the live row's wordline, 10% to 90%, in a write, the stub columns' live-row cell the leaf cell (section 4) | <= 350 ps | 319.2 ps | sf | schematic | CI 5278ef2 |
| bitline_droop | VDDP minus the higher bitline at SAE 50% | >= -60, <= 60 mV | -31.03 mV | fs | schematic | CI 5278ef2 |
| setup_hold | wrong bits with inputs valid only from 1 ns before to 0.5 ns after each edge, 34 checked | <= 0 bits | 0 bits | ss, ff | schematic | CI 5278ef2 |
| strike_skew_recovery | snu_recovery on a cell skewed 4 sigma against recovery (fs, sf, ss) | <= 2 ns | 0.9125 ns | ss | extracted | CI 5278ef2 |
| skew_write_time | write of a cell skewed 4 sigma against the write (sf, fs, ss, ff) | <= 3 ns | 0.4784 ns | ss | extracted | CI 5278ef2 |
| skew_write_cells | skewed cells that keep the written value, of 2 | >= 2 cells | 2 cells | sf, fs, ss, ff | extracted | CI 5278ef2 |
| skew_disturb_flips | skewed cells that flip with the wordline open 2 ns, of 2 | <= 0 cells | 0 cells | sf, fs, ss, ff | extracted | CI 5278ef2 |
| skew_disturb_peak | highest 0-node level in skew_disturb (stretch) | <= 450 mV | 859.4 mV | ff | extracted | CI 5278ef2 |
| dnu_exempt_lost | exempt pairs I1/I2, I3/I4, I5/I6 lost for either value | <= 0 pairs | 0 pairs | every corner | extracted | CI 5278ef2 |
| sa_offset_mean | sense amplifier offset, mean of 50 samples | >= -10, <= 10 mV | -3.255 mV | ss | extracted | CI 5278ef2 |
| sa_resolve | SAE to Q at a 100 mV split on the drawn column's bitlines, 10 fF on Q | <= 500 ps | 471.2 ps | ss | extracted | CI 5278ef2 |
| wd_fall | WDEN to the pulled bitline at 10% of VDD, 16 real cells | <= 500 ps | 386.2 ps | ss | extracted | CI 5278ef2 |
| wake_ready | READY high in cycle k, or not high from the first read's Q valid on, both starts of the wake testbench | <= 0 errors | 0 errors | every corner | schematic | CI 5278ef2 |
| leak_asleep | VDDP at the end of the leak testbench's window, so pd_leakage is measured asleep | <= 100 mV | 4.542 mV | ff | schematic | CI 5278ef2 |
| seq_transistors | wake_seq on transistors, 28 strobes of 4 outputs and 3 timing checks | <= 0 errors | 0 errors | every corner | schematic | CI 5278ef2 |
| header_ramp | SLEEP fall to VDDP at 95% from 0 V | <= 8 ns | 1.198 ns | ss | schematic | CI 5278ef2 |
| header_ir_drop | VDDP drop at 0.5 mA DC | <= 50 mV | 14.18 mV | sf | schematic | CI 5278ef2 |
| clamp_holds_wl | wordline with its clamp on against the decoder's own row driving it | <= 300 mV | 191.4 mV | fs | schematic | CI 5278ef2 |
| model_sense_margin | the model's split at SAE less abs(mean) + 4 sigma of the offset (tt, ss) | >= 60 mV | 333.5 mV | ss | model, from block runs | CI 5278ef2 |

The sense amplifier is a StrongARM latch whose latch pair is W 6 at L 0.15 and whose input
pair and tail are W 2, with Q taken from its set-reset output latch. Its offset and resolve
benches load each input with the drawn column as a read sees it: 16 cells at their
read-swing load from cell_loads and the column's own precharge and write driver, about
60 fF a line. The table below gives its figures at each corner, from the sa_resolve bench in
CI's run at 5278ef2 and from the offset bench with 50 fixed-seed samples a corner
(`signoff sim signoff/sram.toml offset --corner C --samples 50` on the same sense amplifier
at commit 6adad94; CI runs ss). The energy is drawn from VDDP over one read with Q toggling
into 10 fF.

| corner | resolve at 100 mV (ps) | offset mean, sigma (mV) | abs(mean) + 4 sigma + 60 mV | energy a read (fJ) |
|---|---|---|---|---|
| tt | 297 | +0.2, 17.1 | 128.6 | 196 |
| ss | 471 | -3.3, 15.3 | 124.5 | 154 |
| ff | 226 | -0.2, 18.8 | 135.4 | 264 |
| sf | 439 | -1.6, 16.3 | 126.8 | 148 |
| fs | 270 | +1.4, 17.9 | 133.0 | 265 |

bitline_split_all's bound is the largest of abs(mean) + 4 sigma + 60 mV over the corners
(135.4 mV at ff); at ff and fs at 1.62 V, 105 C it is 131.1 and 126.2 mV. The project's
goals subtract the offset from the split at ss, which gives 402.8 - 4 x 15.34 = 341.4 mV
for sense_margin_mv and 402.8 - (3.26 + 4 x 15.34) = 338.2 mV for
sense_margin_with_mean_mv, each against a minimum of 60 mV.

The histogram below shows the offset of the drawn sense amplifier at ss over the 50
fixed-seed samples, from `signoff sim signoff/sram.toml offset --corner ss --samples 50`
in `make plots` at commit ce37cee. Its mean and sigma, -3.26 and 15.34 mV, equal CI's
figures above.

![offset at ss](img/offset.png)

### 4.3 The drawn core (signoff/slice.toml)

The drawn leaves and the column slice are also held alone, on their extracted netlists,
to the rows below. DRC, LVS and extraction pass on all five cells in the same run.

| row | condition | limit | worst | corner | source | run |
|---|---|---|---|---|---|---|
| separation_merged | non-exempt node pairs sharing a diffusion island | <= 0 pairs | 0 pairs | tt (geometric) | extracted | CI 5278ef2 |
| separation_distance | least distance between diffusions of non-exempt pairs | >= 1 um | 1.35 um | tt (geometric) | extracted | CI 5278ef2 |
| cell_strike_recovery | snu_recovery on the drawn cell alone | <= 2 ns | 0.9325 ns | ss | extracted | CI 5278ef2 |
| precharge_restore | PRE_B 50% to a written 60 fF bitline within 50 mV of VDDP | <= 2 ns | 1.657 ns | sf | extracted | CI 5278ef2 |
| wd_fall | WDEN to a 60 fF bitline at 10% of VDD against three cell pull-ups | <= 500 ps | 386.2 ps | ss | extracted | CI 5278ef2 |
| sa_resolve | SAE to Q at a 100 mV split, 10 fF on Q | <= 500 ps | 471.2 ps | ss | extracted | CI 5278ef2 |
| slice_wl_to_q | wordline to Q through the slice and twelve more cells, SAE 200 ps behind the wordline | <= 2 ns | 0.6026 ns | ss | extracted | CI 5278ef2 |

## 5 Soft-error tolerance

The cell's devices are sized as in the table below. The sizes hold four limits at once,
each at its own worst point: strike recovery and the exempt pairs at sf, 1.62 V, -40 C
(the weakest pull-up against the strongest pull-down), the write at fs, 1.98 V, 105 C (the
strongest pull-up against the weakest access device), read stability at ff and fs, and
the energy of a flip at tt. The design notes give every size tried.

| devices | role | W / L (um) |
|---|---|---|
| P1 to P6 | pull-ups | 2.0 / 0.2 |
| N1 to N6 | pull-downs | 0.42 / 1.2 |
| N7 to N12 | access devices | 0.55 / 0.25 |

The write needs no assist. The cell writes at fs, 1.98 V, 105 C on the full rail through
the live column's write driver, also with its devices skewed 4 sigma against the write
(skew_write_time, section 4), so the macro has no lowered write rail and none of the
hazards that such a rail brings.

A strike is modelled as a double-exponential current of 30 fC on a storage node, with
either of two shapes, a (rise 5 ps, fall 150 ps) and b (rise 0.1 ps, fall 3 ps). A node
storing 1 loses the charge and a node storing 0 gains it. Recovery is counted from the
strike until every node of the cell is back within 10% of its rail. Stored 1 means
I1 = I3 = I5 high and I2 = I4 = I6 low.

The single-node recovery times at tt are tabulated below, from `signoff sim
signoff/sram.toml strike --corner tt` at commit c573e35 on 2026-12-25 (the drawn cell,
extracted). The worst case over the five corners is snu_recovery's figure in section 4.

| struck node | stored 1, a (ns) | stored 1, b (ns) | stored 0, a (ns) | stored 0, b (ns) |
|---|---|---|---|---|
| I1 | 0.192 | 0.438 | 0.792 | 0.753 |
| I2 | 0.787 | 0.728 | 0.192 | 0.438 |
| I3 | 0.188 | 0.472 | 0.787 | 0.688 |
| I4 | 0.792 | 0.732 | 0.192 | 0.457 |
| I5 | 0.188 | 0.472 | 0.787 | 0.688 |
| I6 | 0.792 | 0.742 | 0.192 | 0.442 |

The slowest of these 24 strikes (I1 struck while the cell stores 0, shape a) is plotted
below from the strike run of `make plots` at commit fbe9ae6, which gives the same figures.

![strike at tt](img/strike.png)

A double strike puts 30 fC on both nodes of a pair at once. The table below gives every
pair for both stored values at tt, from `signoff sim signoff/sram.toml dnu --corner tt` at
commit c573e35 on 2026-12-25, on the drawn cell extracted. The run's post.log prints the
table. A pair counts as recovered when both shapes recover within 2 ns, and "lost"
marks a cell that had not recovered at the end of the 5 ns run.

| pair | stored 1, a (ns) | stored 1, b (ns) | stored 1 | stored 0, a (ns) | stored 0, b (ns) | stored 0 |
|---|---|---|---|---|---|---|
| I1/I2 (exempt) | 0.887 | 0.858 | recovered | 0.882 | 0.878 | recovered |
| I1/I3 | 0.188 | 0.693 | recovered | 0.827 | 1.167 | recovered |
| I1/I4 | 1.328 | lost | lost | 0.792 | 0.612 | recovered |
| I1/I5 | 0.188 | 0.728 | recovered | 0.917 | 1.167 | recovered |
| I1/I6 | 0.792 | 0.600 | recovered | 1.278 | lost | lost |
| I2/I3 | 0.792 | 0.597 | recovered | 1.657 | lost | lost |
| I2/I4 | 0.862 | 1.173 | recovered | 0.188 | 0.728 | recovered |
| I2/I5 | 1.417 | lost | lost | 0.787 | 0.562 | recovered |
| I2/I6 | 0.867 | 1.203 | recovered | 0.188 | 0.677 | recovered |
| I3/I4 (exempt) | 0.882 | 0.852 | recovered | 0.887 | 0.801 | recovered |
| I3/I5 | 0.188 | 0.717 | recovered | 0.882 | 1.112 | recovered |
| I3/I6 | 1.387 | lost | lost | 0.787 | 0.562 | recovered |
| I4/I5 | 0.792 | 0.597 | recovered | 1.758 | lost | lost |
| I4/I6 | 0.862 | 1.228 | recovered | 0.188 | 0.662 | recovered |
| I5/I6 (exempt) | 0.882 | 0.872 | recovered | 0.887 | 0.812 | recovered |

At tt 12 pairs recover for stored 1 and 12 for stored 0, and 9 pairs recover for both.
Every pair that is lost is lost under the short pulse (shape b). Over the five corners the
smaller count is dnu_pairs_stretch's figure and the three exempt pairs recover for both
values at every corner (dnu_exempt_lost), both in section 4.

Because a pair that recovers for one stored value can be lost for the other, the layout
must keep one strike from reaching both nodes of a non-exempt pair. Only the exempt pairs
I1/I2, I3/I4 and I5/I6 may share a diffusion island. For every other pair, each diffusion
of either node (the pull-up and pull-down drains and the access device's cell-side
diffusion) sits on an island apart from the other node's, at least 1.0 um away, n+ to n+,
p+ to p+ and n+ to p+. scripts/separation.py checks this on the drawn cell's GDS. On the
cell of commit c573e35 it finds no merged non-exempt pair (separation_merged) and a least
distance of 1.35 um (separation_distance), p+ to p+ between the PMOS strips of two of the
cell's three columns.

## 6 Layout

The cell and the column periphery are drawn in Magic from the Tcl scripts in layout/ and
checked by signoff (DRC with KLayout and Magic, LVS with Netgen). Each periphery leaf is
8.0 um wide, the cell's pitch, with BL and BLN on metal2 through it. The drawn blocks have
the sizes below. The areas are signoff's area_um2 figures of `signoff run signoff/slice.toml`
in CI's run at 5278ef2, in which DRC and LVS passed. The cell's
pitch is 8.00 x 7.44 um (59.5 um2); its outline is 7.99 um tall because the bitline
contacts and their implant, shared with the mirrored neighbours, reach past its edges.

| cell | width x height (um) | area (um2) |
|---|---|---|
| sccs_cell | 8.00 x 7.99 | 63.9 |
| precharge | 8.0 x 3.6 | 28.8 |
| write_driver | 8.0 x 11.0 | 88.0 |
| sense_amp | 8.0 x 13.65 | 109.2 |
| column_slice (four cells and the periphery) | 8 x 58.25 | 466.3 |

The cell's NMOS is split into two strips a column, the bitline contacts on its bottom
(BL) and top (BLN) edges and the PMOS between them, so that mirrored rows share each
contact. The wordline runs on metal3 on two tracks across the cell, the lower one tapped
and the upper one left for the partner row's wordline of a row pair. The column slice is
rendered below, with the sense amplifier at the bottom, then the write driver, the
precharge and four cells, rows 1 and 3 flipped. Its supply straps run on metal4, and
metal4 jumpers join each row's untapped wordline track to its partner row's wordline.

![column slice](img/column_slice.png)

The macro's full array is not drawn yet, nor are ctrl, the row decoder, the replica, the
header, the clamps and wake_seq, so the macro has no outline, pin placement or area yet.
The 256 cells alone occupy 128 x 119.0 um at the cell's pitch. wake_seq's seven kit cells
take 77.6 um2.

## 7 Real-number model

model/sccs_sram16x16.sv is a SystemVerilog model of the macro for Icarus, with the pins of
section 2. It instantiates wake_seq's RTL, so sleep, wake and READY follow the logic
exactly, and it computes a read from the equations below with parameters from block
simulations.

| quantity | equation |
|---|---|
| split at SAE | I_cell x (t(CLK to SAE) - t(CLK to WL at 10%)) / C_BL, at most VDD |
| sense margin | split - (abs(offset mean) + 4 x offset sigma); a bit reads X when it is not positive |
| read access | t(CLK to SAE) + t_sa(100 mV) + tau x ln(100 mV / split) |
| write | t(CLK to WL at 50%) + t(WL to the cell written); X when longer than half the period |

An access whose inputs move within the setup or hold window, or that comes before VDDP has
ramped, corrupts its word or its Q to X. Q floats low while the macro sleeps. The model
bench (`make model`, signoff's bench model) runs the block decks of benches/model/ on the
drawn core at the corner where it runs: the access path with the selected row's cells, one
cell's read current under that wordline, the live column's C_BL and wordline load, a write
through the live column, the sense amplifier's resolve at 100 and 400 mV and its offset
(nominal and 12 mismatch samples on C_BL), and the header with the always-on leakage. It
then runs the model and the transistor read bench at the same corner. The figures of CI's
run at 5278ef2 are listed below. The model's defaults are the tt column.

| figure | tt | ss |
|---|---|---|
| t(CLK to WL at 10%), read (ns) | 0.655 | 1.013 |
| t(CLK to SAE) (ns) | 0.887 | 1.364 |
| I_cell over the wordline's rise (uA) | 113.1 | 72.9 |
| C_BL (fF) | 61.2 | 62.9 |
| t_sa at 100 mV (ns), tau (ns) | 0.297, 0.029 | 0.467, 0.056 |
| offset mean, sigma (mV) | +0.8, 19.6 | -2.6, 17.8 |
| split at SAE, model and transistors (mV) | 429, 403 | 407, 396 |
| read access, model and transistors (ns) | 1.142, 1.208 | 1.753, 1.865 |
| read_error_pct (limit 15% at tt) | 5.5 | 6.0 |
| sense margin of the model (mV, row model_sense_margin) | 350 | 333 |

The model's split is 3-6% above the transistors', because the access-path block's
wordline peaks higher than the full read's, so its margin is that much optimistic. Both
splits load the live row's wordline with leaf cells (the access-path block's selected row
is 16 of them, and the transistors' figure is the read testbench's, section 4), so both
stand above the shipped netlist's. The model's power-down leakage is the sum of 256 cells,
the off header and wake_seq from block runs (4.9 nA at tt); the leak bench of the whole
macro is the figure to use (pd_leakage, section 4).

## 8 Not yet characterised

The items below are open and listed in signoff/pending, except the last two. The unmet
rows are still run and printed.

| item | state |
|---|---|
| active_power | 0.4459 mW at tt against 0.35 mW on the drawn core with every bit flipping (CI 5278ef2); 0.419 mW before the sense amplifier was redrawn, after three recorded attempts; out of reach without a write assist and lighter bitlines (design notes) |
| wl_rise on the shipped column's load | misses 350 ps at ss and sf with the shipped column's rows in all 16 columns, in runs outside CI (figures in section 4); the array testbenches load the live row with the leaf cell |
| full array layout | not drawn (section 6) |
| clock frequency | only 50 MHz is simulated |
