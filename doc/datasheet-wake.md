# Wake path: wake_seq, pd_header, wl_clamp (first cut)

Always-on blocks that put the periphery to sleep and wake it. Figures are
schematic (these blocks are not drawn), from `signoff sim signoff/sram.toml BENCH`
at every corner on 2026-12-24 (commit a3cfbde's netlists of these blocks); ss is held
at -40 C and again at 105 C (`--corner ss --at temp=105`).

## wake_seq (rtl/wake_seq.sv, 7 kit cells, 77.6 um2 at tt)

Ports CLK PD READY EN CLAMP SLEEP (VDD VSS in SPICE). PD is sampled at CLK rise.

| event | output change |
|---|---|
| edge j samples PD=1 | its access completes; READY and EN fall right after edge j |
| CLK fall of cycle j | CLAMP rises, then SLEEP (SLEEP = p1 & CLAMP; 1 = header off) |
| edge k samples PD=0 | SLEEP falls at once (VDDP ramps); EN rises before the CLK fall |
| CLK fall of cycle k | CLAMP falls (ctrl leaves reset, ICG latches EN=1) |
| edge k+1 | READY rises; edge k+1 is already an access |

No reset pin: two cycles of PD high leave every flop known (asleep). READY is
low for one cycle after the edge that samples PD low. Q is invalid while READY
is low. SLEEP's driver is an and2_1, chosen for the header's gate load (design notes,
section wake_seq).

![wake_seq at tt](img/seq.png)

| figure (bench seq) | tt | ss -40 | ss 105 | ff | sf | fs |
|---|---|---|---|---|---|---|
| seq_errors (28 strobes x 4 outputs + 3 timing checks) | 0 | 0 | 0 | 0 | 0 | 0 |
| CLK rise to SLEEP fall (ps) | 709 | 905 | 1083 | 664 | 827 | 795 |
| CLAMP rise to SLEEP rise (ps) | 1931 | 3415 | 2644 | 1658 | 2305 | 2277 |
| SLEEP at 90% before next CLK rise (ns margin) | 6.2 | 3.5 | 4.3 | 6.5 | 5.2 | 5.9 |
| EN rise before the CLK fall (ns margin) | 9.7 | 9.6 | 9.6 | 9.8 | 9.7 | 9.7 |
| wake edge to VDDP at 95%, from 0 V (ns) | 1.49 | 2.11 | 2.18 | 1.18 | 1.79 | 1.78 |

RTL: `make seq-sim` (Icarus, 430 checks incl. the reset test): failures = 0.

## pd_header (spice/pd_header.spice)

16 x pfet_01v8 W = 10 um, L = 0.18 um (160 um). Load: 2.8 pF (5 pC at 1.8 V).

![pd_header ramp](img/header.png)

| figure (bench header) | tt | ss -40 | ss 105 | ff | sf | fs | budget |
|---|---|---|---|---|---|---|---|
| SLEEP fall to VDDP 95% (ns) | 0.78 | 1.20 | 1.10 | 0.52 | 0.96 | 0.99 | 8 |
| IR drop at 0.5 mA DC (mV) | 10.7 | 13.9 | 14.0 | 9.2 | 14.0 | 11.3 | 50 |
| IR drop at 3 mA DC (mV) | 67 | 90 | 89 | 57 | 89 | 71 | (peak) |
| inrush peak from VDD (mA) | 10.5 | 7.0 | 6.7 | 13.5 | 7.6 | 8.4 | |
| off leakage, VDDP at 0 V (nA) | 0.07 | 0.03 | 1.3 | 73 | 1.3 | 0.03 | << 1000 |

0.5 mA is 2.5 times the 0.19 mA of the 0.35 mW active ceiling; 3 mA is an
access peak held as DC (the 2.8 pF of VDDP takes a real, short peak).

## wl_clamp (spice/wl_clamp.spice)

One nfet_01v8 W = 3 um, L = 0.15 um a wordline, gate on CLAMP.

| figure (bench clamp) | tt | ss -40 | ss 105 | ff | sf | fs |
|---|---|---|---|---|---|---|
| WL with CLAMP high, driver on (mV) | 84 | 47 | 100 | 117 | 84 | 62 |
| CLAMP fall to WL 90% (ps, 100 fF) | 643 | 974 | 796 | 531 | 791 | 710 |

Driver: PMOS W = 2 um, L = 0.15 on VDDP = VDD, input low. At ff over 20
mismatch samples (`--corner ff --samples 20`): 114.5 to 119.7 mV (row limit 300 mV).
