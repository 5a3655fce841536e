Design review: cases from the second review of the plan
=======================================================

Three cases found by reading the plan and the specification (no simulation). Each is
checked here against the design as built; the first-cut figures come from
``signoff sim signoff/sram.toml BENCH --corner C`` on the schematic (the README's results
table names the run of every figure).

Case 1: drive ratios never checked with mismatch
------------------------------------------------

Held for the plan. The cell's recovery rests on each storage PMOS out-driving the NMOS on
its node, its write on the access device beating that PMOS; the plan's benches used
nominal devices only, so a bit whose local threshold shift eats the margin would pass
sign-off. Three of the macro's 1,536 nodes beyond 2 sigma is the expected count, not the
exception.

Answer: the bench ``strike_skew`` runs the strike bench with every device of the cell
skewed 4 sigma in the direction that hurts recovery: each pull-up weaker and each
pull-down stronger, by ``alter delvto`` on each device. Sigma is the kit's own local
threshold mismatch: ``models_fet.spice`` adds ``sw_mm_vth0 / sqrt(l w mult)`` to each
threshold and ``models_global.spice`` sets ``sw_mm_vth0`` to 3.356e-3 V um (nfet) and
5.856e-3 V um (pfet): 7.3 mV on the 0.42/0.5 pull-downs, 8.0 mV on the 2.7/0.2 pull-ups,
so 29 and 32 mV at 4 sigma. The project's row ``strike_skew_recovery`` holds it to the
locked 2 ns at fs (cold, weakest PMOS), sf (hot) and ss. The write side with the opposite
skew and read disturb are not built yet and stand in the pending list.

Case 2: three node pairs treated as recoverable without proof
-------------------------------------------------------------

Held for the plan, which exempted I1/I2, I3/I4 and I5/I6 from separation before any
simulation. The dnu bench now prints the 15-pair table for both stored values at each of
the five corners (ss at -40 C only, as the row asks no 105 C run): all three pairs recover
for both values at each of them, the slowest in 1.32 ns at ss (``signoff run
signoff/sram.toml``, the dnu bench's post.log at each corner). Nine pairs recover for each
value at tt, ss, sf and fs, twelve at ff. The rule for the layout, not drawn yet, stands in the pending list: a
pair shares a diffusion only where the dnu table shows recovery for both values at every
corner, and the layout test reads that table.

Case 3: the first access after wake happens while READY still reads low
-----------------------------------------------------------------------

Held for the plan: edge k+1 is an access although a synchronous CPU samples READY low
there. The interface in the README now states it: at the edge after the one that
samples PD low, A, D and WE must be valid, with WE low unless a write is meant; READY
rises at that edge and is not a wait signal for it. The wake bench drives a destructive
write on the bus at edge k itself (which is not an access) and checks that the word
survives.
