# Datasheet: sense_amp and write_driver (schematic, first cut)

> The sense amplifier was resized for read energy after this page's figures were made (input pair W 1 L 0.3, latch NMOS W 1.5 L 0.3): its present figures are in docs/design-notes.md, section "sense_amp resized for read energy", and the results table of the README. The sizes and figures of the sense amplifier below are those of the first sizing; the write driver's stand.


Leaf cells of the SCCS 16 x 16 SRAM periphery, VDDP domain, sky130 nfet_01v8 and
pfet_01v8. Sources `xschem/sense_amp.sch`, `xschem/write_driver.sch`; netlists by
`make build/xschem/sense_amp.spice build/xschem/write_driver.spice`. Figures from
`signoff sim signoff/h2.toml BENCH --corner C` (offset: `--samples 50`),
schematic, no wire load.

## sense_amp (BL BLN SAE Q VDDP VSS)
StrongARM latch with its NMOS pair on the bitlines; R1B falls when V(BL) > V(BLN).
Set/reset inverters S1 = not R1B, S0 = not R0B; a NOR SR latch (QI, QBI) with
direct PMOS pull-ups from R1B/R0B; Q = not QBI, drives 10 fF. SAE low: all
StrongARM nodes at VDDP, S1 = S0 = 0, Q held (moves < 1.2 mV while the inputs swap).

| corner | sigma (mV) | mean (mV) | abs(mean)+4 sigma | resolve (ps) | idle I (nA) |
|---|---|---|---|---|---|
| tt 1.8 V 27 C | 10.6 | 0.24 | 42.6 | 298 | 0.04 |
| ss 1.62 V -40 C | 9.39 | 0.35 | 37.9 | 402 | 0.03 |
| ss 1.62 V 105 C | | | | 449 | 0.54 |
| ff 1.98 V 105 C | 11.9 | 0.30 | 47.8 | 244 | 19 |
| sf 1.62 V 105 C | 11.5 | 0.09 | 46.2 | 379 | 0.68 |
| fs 1.62 V -40 C | 9.34 | -0.89 | 38.2 | 351 | 0.03 |

Offset: 50 fixed-seed mismatch samples, higher bitline at VDD, ideal sources
(kickback not included). Resolve: SAE 50% to Q 50%, 100 mV split, worse of the two
edges. Input capacitance ~7 fF per bitline with SAE low (ss).
Power-up (VDDP 0 to VDD in 5 ns, SAE low): Q came up 0 at every corner without
mismatch; it is not guaranteed, and Q is invalid until the first read.

## write_driver (BL BLN D WDEN VDDP VSS)
WDEN high: D = 1 pulls BLN low, D = 0 pulls BL low (4 um NMOS gated by NOR(D, WENB)
and NOR(DB, WENB)); a cross-coupled PMOS pair (1.5 um) behind a 3 um enable PMOS
holds the other line at VDDP. WDEN low: pull-downs off, enable off.

| corner | fall to 10% (ps) | low line held (mV) | held-line droop (mV) | off current (nA) |
|---|---|---|---|---|
| tt | 229 | 75 | 151 | 0.01 |
| ss | 316 | 42 | 109 | 0.003 |
| ss 105 C | 325 | 68 | 122 | 0.54 |
| ff | 190 | 111 | 197 | 9.6 |
| sf | 289 | 74 | 144 | 0.79 |
| fs | 261 | 52 | 104 | 0.003 |

Fall: WDEN 50% to the line at 10% of VDDP, 60 fF, against three cell PMOS W 0.84
held on through W 0.42 access devices. Droop: three 6T stand-ins flipping, WL 0.5 ns
after WDEN (with WL and WDEN together the held line dips to 0.5-0.8 V and
recovers; all cells are written either way). Raise WDEN no later than WL.

No plots yet.
