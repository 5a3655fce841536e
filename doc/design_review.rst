Design review
=============

The plan was reviewed three times by reading it against the specification: once before
design work (findings R1 to R12), once more for three cases that the first round missed
(cases 1 to 3), and after the first cut was built and simulated (F1 to F5), with a last
reading of the revised read timing and layout plan (G1 to G5). The drawn core and the
corrected skewed corners were read again (H1 to N3), and the documents against the
shipped column (P1); the findings answered so far are in
the table, and the README lists the ones still open. Each finding is listed
below with its failing case, its severity, the fix or the reason for none, and the bench,
row or test that covers it. Rows are those of ``signoff/sram.toml`` and
``signoff/slice.toml``; figures are in the README's results table, which names its run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - wake_seq drove SLEEP_B onto a PMOS header: the header is off when awake and on
       in sleep.
     - high
     - The net is SLEEP (1 = header off) in wake_seq and pd_header alike.
     - Row seq_transistors (SLEEP, CLAMP, EN, READY on the synthesised netlist, every
       corner); leak bench (v_vddp_mv near 0 V with PD high); wake bench.
   * - R2
     - The sizing rule asked for N stronger than P on the same node: a strike on a
       0-node turns on its neighbour's NMOS, which wins, and the node floats high for
       microseconds.
     - high
     - Every storage PMOS out-drives the NMOS on its node at sf and ss cold (P 2.0/0.2,
       N 0.42/1.2); the access device (0.55/0.25) beats the PMOS at fs hot (see M1 and
       H2 below).
     - Rows snu_recovery (6 nodes, 2 values, 2 pulse shapes, every corner), write_time,
       pattern.
   * - R3
     - The double-node claim counted a pair once for both values, but the cell's
       symmetry maps stored 1 onto stored 0, so at most three pairs recover for both.
     - medium
     - The stretch row counts the smaller of the two per-value counts; the layout
       separates the twelve other pairs.
     - dnu bench (15-pair table for both values), stretch row dnu_pairs_stretch, own row
       dnu_exempt_lost; separation rows of the drawn cell.
   * - R4
     - VDDP ramps while CLK is high, ctrl's clock gate and latches come up at random, a
       phantom access raises a wordline against a clamp sized for a dead driver.
     - high
     - CLAMP resets ctrl (clock gate closed, WLEN, WDEN, SAE low, precharge on); the
       clamp beats a driver that is on, at ff.
     - Row clamp_holds_wl; wake bench (a destructive write on the bus at the waking
       edge, word read back), from VDDP at 0 V and from 0.6 V with ctrl's latches set
       to their worst states by .ic.
   * - R5
     - A bench-length sleep leaves VDDP warm, so the read after wake is an ordinary
       read and Q may already hold the expected word.
     - medium
     - The wake starts asleep from VDDP at 0 V (the harsh bound) and at 0.6 V, set by
       .ic with nothing holding the rail, and Q starts at the complement of the word
       that the read after wake returns.
     - Wake bench; leak bench from VDDP at 0 V.
   * - R6
     - SAE from an inverter chain fires before a slow-NMOS bitline has split at sf.
     - high
     - A replica column fires SAE and ends the read wordline; the split is held at every
       corner.
     - Rows bitline_split (ss, locked) and bitline_split_all (every corner, own).
   * - R7
     - An input pair unequal in W moves the offset's mean, which the locked sigma row
       cannot see.
     - medium
     - The offset bench prints the signed offset; an own row bounds the mean.
     - Row sa_offset_mean (met on the drawn sense amplifier after its layout was
       balanced); goal sense_margin_with_mean_mv; fault sense_amp_pair (M2 at W 1.2), caught
       by sa_offset_mean. The model takes the offset from its block run, and its margin row
       moves with the fault.
   * - R8
     - The read power was counted at a 0.2-0.3 V swing that the timing did not make.
     - medium
     - The replica ends the read wordline; every item of the budget is counted.
     - Row active_power (bench power, all 16 columns live; unmet on the drawn core,
       pending) and the read bench's split and low-bitline level.
   * - R9
     - The model timed the read by C V / I, leaving out the chain that fires SAE.
     - medium
     - Access = t(CLK to SAE) + t_sa + t_out from block runs.
     - Row model_read_access (model bench: t(CLK to SAE) from the access-path block,
       t_sa from the sense amplifier's block; C_BL and I_cell only give the split); row
       model_sense_margin.
   * - R10
     - Pattern and wake on the whole array as transistors take hours at five corners.
     - medium
     - Live row and column as transistors, the other cells as their measured
       capacitance; only Q saved.
     - .ci/run prints each bench's time (README, Benches and run time).
   * - R11
     - fs at 1.98 V, -40 C was the mildest point for PMOS against NMOS; no slow point
       at 105 C.
     - medium
     - fs at 1.62 V, -40 C; read access and wake also held at ss, 105 C.
     - Locked rows read_access_slow_hot and wake_time_slow_hot.
   * - R12
     - Merging a pair's drains onto one island moves no figure, so the planned layout
       fault had nothing to fail.
     - medium
     - A command reads the drawn cell and counts merged non-exempt pairs.
     - Rows separation_merged and separation_distance (slice.toml); the fault
       merged_island.
   * - Case 1
     - Drive ratios were checked on nominal devices only; a bit whose local threshold
       shift eats the margin passes.
     - high
     - Each cell device skewed 4 sigma (the kit's local Vth mismatch) the way that hurts
       recovery, write and read disturb.
     - Rows strike_skew_recovery and the skewed write and read-disturb rows.
   * - Case 2
     - I1/I2, I3/I4 and I5/I6 were exempted from separation before any simulation.
     - medium
     - The dnu tables show the three pairs recover for both values at every corner; the
       exempt list lives in one place and the dnu bench counts lost exempt pairs.
     - Own row dnu_exempt_lost (every corner); separation rows.
   * - Case 3
     - Edge k+1 after a wake is an access although a synchronous CPU samples READY low
       there.
     - medium
     - The README's interface says so: A, D and WE valid at edge k+1, WE low unless a
       write is meant.
     - Wake bench (a destructive write on the bus at edge k; the word survives).
   * - F1
     - SAE fired at a 1.33-1.43 V split and every read swung its low bitline to ground.
     - high
     - The replica trips sooner, SAE is one stage from the trip, and the wordline ends
       with SAE.
     - Read bench: split_mv and the low bitline's level after the read at every corner;
       row bitline_split_all at the sense margin; row active_power measured again.
   * - F2
     - The write driver's pull-ups floated at ~1.05 V and dragged the high bitline down
       by 95-191 mV during reads.
     - high
     - The cross-coupled pull-ups sit on VDDP (no enable device), a keeper of the high
       line.
     - Read bench: droop_mv with its own row at every corner.
   * - F3
     - The write driver's bench wrote 6T stand-ins, not the cell.
     - medium
     - wd_drive writes real sccs_cell instances.
     - Row wd_fall and the held line's droop from that bench.
   * - F4
     - CLK and the bus came from ideal sources with sharp edges; setup and hold were
       untested; the sense amplifier's benches had no bitline capacitance.
     - medium
     - A kit buffer on VDD drives CLK and the bus; a setup-and-hold bench; bitline loads
       on the sense amplifier's benches.
     - Setup and hold rows (ss, ff); offset and resolve rows with loaded bitlines.
   * - F5
     - Texts no longer true: the replica's comment, the "~1 V swing", datasheet pages
       citing configurations that do not exist, the review as prose.
     - low
     - One documentation folder, doc/; texts corrected; this table.
     - Reading.
   * - G1
     - No single split ceiling holds at all five corners.
     - high
     - Only the lower bound (the sense margin) gates at every corner; the swing is an
       aim at tt.
     - Read bench's split at every corner; the low bitline's level printed.
   * - G2
     - Dropping estimated wire loads loses the stub columns' bitline metal from the
       power row.
     - medium
     - Only a drawn block loses its estimates; the loads for cells not simulated come
       from cell_loads on the extracted cell.
     - Bench cell_loads on the extracted cell; the power figure before and after, in the
       design notes.
   * - G3
     - The read-access row's condition, the extracted slice, was never simulated.
     - medium
     - sram.toml lists the slice with its layout; the live column is the extracted slice
       plus twelve extracted cells.
     - Row read_access, marked extracted.
   * - G4
     - The separation rule could not fail for opposite-parity pairs and missed the
       access devices.
     - medium
     - Every diffusion on a node counts, access devices included; distances n+ to n+,
       p+ to p+ and n+ to p+.
     - Separation rows; the fault merged_island.
   * - G5
     - "Nothing floats" allowed PH tied to VSS, which drags the high line to
       V(low) + abs(Vtp).
     - low
     - PH idles at VDDP.
     - Read bench's droop_mv.
   * - H1
     - Active power missed by 40% on the drawn core: 14.99 pJ a write and 5.68 pJ a read
       at tt, 0.492 mW against 0.35.
     - high
     - The power bench prints each block's energy a write and a read beside the row; the
       wordline sharpened, the replica and sense enable re-timed, ctrl's D latches gated,
       in three recorded attempts (0.457 mW on the corrected bench before them, 0.419 mW
       after). The row stays unmet and pending, with the bound of each block; the aims
       themselves add up to 0.43 mW.
     - Row active_power (pending); power bench's e_write_* and e_read_* figures; the
       attempts' table in the design notes.
   * - H2
     - At fs, 1.98 V, 105 C the cell's write left the live row half written (16 read
       errors in the read bench).
     - high
     - fs now sits at that point (1.98 V, 105 C), and the cell was re-sized inside the
       window: access 0.55/0.25, pull-downs 0.42/1.2, pull-ups 2.0/0.2.
     - Rows write_time, read_access and pattern at fs; skew_write_time at fs.
   * - H3
     - READY rose only at edge k+1, which the wake figure counts as the first access, so
       a host that samples READY at the clock's rise first accessed at edge k+2, while
       the RTL comment said READY high means an access at that edge.
     - medium
     - READY is a status with a fixed one-cycle wake latency, low through cycle k and high
       from edge k+1, the first access. The RTL comment, the datasheet's pin table and
       interface and the README say so. The RTL's behaviour is unchanged.
     - Wake bench (ready_errors, from both starts); row wake_ready (every corner); fault
       ready_early also fails wake_ready when wake_seq is synthesised again.
   * - H4
     - The skewed rows ran the cell's schematic, with no wire load, and their skew
       replaced the corner's own threshold shift.
     - medium
     - The skewed benches run the extracted cell, its devices named by role, with the
       skew added to the corner's delvto.
     - Rows strike_skew_recovery, skew_write_time, skew_write_cells, skew_disturb_flips
       (marked extracted); tests/test_skew_extracted.py.
   * - H5
     - The sense amplifier's offset and resolve benches loaded each input with 30 fF,
       where the drawn column is about 60 fF, so kickback moved the floating inputs
       further than on the real line, and the offset set the bound of bitline_split_all.
     - medium
     - Each input carries the drawn column as the read sees it: 16 cells at cell_loads'
       read-swing load and the column's own precharge and write driver. The offset at
       every corner and at the two low-supply crossings sets the bound of
       bitline_split_all and bitline_split_low_supply (136 mV).
     - Offset bench (50 samples; rows sa_offset_mean and sa_offset_sigma at ss, the other
       corners in the design notes); row sa_resolve (every corner, both
       configurations).
   * - H6
     - BL coupled 0.76 fF a cell to the metal1 wordline and BLN 0.13 fF, so each
       wordline rise lifted BL about 19 mV more than BLN.
     - medium
     - Redrawn cell: BL and BLN connectors are 180-degree images of each other on the
       cell's edges, and the wordline runs on metal3 across the middle.
     - Bench cell_loads prints both lines and their coupling to the wordline.
   * - H7
     - The read bench's read errors and the write bench's read-back were printed and
       gated nothing, so a write that did not hold could still give a write time.
     - low
     - Rows on both at every corner.
     - Rows read_errors and write_readback.
   * - H8
     - An ideal switch held VDDP at 0 V during the sleep in the wake and leak benches, and
       the latches' worst states at a partly collapsed VDDP were not built.
     - low
     - The start state is set by .ic with nothing on the rail. The wake bench runs from
       VDDP at 0 V and from 0.6 V, the lowest level at which ctrl's latches hold a clean
       state at every corner, with the latches set to the write that must not land. The
       leak, seq and header benches lost their switches too.
     - Rows wake_time, wake_time_slow_hot and wake_ready (each start's wake time printed);
       row pd_leakage; tests/test_gen_benches.py.
   * - H9
     - The power bench's stub columns carried a 0.3 V swing's bitline load for full-swing
       writes, and its first measured write flipped 8 of 16 bits.
     - low
     - cell_loads measures the full-swing load too (3.03 fF a cell at tt against 2.87 fF);
       the stub columns of every bench that writes them take it, and the live row starts
       at the complement of the first write.
     - Power bench (c_stub_bl_cell_ff printed; 16 of 16 bits flip in each of its four
       writes); tests/test_gen_benches.py.
   * - H10
     - ``make setup pattern`` on a fresh clone built the netlists but not the layouts,
       and ``signoff sim`` stopped at the missing sccs_cell.mag.
     - medium
     - ``make build`` (netlists and layouts) is a prerequisite of pattern, signoff,
       model, plots and crossings; CI calls the same target.
     - ``.ci/run`` on a fresh clone with an empty HOME.
   * - J1
     - The cells' share of a write cannot drop by a narrower pull-up alone, because
       at ss and sf cold the pull-up already only just beats a struck pull-down.
     - high
     - The window is widened by longer pull-downs (L 1.2) with a 2.0/0.2 pull-up; the
       power row stays pending for its own work.
     - Sizing table in the design notes (each cell tried at the four walls, with its
       energy a flip); power bench.
   * - J2
     - The read's aims sat under the sense margin: a split of 228 mV at every corner put
       tt near 350 mV, and a faster latch at W 3 and L 0.15 kept the old gate area and
       offset.
     - high
     - The sense amplifier is redrawn with a latch pair of W 6 at L 0.15 and an input
       pair and tail of W 2 in a 13.65 um cell, with Q taken from the output latch. Its
       sigma halved, so the split's bound fell to 136 mV; its energy a read rose by a
       third, which the power row carries.
     - Rows sa_resolve, sa_offset_mean, bitline_split_all, bitline_split_low_supply;
       power bench (energy by block); the sense amplifier's attempts in the design notes.
   * - J3
     - The BLN contact sat mid-cell and rows stacked by translation, so only BL's
       contact could be shared.
     - medium
     - New floorplan: BL contacts on the bottom edge, BLN contacts on the top edge,
       rows mirrored; the cell is 8.00 x 7.44 um.
     - Bench cell_loads (2.86 fF on BL, 2.87 fF on BLN at tt); separation rows and the
       fault merged_island on the new cell; LVS of column_slice with rows 1 and 3
       mirrored.
   * - J4
     - A second wordline track adds load to every wordline while the replica's wordline
       stays put, and the split at ff sat 11 mV over its bound.
     - high
     - The replica's wordline runs through the rows' own gate and taper from WLEN into a
       quarter driver and load, and SAE is one stage from RBL; the split is 343-447 mV over
       the corners and 271 mV at fs, 1.62 V, 105 C. The untapped track's load waits for
       the drawn array.
     - Rows bitline_split_all (every corner) and bitline_split_low_supply (ff and fs,
       1.62 V, 105 C).
   * - J5
     - The power row averaged in a write that flipped half its bits.
     - medium
     - The live row starts at the complement of the first measured write, so every
       measured write flips all 16 bits.
     - Row active_power; tests/test_gen_benches.py checks the 16 flips of each write.
   * - L1
     - The wordline's slow edge (0.87 ns 10-90% at tt) set most of the write's
       contention in the cells.
     - high
     - A taper of two inverters behind the row's select gate into a 12 um driver: 0.20 ns
       at tt in the write bench. The cells' energy a write fell from 3.93 to 2.13 pJ.
     - Row wl_rise (write bench's 10-90% rise, every corner); power bench's
       e_write_cells_pj.
   * - L2
     - No wordline edge wrote the old cell at fs, 1.98 V, 105 C.
     - high
     - Fixed by the cell's size, not by the wordline: the chosen cell writes there with
       the full rail, so no write assist is built.
     - Rows write_time and skew_write_time at fs.
   * - M1
     - The kit's sf has the fast NMOS and the slow PMOS, so the strike rule was never
       run at its worst point; at sf, 1.62 V, -40 C the old cell recovered in 2.09 ns
       and lost 3 exempt pairs.
     - high
     - Corrected corners (sf 1.62 V -40 C, fs 1.98 V 105 C) and the cell re-sized at
       those points.
     - Rows snu_recovery, dnu_exempt_lost and cell_strike_recovery at sf; sizing table
       with the strike at 20% less and more node capacitance.
   * - M2
     - A write-assist rail shared by the two words of a row pair leaves the other word's
       cells on a lowered rail through a write.
     - high
     - No write assist is built, because the chosen cell writes at fs hot on the full
       rail. If one is built later, it gets one rail for each word and byte.
     - None needed while there is no assist rail.
   * - M3
     - The clamp bench held a copy of the old 2 um driver, so a re-sized driver would not
       have been seen.
     - high
     - The clamp bench instantiates row_decoder, selected with WLEN high, on a wordline of
       16 extracted cells; wl_clamp is 16 um against the 12 um driver.
     - Row clamp_holds_wl at every corner.
   * - M4
     - WLEN was left out of the driver's re-size, and the replica's single-gate RWLEN did
       not track a heavier WLEN.
     - high
     - The row's NAND stays small and a taper drives the driver, so WLEN keeps its 17
       small gates; the replica copies the row's gate from WLEN.
     - Rows bitline_split_all and bitline_split_low_supply.
   * - M5
     - Three energy aims sat below their own bounds.
     - medium
     - The aims were raised to the measured floors; the power bench's per-block table is
       held against them in the design notes.
     - Power bench; the attempts' table in the design notes.
   * - N1
     - The replica's stacks and loads were those of the old cell.
     - high
     - The stacks take the cell's sizes (0.55/0.25 over 0.42/1.2), RWL a quarter of
       the new wordline (18 fF), RBL retuned to 88 fF.
     - Rows bitline_split_all at every corner and bitline_split_low_supply at ff and fs,
       1.62 V, 105 C.
   * - N2
     - The clamp's worst case is fs at 1.98 V, 105 C, where its NMOS is weakest against
       a strong driver PMOS.
     - high
     - The clamp is sized there against the decoder's own row (16 um: 191 mV against
       300); its junctions are on every wordline in the benches, and CLAMP goes through a
       kit buf_8, which the seq and wake benches carry.
     - Row clamp_holds_wl at every corner, fs included; rows seq_transistors and
       wake_time.
   * - N3
     - The write driver's pull-down takes away about as much access current as the
       step between an access size that writes and one that does not.
     - high
     - The sizing table's write column is taken in the live column with the drawn
       write driver, nominal and skewed. The chosen access W 0.55 keeps a step of
       margin: W 0.45 still writes there (0.67 ns on the sizing proxy).
     - Rows write_time and skew_write_time at fs.
   * - P1
     - Split and wordline-rise figures come from testbenches whose stub columns load the
       live row with the leaf cell, lighter than the shipped column's rows.
     - medium
     - The documents name that load and its shipped-load runs.
     - Datasheet section 4; pending wl_rise_shipped_load.
