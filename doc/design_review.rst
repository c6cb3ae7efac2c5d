Design review
=============

The plan of the spine driver study was reviewed before any layout was drawn, from the sides of normal operation, limits and errors, and budgets. The reviewers worked by reading, hand calculation and small schematic-level ngspice decks. Every fault they found was fixed in the plan, and the table below gives the test or run that covers each fix. A fix whose test belongs to a part that is not built yet stands in signoff/pending until that part exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a tap strip under each rail and every second slice mirrored, the stack needs 2.88 um (2.96 um with a gate contact between the device rows). That exceeds the 2.72 um pitch, so no slice can pass DRC.
     - high
     - Taps sit in a local tap column at the left end of each slice, under the met2 input stripe, and none runs along a rail. The stack is then about 2.47 um. When drawn with a gap of 0.27 um between the tap column and the first diffusion, the implants that Magic generates left nsdm and psdm slivers narrower than 0.38 um (KLayout rules nsdm.2 and psdm.2). The gap was widened to 0.65 um, so a slice of F pairs is 2.36 + 0.44 F um wide.
     - signoff drc on spine_inv_unit, spine_inv_slice and spine_column64, where the column checks 64 abutted slices with every second one mirrored. Passes.
   * - R2
     - make layout drew the rivals from sizes.tcl before make sizes rewrote it, and the fits that set C_unit ran after the rivals. A CI run could judge a stale layout and leave a different sizes.tcl behind.
     - high
     - The build runs in a fixed order (templates and column, fits, sizes, rivals, views, benches). layout/sizes.tcl is committed and make check never rewrites it. It recomputes the sizes into build/ and fails when a committed stage differs.
     - make check's sizes comparison (checks/sizes.tcl against the run's own figures), with tests in tests/sizes.test of a stage that differs, sizes 0.04 and 0.06 pairs from an edge and a missing or garbled report.json. make layout draws the drivers from the committed sizes.tcl, and only ``make sizes`` writes it.
   * - R3
     - Sizes can fall on a rounding edge. A 0.4 % change in C_in moves chain4's last stage between 74.49 and 74.55 pairs, and a 74-pair layout against a hand-written 75-pair schematic is 1.35 % off, beyond the 1 % that LVS allows.
     - high
     - Rival and tile schematics are generated from sizes.tcl and never from layout, and a test holds their finger counts equal to it. Stage 1 rounds down, so no rival's input capacitance exceeds clkbuf_16's. A recomputed size within 0.05 pairs of a rounding edge accepts either neighbour.
     - The schematic-against-sizes test (tests/schematic.test, which also refuses a schematic with one finger more and holds the committed driver and tile schematics equal to the generator's) and signoff lvs on all five drivers and all four tiles, which passes.
   * - R4
     - The column had only its input A. Once the spine's resistance is extracted its far end is an unnamed node, so the far-end slew, the kit ratio and the sweep had no common point to measure (chain3 gave 188 ps at A but 220 ps at the far end).
     - medium to high
     - Every driver is measured at row0_out and row63_out through the same column netlist. The far-end slew is read at the gate of row 63's receiver, which the bench finds in the extracted netlist from row63_out. The bench fails when it cannot find that node.
     - The outputs row0_out to row63_out are named in the column's schematic and labelled in its layout, and each tile names row0_out and row63_out in its own top cell, because LVS of the flattened tile cannot tell the 64 alike receivers apart. The node finder (benches/farend.tcl) and tests/farend.test, with a small extracted netlist, a missing node, devices gated from two nets and garbled files. The receiver's gate strap has resistance, so its six fingers sit on six pieces of the spine, and the bench takes the worst slew over them. The spine and rivals benches run at tt, ss and ff.
   * - R5
     - A binding bar of 0.80 against clkbuf_16 left almost no margin (chain3 at 0.78 to 0.80 at tt and 0.75 to 0.77 at ss and ff), and a goal of 0.60 was out of reach.
     - medium
     - The binding bar is 0.85 on the upstream-stage path and the stretch goal is 0.75, both in signoff/spine.limits.toml. They are set again once the first extracted rival is measured, and never loosened.
     - The spine bench, which measures spine_chain4 at 0.983, 0.891 and 1.019 of clkbuf_16 at tt, ss and ff on the worse like edge, the spine's falling edge at every corner. That row compares two extractions, because signoff gives clkbuf_16 no resistance, so it stands open in signoff/pending with a 'tool:' reason. The like-for-like row against clkbuf_16 extracted with resistance by the project gives 0.874, 0.822 and 0.878 and is missed too, on the same edge, and stands in signoff/pending with these figures. The rivals bench reports every other driver's two ratios as stretch rows.
   * - R6
     - Loading the kit's models costs ngspice about 4 s a session, so about 1,850 separate runs need about 149 CPU-minutes, beyond the CPU budget and beyond an hour of CI on 2 cores. The benches also ran twice, in make study and in signoff.
     - high
     - One ngspice session loops over a whole grid with alterparam (36 points in 3.6 s against 133 s as separate runs). The benches run once, inside signoff run, and make study reads report.json. The sweep runs at tt only and outside CI. Budgets are counted in sessions.
     - make check prints the number of ngspice sessions the project's own code ran, their CPU time and the largest peak memory, and the number that signoff ran with the CPU time of its whole run. The column bench runs one session a corner, and the characteriser one session for each cell, corner and arc (36 grid points with alterparam) and one for each cell's leakage. Covered.
   * - R7
     - A plain spine deck holding every driver and a column for each is about 9,500 transistors, about 7.6 GB a corner. Both large benches at three corners would need 52 GB.
     - medium
     - The spine and rivals benches are command benches that run one driver per ngspice session in the worker pool.
     - The peak memory in make check's session report. The column bench is a command bench with one session a corner, and the spine and rivals benches run one driver a session (about 530 MB for chain4 and the column). Covered.
   * - R8
     - With every driver in one bench, spine_inv1 reaches 80 % about 2 ns after its input at ss. A window sized for $top makes that measure fail, which voids the run and fails $top's binding rows although they are met.
     - medium
     - The binding spine bench holds only $top and clkbuf_16. Every other driver is in the stretch rivals bench, whose measures are listed in may_fail. The transient window is 8 ns.
     - The spine and rivals benches at ss, where spine_inv1's far-end slew of about 2 ns is measured within the window. The rivals bench notes a rival without a tile that it cannot measure (spine_inv_large or buf_16) and leaves its figures out, which its may_fail list allows, and a test (tests/spine.test, report-rival-noted) holds it to that. A tile, or a driver that has one, fails the bench instead (K1). signoff runs a command bench only when a row reads its figures, so every rival has stretch rows in signoff/spine.toml.
   * - R9
     - A tile carries its own 500 fF, so its delay ranges at tt, ss and ff (219, 307 and 172 ps for chain3) do not overlap, and a Verilog delay taken from the tt table lies outside the ss and ff tables.
     - medium
     - Tiles have no output port. From outside they are a load on A, and the spine bench judges them at every corner. A driver's Verilog is confirmed with ``signoff run --only liberty`` before it is committed.
     - signoff liberty on the five drivers and the four templates, which passes at tt, ss and ff. The Verilog writer refuses a ``specify`` delay outside any corner's table range. The tiles have no output and no Verilog, and the spine benches judge them at every corner.
   * - R10
     - The sweep had only the 64-row load. Building 256 rows from four parallel columns gives four 174 um spines (about 19 ps of wire delay) in place of one 696 um spine (about 311 ps).
     - medium
     - The sweep draws columns of 16, 32, 128 and 256 rows with the same script. cell::column in layout/cell.tcl already takes the row count.
     - The sweep part, not built yet, stands in signoff/pending.

Second review
-------------

A second reading of the plan found four more cases. They were found by reading alone, and none was simulated at the time because the parts they concern were not built. Each stands in signoff/pending with the rule below until its part is built, and the status names the tests in tests/spine.test that fail on the case that the rule describes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 45 20

   * - ID
     - Failing case
     - Rule
     - Status
   * - S1
     - A figure given as one number does not say which edge it judges. A mean ratio of 0.84 can hide a falling edge at 0.91, and a duty cycle of -17 % passes a maximum of 10.
     - In the spine bench, kit_ratio is the worse of the rising and falling ratios, each comparing $top and clkbuf_16 on the same edge of the spine. skew_ps and slew_far_ps are taken on the worse edge, and duty_pct is an absolute value. The column bench built now already prints both edges and takes the larger as load_fF.
     - Built in the spine bench. judge-fall-worse and judge-rise-worse give 0.95 where a mean would give 0.875, judge-skew-edges takes the worse edge in either order, and judge-duty gives 9.52 % for a rise 30 ps faster or slower than the fall.
   * - S2
     - An inverting driver such as spine_chain3 could pass as a replacement for clkbuf_16, which does not invert.
     - $top must be non-inverting (spine_chain2 or spine_chain4), and signoff/spine.toml names spine_chain4. The spine bench fails when the polarity of $top differs from that of clkbuf_16. spine_chain3 stays a stretch rival and is reported as inverting.
     - Built in the spine and rivals benches, which take the polarity from the simulated levels, not from the cell's name. polarity-differs fails the spine bench for an inverting chosen driver, and rivals-inverting reports chain3 as inverting and compares like edges of the spine (0.75, where unlike edges would give 1.0).
   * - S3
     - The binding spine bench never simulated the tiles, so the drawn joint between $top and the column was not judged there.
     - The tile of $top runs in the binding spine bench as a session of its own. slew_far_ps and skew_ps are the worse of the tile and the separately joined netlists, and a failed measure on the tile fails the bench.
     - Built in the spine bench. sessions-spine runs the tile as a session of its own, judge-tile-worse and judge-joined-worse take skew and slew from whichever is worse, spine-without-tile fails without the tile, and report-tile-fails fails the bench when the tile cannot be measured.
   * - S4
     - A bare NAND2 clock gate cuts or adds a pulse when enable changes while the clock is high.
     - A latch that is transparent while the clock is low drives the enable input of the NAND2. Its setup and hold are characterised, and a bench moves enable in both phases of the clock.
     - Clock-gated driver not built yet.

Stage floorplan review
----------------------

The stage floorplan changed after the first cells were drawn. Stacking every stage to as many slices as its pairs need left more than half of chain4's area as filler, so every driver is now three slices tall and every stage after the first spans all three. One reviewer who had no part in the change worked it through with Magic extractions of the slice primitives, the kit's KLayout deck and ngspice at tt and ss.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The gate of a slice was a poly bar fed by one poly contact at the input end. With resistance extracted, a 25-pair slice had 327 ohm to its first gate and 64 ohm more a pair, an Elmore delay of about 66 ps (11 ps at 8 pairs). That would move chain4's ratio to clkbuf_16 from about 0.81 to about 0.90, over the binding 0.85.
     - high
     - The middle met1 track between the diffusions is a gate strap from the input stack over the whole slice, with a poly contact on every source stripe that has a gate to its right, which is one every two fingers. The p-diffusion moved 0.045 um up so that the contact keeps 0.19 um from the n-diffusion and 0.235 um from the p-diffusion. The output strap runs on a met1 track over the p-diffusion (1.60 to 1.86 um). Every cell is extracted with ``parasitics = "rc"``.
     - signoff drc, lvs and pex on spine_inv_unit, spine_inv_slice and spine_column64 with resistance extracted, which pass. The scratch 25-pair slice drawn both ways by ``make gatefeed``, whose delays are in the results. The fanout bench, which fits the unit and 8-pair slices with the strap at every corner (the results page, section "Fanout fits"). The spine bench measures chain4, drawn with the strap, at 0.983 of clkbuf_16 at tt on the worse like edge. The ratio on the spine's rising edge is 0.832, and the falling edge misses because clkbuf_16's own fall is fast (334 ps at tt). That miss stands in signoff/pending as the against_kit row.
   * - T2
     - Spreading stage 1 over three one-pair slices adds input wiring. It measured 9.22 fF against 7.67 fF for one 3-pair slice, which is 1.13 times clkbuf_16's 8.17 fF, so rounding stage 1 down no longer keeps a driver's input capacitance within the budget.
     - high
     - Stage 1 is one slice of s1 pairs with filler slices above it, and every driver is three slices tall. make check compares every driver's input capacitance with clkbuf_16's.
     - checks/cincheck.tcl in make check, which compares each edge of pin A of spine_inv1, chain2, chain3 and chain4 in the tt Liberty file with cin_kit_fF, with tests of a case just past the limit, each edge over in turn and missing figures.
   * - T3
     - Stage k's output strap overlaps stage k+1's input pad under the stripe that they share, in every slice. Cutting the stripe only splits the inner net into pieces that are each still driven, and a cut below the lowest via changes nothing, so the planted cut could not fail LVS.
     - low
     - The planted cut removes the via that joins stage 1's output strap to the shared stripe, so stage 2's gates float.
     - The cut_inner_node faults on chain2, chain3 and chain4, each caught by lvs on its own cell in signoff's faults check.

Review of the kit reference and the skewed driver
-------------------------------------------------

chain4 missed the bar against clkbuf_16, and a second extraction showed that signoff gives the kit's cells no resistance. The plan then gained the kit's cells extracted with resistance, a like-for-like row, tile rows in the rivals bench and the skewed driver spine_skew4. One reviewer who had no part in these changes worked them through with the build's fits, the kit's Liberty tables and scratch decks. A row whose part is not built yet stands in signoff/pending until it is.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - A tile's stand-in bench passes when its binding rows hold. If spine_tile_chain2's session, or spine_chain2's own measure, failed at ss, the rivals bench still printed the other tiles' figures and spine_tile_chain2 passed unsimulated. The chosen driver's tile stood in through the spine bench, whose against_kit row stays open.
     - high
     - Every tile, the chosen driver's included, runs in the rivals bench and names it as its stand-in. The rivals bench prints tile_ratio for every tile and edge, whose only binding row is the tile joint (0.9 to 1.1), and it exits non-zero when a tile or a driver that has a tile cannot be measured, or when a tile moves the spine unlike its driver. The other rivals' measures stay in may_fail. The spine bench keeps the chosen driver's tile for its skew and far-end slew.
     - tests/spine.test: rivals-tile-log-missing fails the bench when one tile's waveforms are missing, rivals-driver-log-missing when the driver's are, tile-ratio-polarity and tile-ratio-no-driver on a tile unlike or without its driver, rivals-tile-ratio and tile-ratio-edges on the ratios, report-rival-noted on spine_inv_large, which is only noted. signoff logic passes on all four tiles through the rivals bench, whose tile ratios lie between 0.993 and 1.057 in make study on 9efd62f.
   * - K2
     - With this build's fits the skew grid picks factors 0.9, 0.7, 1.1 and 0.6 (ratio 0.7557), and with clkbuf_16 1 ps faster on one edge it picks others (92/55 fingers in stage 4, ratio 0.7563), so a sizes check would fail after any 1 ps change. The fanout bench printed no slope for each edge.
     - medium
     - The chosen skew factors are committed with their predicted ratio, the finger counts are recomputed from them, and the factors stand while their ratio lies within 0.5 % of the grid's best. The fanout bench prints each edge's slope and intercept.
     - checks/sizes.tcl in make check recomputes spine_skew4's finger counts from the committed factors and searches the grid in the same run, with cases in tests/sizing.test at 1.0049 and 1.0051 and at 0.9951 and 0.9949 of the grid's best (skew-judge), and in tests/sizes.test of factors far from the best on either side (skew-outside), a duty past the limit, a finger count that differs, committed factors that overfill a slice, and each new figure missing or garbled. tests/sizing.test also holds the search to a hand calculation of one skewed chain, to a brute force on a small grid, to a tie and to ratios unequal in both orders. tests/fanout.test holds slice_tau_rise_ps, slice_tau_fall_ps and their intercepts to a hand fit of three points. On the run that wrote layout/sizes.tcl the committed factors 0.9, 0.7, 1.2 and 0.6 are the grid's best (ratio 0.7564), and clkbuf_16's falling arrival 1 ps earlier moves the best to 1.1, 0.7, 1.2 and 0.6, which the band absorbs.
   * - K3
     - The netlist with resistance was to be checked against the kit at tt only. At ss it is 15 to 17 % faster than the kit's ss tables, the size of gap for which signoff's netlist is set aside.
     - medium
     - checks/kitcheck.tcl compares every kit cell at one point of each corner's Liberty table, within 0.8 to 1.2 and within 0.9 to 1.1 at tt, and the results page states the ss gap.
     - checks/kitcheck.tcl in make check at tt, ss and ff, with tests/kitcheck.test (a case just past each end of each band on each edge, swapped edges, a device missing or of another size, missing, empty and garbled netlists and Liberty files, and signoff's netlist offered in place of the other at tt, which fails). clkbuf_16 lies within its bands at every corner (0.826 and 0.846 at ss). buf_16 at tt and ss and dlclkp_4's rising GCLK at ff miss theirs and stand in signoff/pending as study:kitcheck rows, which kitcheck reads, so an unlisted miss or a listed pass fails make check.
   * - K4
     - The skew is bought with duty. The probe's skewed chain gives 21, 24 and 19 % duty at tt, ss and ff against chain4's 3.1 % at most, and capping duty at 10 % moves its predicted ratio from 0.756 to 0.804.
     - medium
     - The search keeps the predicted duty no larger than clkbuf_16's own with resistance (24 % at tt). The duty row stays, and the results page gives every driver's duty beside its ratio.
     - tests/sizing.test (skew-choose and skew-search-limit) holds a candidate 1e-9 past the duty limit out of the search and one at the limit in. The spine bench prints spine_skew4's duty_pct, which misses the stretch row of 10 % at every corner (23.4, 24.8 and 21.7 % at tt, ss and ff in the sign-off run on commit 96aa034), and the results page gives every driver's duty beside its ratio.
   * - K5
     - The CPU budget left out the gating bench's second kit-pair netlist (nine sessions, about 10.5 CPU-minutes) and the gated driver's own characterisation, so the additions summed to 57.7 to 60.7 of 60 CPU-minutes.
     - medium
     - The kit pair runs on signoff's netlists at tt only in the gating bench, and the budget counts every addition.
     - The gating bench is not built yet and its rows stand in signoff/pending. make check prints its sessions and CPU time, and each closing note gives them against the budget. With spine_gated_chain4 characterised and the gating bench still to come, .ci/run on a fresh clone of commit 1ea11b5, with the machine to itself, counted 308 sessions and at most 51.0 CPU-minutes. The driver's CLK to GCLK arc took 231 CPU-seconds over three corners and its constraint searches 691.
   * - K6
     - The skewed chain was sized with every stage's falling-output effort, but on the spine's falling edge stages 1 and 3 make a rising output. The result was not wrong, only the method's statement.
     - low
     - Stage i's effort is that of the output edge it makes on the path, in sizing and in prediction.
     - tests/sizing.test: stage_edge on both spine edges, a hand calculation of a two-stage skewed chain whose first stage makes a rising output on the spine's falling edge (skew-hand), and factors of 1.0 that give the balanced sizes. checks/pathcheck.tcl predicts each spine edge of spine_skew4 the same way and finds its ramp-driven arrivals at 0.961 and 0.973 of the prediction (rise, fall) at tt in the sign-off run on commit 96aa034.

Review of the clock-gated driver
--------------------------------

spine_gated_chain4 folds the kit's clock gate into the spine driver: a latch transparent while CLK is low, a NAND2 stage of CLK and the latch's output, and three inverters. Its plan was reviewed before it was drawn, with schematic-level probes at tt of the latch's constraints and a count of the characterisation's transients.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The plan took GATE's hold as the two inverter delays by which the latch closes late (54 to 59 ps at tt). At tt a rising GATE 15 ps after CLK already moves nothing, and a falling GATE's hold is about -12 ps. signoff's arcs check disturbs each constraint 30 % short of its stated value, finds the cell untouched, and fails it, at ss and ff too.
     - high
     - Each constraint is found by a pass and fail search on the extracted netlist with signoff's pass rule (GCLK ends within 30 % of the swing from the right rail, and where it should stand still it never reaches half the swing). One search for each GATE edge and point gives its setup and its hold, written as signed rise_constraint and fall_constraint tables.
     - char/constraint.tcl, with tests/char_constraint.test: the search against a 1 ps sweep on a small latch netlist for both GATE edges (search-rise-sweep, search-fall-sweep), a bracket that must widen, a window with no boundary that fails with a message and never returns an end, the pass rule just inside and at each limit, and truncated, garbled and inconsistent logs. signoff's arcs check passes spine_gated_chain4's setup and hold of both GATE edges at tt, ss and ff: at one point of each table the cell works just past the stated value and is disturbed 30 % short of it (.ci/run on a fresh clone of commit 1ea11b5). At tt with both slews at 10 ps, a rising GATE is still stored 17.2 ps after CLK rises and a falling GATE's hold is -9.8 ps.
   * - G2
     - Constraint tables of 6 x 6 slews for each GATE edge, each searched from scratch, cost 43 to 86 CPU-minutes over three corners, past the 60 CPU-minute budget and past 60 minutes of CI on 2 cores.
     - high
     - 3 x 3 constraint tables of CLK and GATE slews (10, 120 and 500 ps), as in the kit's dlclkp_4. Each search starts from the boundary of its neighbouring points with a 20 ps bracket that widens a fixed number of times, and stops at 0.3 ps. One ngspice session holds a corner's whole table for one GATE edge.
     - make check's session count and CPU time. In .ci/run on a fresh clone of commit 1ea11b5, with the machine to itself, the six search sessions ran 575 trials and 18 charge transients in 691 CPU-seconds, about 3.8 CPU-minutes a corner against the plan's 2, because a trial on the extracted netlist costs about 1.2 CPU-seconds and the first row and column of each table take 12 to 14 trials (a single neighbour lies 20 to 80 ps off). The whole make check stayed within budget at 308 sessions and at most 51.0 CPU-minutes. The trial window was cut from 2 ns to 1 ns after CLK's edge, because GCLK rises 0.59 ns after CLK at ss with a 500 ps CLK slew into 20 fF (lib/spine_ss.lib), which leaves room for a late edge near the boundary.
