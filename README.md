# spinedriver-study

A spine driver takes one clock or reset net from the tree and drives a long wire (the spine) up a pitch-matched column of rows, every one of which taps it. This study is for chip teams that must choose such a driver. It draws rival drivers on SKY130, extracts them and measures them in ngspice against the kit's sky130_fd_sc_hd__clkbuf_16 driving the same column, so that you can choose the stage count from the load that your column really presents.

Every cell is built from full-custom slices of 2.72 um pitch, one sky130_fd_sc_hd row each. The slice primitives are in layout/slice.tcl and each cell has its own Magic Tcl script in layout/. A finger pair is an nfet of 0.55 um and a pfet of 1.10 um at L = 0.15 um, and a slice of F pairs is 2.36 + 0.44 F um wide. The gate of a slice is fed along its length by a met1 strap on the middle track between the diffusions, with a poly contact every two fingers, so a wide slice carries no poly bar delay. The output strap runs on a met1 track over the p-diffusion to the output stripe. Every cell is extracted with wire resistance, and the benches simulate those netlists.

## Cells

| cell | what it is | finger pairs | size |
|---|---|---|---|
| spine_inv_unit | unit inverter, the template for the fanout fits | 1 | 2.80 um wide, one slice |
| spine_inv_slice | a full stage slice of one inverter | 8 | 5.88 um wide, one slice |
| spine_nand2_unit | NAND2 template with the unit inverter's drive, for g and p of a NAND2 | nfet 2 x 2 fingers in series, pfet 1 finger each | 4.12 um wide, one slice |
| spine_nor2_unit | NOR2 template with the unit inverter's drive, for g and p of a NOR2 | nfet 1 finger each, pfet 2 x 2 fingers in series | 4.12 um wide, one slice |
| spine_column64 | the load, 64 receivers on a 0.60 um met2 spine with outputs row0_out to row63_out | 3 a row | 3.68 um by 174.56 um |
| spine_inv1 | rival driver, one inverter (output Y) | 3 | 3.68 um wide, three slices |
| spine_chain2 | rival driver, two tapered inverters (output X) | 3, 26 | 9.40 um wide, three slices |
| spine_chain3 | rival driver, three tapered inverters (output Y) | 3, 13, 52 | 17.32 um wide, three slices |
| spine_chain4 | rival driver, four tapered inverters (output X) | 3, 9, 26, 73 | 25.24 um wide, three slices |
| spine_inv_large | reference driver, one inverter of chain2's last stage (output Y) | 26 | 6.32 um wide, three slices |
| spine_skew4 | skewed driver, four inverters with their own nfet and pfet finger counts (output X), the chosen driver | nfet/pfet 3/3, 10/7, 21/25, 84/50 | 27.00 um wide, three slices |
| spine_gated_chain4 | clock-gated driver (CLK, GATE, output GCLK): a latch, a NAND2 template and three inverters | NAND2, then 4, 15, 56 | 21.86 um wide, three slices |
| spine_tile_inv1 .. spine_tile_chain4, spine_tile_skew4 | a driver and the column placed side by side as drawn, with ports A, VDD and VSS | | the driver's width plus 3.08 um, by 174.56 um |

In the two-input templates the series devices take four fingers in one diffusion and the parallel devices one finger each in the other. A is fed by a poly contact at stripe 1 and B at stripe 4 of the slice, each under its own met2 stripe, and Y is the met2 stripe at the right edge.


A drawn cell's LEF, its Liberty area and signoff's CELL.area_um2 include half a rail at each edge, so one slice is 3.20 um tall, while the kit's Liberty files give its cells' area on the bare 2.72 um row. The results page therefore gives every area on both terms, with half rails and on the kit's terms (the width times 2.72 um for each slice), and clkbuf_16's area on both terms beside them. Compare a drawn cell with a kit cell only on the kit's terms.

## Fanout fits

The rivals are sized by logical effort, whose parameters come from the fanout bench (benches/fanout.tcl). It runs inside `signoff run` at every corner, on the netlists that `signoff extract` writes. Each template is driven through two earlier stages of the same cell, each driving the next and as many further copies of its own input as the template under test has load copies, so that the input edge is that of a real chain. The template drives 1, 2, 3, 4, 6 or 8 copies of spine_inv_unit (of spine_inv_slice for the 8-pair slice). A NAND2 or NOR2 is driven on A and on B in turn, with the other input at its non-controlling level. The electrical effort h is the load's charge over swing divided by that of the driven pin, both measured through 0 V sources, and the delay is the mean of the rising and falling 50 % delays. A least-squares line d = tau (g h + p) is fitted to the six points of each case.

| figure | meaning |
|---|---|
| unit_tau_ps, slice_tau_ps | slope of the inverter's line (g = 1) |
| unit_p_inv, slice_p_inv | intercept over slope |
| g_nand2, g_nor2, p_nand2, p_nor2 | slope and intercept over the unit inverter's tau, the mean of pins A and B (each pin is printed too) |
| CASE_fit_residual_pct, fit_residual_pct | largest distance of a point from its line as a share of its delay, for each case and for all |
| CASE_fo4_rise_ps, CASE_fo4_fall_ps | lines through the rising and the falling delays, read at h = 4 |
| CASE_cin_fF, c_unit_fF | the driven pin's capacitance, and the 8-pair slice's over 8 |
| slice_tau_rise_ps, slice_intercept_rise_ps, slice_tau_fall_ps, slice_intercept_fall_ps | slope and intercept of the 8-pair slice's lines through its rising and its falling output delays, which size the skewed driver |

The specification holds fit_residual_pct at most 5 % at every corner. The bench also writes its points to points.tsv in its run folder. The 8-pair slice runs in four ngspice sessions and every other case in one, so a corner takes nine sessions.

After sign-off, make check runs the project's own comparisons in checks/ once at tt, against hand calculations, other simulations and the lecture notes' formulas:

- checks/sizes.tcl recomputes the drivers' sizes from the run and compares them with layout/sizes.tcl, as described under Drivers and Skewed driver.
- checks/cincheck.tcl requires the input capacitance of pin A of spine_inv1, chain2, chain3, chain4 and spine_skew4 in the tt Liberty file, each edge on its own and their mean, to be no larger than clkbuf_16's cin_kit_fF. spine_inv_large is printed but not judged.
- checks/crosscheck.tcl compares the column's load and clkbuf_16's input capacitance, each edge on its own and the larger of the two, with the gate and wiring capacitance that checks/handcalc.tcl sums over the extracted netlist, and requires each to lie within 0.7 to 1.3 times the hand figure.
- checks/charcheck.tcl compares the unit inverter's Liberty pin capacitance and delay slopes with hand figures from its extracted netlist.
- checks/ringcheck.tcl runs a ring of 11 spine_inv_unit, each driving only the next, and requires its stage delay to lie within 10 % of tau (1 + p_inv).
- checks/fitcheck.tcl compares each case's pin capacitance with the Liberty file, its rising and falling delays at four load copies with the Liberty tables at the same input transition and load, and g and p of NAND2 and NOR2 with 4/3, 5/3 and 2 p_inv.
- checks/kitcheck.tcl holds clkbuf_16, buf_16 and dlclkp_4 extracted with resistance to signoff's devices and to the kit's Liberty tables, as described under "The kit's cells with resistance".

study/solver.tcl gives the best stage effort rho from p_inv + rho (1 - ln rho) = 0, the path effort at which N and N + 1 inverters are equally fast, and chains of 1 to 6 inverters for a given H. `make fits` runs the fanout and column benches alone through `signoff sim` and prints their figures.

## Drivers

The drivers are sized by the path method from three figures of a sign-off run at tt: clkbuf_16's input capacitance (column.cin_kit_fF, 8.17 fF), the column's load (column.load_fF, 522 fF) and the capacitance of one finger pair (fanout.c_unit_fF, the 8-pair slice's over 8, 2.53 fF). For N stages the stage effort is h = H^(1/N) with H = load_fF / cin_kit_fF, and stage i takes cin_kit_fF h^(i-1) / c_unit_fF pairs. Stage 1 is rounded down, so that no driver's input exceeds clkbuf_16's, and every later stage is rounded to the nearest pair. spine_inv_large is a single stage of chain2's last stage, so its input lies outside that budget by design. It shows what a one-stage driver sized for the load costs the stage before it.

`make sizes` runs study/sizing.tcl on the last sign-off run in build/signoff/spine and writes layout/sizes.tcl, which holds each stage's real size, drawn pairs and rounding error, and then study/schematic.tcl writes the drivers' schematics from it. Both are committed, and make check never writes them. Instead, checks/sizes.tcl recomputes the sizes from make check's own sign-off run and fails when a committed stage differs. A stage whose recomputed real size lies within 0.05 pairs of a rounding edge accepts the size on either side of the edge, and the check lists it. The test suite holds every schematic's nfet and pfet finger counts equal to layout/sizes.tcl.

Every driver is three slices tall, mirrored like the column's rows 0 to 2, so its rails and wells line up with the column and its output stripe abuts the column's spine along the bottom three rows. Stage 1 is one slice in the bottom row with filler slices (rails, well and taps) above it. Every later stage spreads its pairs over all three slices as evenly as they go (73 pairs as 25, 24 and 24), and a narrower slice carries its output strap on to the common output stripe. The output stripe of one stage is the input stripe of the next, so the stages abut with no other routing. A slice holds at most 30 pairs after its tap column, because no diffusion may lie 15 um or more from a tap of its well. The rail pieces are joined by met3 straps in the middle of every stage.

spine_skew4 takes its stages from the variable skewed in layout/sizes.tcl, each with its own nfet and pfet finger counts, and cell::driver accepts such a stage as the list {n p}. The nfet and the pfet fingers are spread over the three slices separately, and each slice is as wide as its larger count. In a slice of unequal counts the shorter diffusion ends at its own last stripe. The gates beyond it cross the longer diffusion only and are cut back to the poly bar, so they keep their spacing to the shorter diffusion's end. A stripe beyond the shorter diffusion is contacted on the longer one only, where a source runs to its rail and a drain reaches the output strap through its li. Equal counts draw the same slice as one count of pairs.

| port | direction | meaning |
|---|---|---|
| A | input | met2 stripe at the left edge of stage 1 (all three rows for spine_inv_large) |
| Y or X | output | met2 stripe at the right edge over all three rows; Y for an odd stage count (inverting), X for an even one |
| VDD, VSS | supply | met1 rails at the slice edges, VSS at the bottom edge |

Two faults are planted in the drivers by `signoff run` as [[fault]] entries. Each patch in tests/faults/ edits a copy of one driver's layout script, and lvs must fail on that driver.

| fault | drivers | what the patch does |
|---|---|---|
| removed_finger_contact | all five rivals and spine_skew4 | drops the n-diffusion contact of the first drain stripe of the last stage in the bottom slice |
| cut_inner_node | chain2, chain3, chain4, spine_skew4 | removes the via from stage 1's output strap to the stripe that it shares with stage 2, so stage 2's gates float |

## Skewed driver

clkbuf_16's pfets are pfet_01v8_hvt, so its spine rises 17 to 28 % later than it falls, while the balanced rivals' two edges lie 0.6 to 38.1 % apart over the three corners in the duty columns of the results page (spine_chain4 within 3.1 %, spine_inv1 furthest apart). spine_skew4 is a chain of four inverters (output X) whose stages each have their own nfet and pfet finger counts, skewed toward the spine's falling edge, the edge on which a balanced chain loses to clkbuf_16. On that edge stages 1 and 3 pull up and stages 2 and 4 pull down.

A stage of n nfet fingers and p pfet fingers is one slice stage whose two diffusions hold different numbers of fingers, and the gate fingers beyond the shorter diffusion cross the longer one only. Its fingers spread over the three slices like any later stage, and stage 1 is one slice.

The 8-pair slice's capacitance a pair (c_unit_fF) is split by gate area, a third to the nfet finger and two thirds to the pfet finger. A stage's logical effort is then C_in / (n c_unit) for a falling output and C_in / (p c_unit) for a rising one, and each edge's delay is the sum over the stages of the slice's slope for that output edge times g h, plus the intercept of that edge. For every combination of skew factors p / n from 0.5 to 2.0 in steps of 0.1 for each stage, study/sizing.tcl sizes the chain by the path method for the spine's falling edge and predicts both edges. Among the combinations whose predicted duty (the difference of the two arrivals over their mean) is no larger than clkbuf_16's own with resistance at tt, and whose stages fit their slices, the one whose larger ratio to clkbuf_16's arrivals with resistance is least wins, the earlier one on a tie.

| stage | skew factor | nfet fingers | pfet fingers |
|---|---|---|---|
| 1 | 0.9 | 3 | 3 |
| 2 | 0.7 | 10 | 7 |
| 3 | 1.2 | 21 | 25 |
| 4 | 0.6 | 84 | 50 |

The optimum is flat. On the run that wrote layout/sizes.tcl, clkbuf_16's falling arrival 1 ps earlier moves the grid's winner to 1.1, 0.7, 1.2 and 0.6 (85/51 fingers in stage 4), whose predicted ratio is then 0.7569 against 0.7564. The chosen factors are therefore committed in layout/sizes.tcl with the ratio that they were predicted to reach (0.7564 in the run that wrote the file, 360.6 and 283.9 ps on the rising and falling spine, a duty of 23.8 % against clkbuf_16's 24.3 %). `make sizes` keeps the committed factors and writes the finger counts from them, and `make sizes SEARCH=--search` searches the grid again. checks/sizes.tcl recomputes the counts from the committed factors like any rival's, searches the grid in make check's own run, and accepts the factors while their predicted ratio lies within 0.5 % of the grid's best and their duty within the limit. It prints the margin.

checks/pathcheck.tcl predicts spine_skew4's arrival at row 63 on each spine edge the same way, with row 63's receiver as one more balanced stage, and requires each edge's ramp-driven arrival at tt to lie within 0.85 to 1.15 of its prediction. Both planted faults apply to spine_skew4, the removed contact in stage 4's nfet diffusion and the cut via from stage 1's output strap, and its tile is spine_tile_skew4.

## Clock-gated driver

A team that gates a column's clock today places sky130_fd_sc_hd__dlclkp_4 ahead of clkbuf_16. spine_gated_chain4 folds that clock gate into the spine driver.

| port | direction | function |
|---|---|---|
| CLK | input | the clock from the tree |
| GATE | input | the enable, captured while CLK is low |
| GCLK | output | CLK while the captured enable is high, else low; drives the spine |
| VDD, VSS | supply | |

A latch that is transparent while CLK is low holds GATE, so GATE may change in either phase of the clock without cutting or adding a pulse. Its output E drives input B of a NAND2 stage whose input A is CLK, and three inverters follow, so GCLK = CLK & E. CLK drives one unit inverter (CLKB), which drives a second (CLKD), and the latch's pass gate and keeper are clocked by CLKB and CLKD alone. CLK therefore carries the NAND2's A pins and one unit inverter, and checks/cincheck.tcl holds its capacitance at tt, each edge and their mean, within clkbuf_16's cin_kit_fF like every rival's input.

Stage 1 is one NAND2 template. study/sizing.tcl sizes stages 2 to 4 by the path method with G = g_nand2 and H the column's load over the NAND2's A-pin capacitance, both from the fanout bench at tt, and writes them into layout/sizes.tcl as `sizes::gated`, from which study/schematic.tcl writes the schematic. On the run that wrote the file, F is 184.0 and the stage effort 3.683, which give 4, 15 and 56 pairs. checks/sizes.tcl recomputes them in make check like the rivals'.

The driver is three slices tall. The NAND2 sits in the bottom slice with CLK's met2 stripe at its left edge, the two clock inverters sit above it in the middle slice and the latch in the top slice, with GATE's stripe at its left edge. CLK reaches the first clock inverter, and CLKB both pass gates, through their poly gates across the rails, so CLK's met2 is one short stripe. Stages 2 to 4 span all three slices, and GCLK is the output stripe at the right edge. Both planted faults apply, the removed contact in stage 4 and the cut via from the NAND2's output strap.

The Liberty model carries the CLK to GCLK arc with GATE high, the capacitance of both inputs, the clock-gating attributes (clock_gating_integrated_cell latch_posedge) with a statetable for the latch, and the setup and hold of GATE against the rising edge of CLK. char/constraint.tcl finds each constraint by a pass and fail search of GATE's edge against CLK's on the extracted netlist at the light load of 20 fF. A trial passes when GCLK ends within 30 % of the swing from the right rail and, where it should stand still, never reaches half the swing, which is the rule of signoff's arcs check. One search for each GATE edge and point gives both the setup (the latest GATE edge that is still stored) and the hold (the earliest that is ignored). The tables are 3 CLK slews by 3 GATE slews (10, 120 and 500 ps), each search starting from the boundary of the neighbouring points and stopping at 0.3 ps, and the values are signed. The Verilog model is the latch and the AND gate, with the delays and a $setuphold from the Liberty files.

Note that each limit is where the latch stops storing the new value, not where GCLK's delay starts to grow. A GATE edge close to its limit delays GCLK. In a scratch ngspice run on the extracted netlist of commit 1ea11b5, which is not part of the flow, at tt with 10 ps slews into 20 fF, GCLK rose 299 ps after CLK when GATE rose 200 ps ahead, 433 ps when GATE rose with CLK, and 588 ps when it rose 17 ps after CLK, just inside the stated setup of -17.2 ps. The kit's dlclkp_4 states its limits at 10 % of delay degradation instead. Keep GATE's arrival well ahead of the stated setup when GCLK's timing matters.

## Tiles

A tile places one driver (spine_inv1 to spine_chain4, or spine_skew4) and spine_column64 as drawn, the column's spine stripe over the driver's output stripe, so the joint is checked by DRC and LVS and simulated after extraction. Both are instances of the signed-off cells, and the tile adds only its ports, painted over the driver's own metal: A on the lowest part of the input stripe, and VSS and VDD on the bottom slice's rails. Because the 64 receivers are alike, LVS of the flattened tile cannot tell their outputs apart, so the tile also names row0_out and row63_out on the column's output stripes of those rows, and the extracted netlist keeps the names. The schematics (schematic/spine_tile_*.spice) are written by study/schematic.tcl with the drivers' own, and instantiate the driver and the column. A tile has no output, so it has no logic view. The spine benches simulate it at every corner.

## Spine benches

The spine bench (benches/spine.tcl, bench `spine` in signoff/spine.toml) measures the chosen driver ([vars] top, spine_skew4), its tile and clkbuf_16 on the column at tt, ss and ff. The rivals bench (bench `rivals`) measures every driver, spine_inv_large, sky130_fd_sc_hd__buf_16 and every tile, the chosen driver's included. Each driver runs in an ngspice session of its own, in a pool of workers (a third of CHAR_WORKERS or of the cores, because signoff runs the three corners at once), on the netlists that `signoff extract` writes. Every kit cell runs twice, once on signoff's netlist and once on the project's own extraction with resistance (see below).

| item | value |
|---|---|
| load | the extracted spine_column64, joined to the driver's output at A, on a supply of its own |
| drive | an upstream stage of four spine_inv_unit instances, then the same 50 ps ramp (0 to 100 %) directly, in one session through two resistors swapped by `alter` |
| window | 8 ns, input rising at 0.2 ns and falling at 4.2 ns |
| tile | every tile in the rivals bench and the chosen driver's tile in the spine bench too, each a session of its own on one supply |
| steps | `.options klu reltol=1e-4 trtol=1` under a 100 ps cap, within 0.2 % of a 1 ps step on chain4 at tt |

Every figure is named by the edge of the spine itself, so an inverting driver is compared with clkbuf_16 on like edges. The receivers invert, so the row outputs move the other way.

| figure | meaning |
|---|---|
| S_D_E_row0_ps, S_D_E_row63_ps | from the driver's input at 50 % to row 0's or row 63's receiver output at 50 %, drive D (upstream or ramp), spine edge E (rise or fall) |
| S_upstream_E_tree63_ps | the same arrival at row 63, from the upstream stage's own input |
| S_D_E_skew_ps | row 63's arrival less row 0's |
| S_D_E_slew_far_ps | 20 % to 80 % at the gate of row 63's receiver, the worst of its gate pieces |
| S_cin_rise_fF, S_cin_fall_fF | charge over swing from the ramp, on the driver's input edges |
| S_charge_rise_pC, S_charge_fall_pC, S_charge_pC | the driver's own supply charge in the half window of each spine edge, and over one cycle (upstream drive; the spine's charge is the driver's, the receivers' is not) |
| S_inverting | 1 when the spine moves against the driver's input |
| kit_ratio | the worse of the two like-edge ratios of the upstream-path arrivals at row 63 over clkbuf_16's, on signoff's netlist of clkbuf_16 |
| kit_ratio_rc | the same over clkbuf_16 extracted with resistance by the project (for a kit cell, the cell's own extraction with resistance over clkbuf_16's) |
| skew_ps, slew_far_ps | the worst over both edges, both drives, and the joined netlist and the tile |
| duty_pct | the difference of the upstream rise and fall arrivals at row 63 over their mean, as an absolute value |
| tile_ratio, S_E_ratio | a tile's upstream-path arrival at row 63 over its driver's on the joined netlist, spine edge E, printed once for each tile and edge (rivals bench) |

S is the cell's short name (chain4, clkbuf_16, tile_chain4, and clkbuf_16_rc for a kit cell on the netlist with resistance). The spine bench prints kit_ratio, kit_ratio_rc, skew_ps, slew_far_ps and duty_pct for the chosen driver, and fails when its polarity differs from clkbuf_16's or when any measure fails, the tile's included. The rivals bench prints the same figures with the rival's short name in front (only S_kit_ratio_rc for a kit cell on the netlist with resistance), and tile_ratio for every tile and edge. It fails when a tile or a driver that has a tile cannot be measured, and when a tile moves the spine unlike its driver, so that no tile passes unsimulated. Any other rival whose measure fails is only noted. The specification holds every tile_ratio within 0.9 to 1.1. The tile feeds the receivers through the column's rails from the driver's end, while the joined netlist gives the column a supply of its own, so the tiles come out 0 to 6 % slower.

The gate of row 63's receiver has no name of its own, because the receiver's gate strap has resistance. benches/farend.tcl finds, in the extracted netlist, the devices with a diffusion terminal on row63_out (Magic does not tell drain from source) and gives the pieces of the one net that their gates lie on, and fails when there is no such device, when the gates lie on two nets, or when a line cannot be read.

checks/pathcheck.tcl compares chain4's arrival at row 63 at tt with the path method's prediction from the 8-pair slice's fitted tau and p_inv (study/pathmethod.tcl), and checks/chargecheck.tcl compares chain4's supply charge on each spine edge with the column's load times the supply plus the capacitance of the driver's own nets that rise on that edge. `make study` writes the comparison to doc/results.rst and plots arrival against stage count, area and energy into build/study/. Both checks read a driver's figures from the spine bench when it is the chosen driver of signoff/spine.toml and from the rivals bench otherwise, because the rivals bench also runs the chosen driver for its tile. A third argument names another configuration.

## The kit's cells with resistance

`signoff extract` gives the kit's cells capacitance only, while every drawn cell is extracted with resistance, so a ratio against signoff's netlist of clkbuf_16 compares two different extractions. `make extract` therefore also extracts sky130_fd_sc_hd__clkbuf_16, __buf_16 and __dlclkp_4 from the kit's own Magic views (libs.ref/sky130_fd_sc_hd/mag) with the commands that signoff runs on the drawn cells (`extract all`, `extresist all` with threshold 0 and tolerance 1e-6, `ext2spice extresist on`), into build/kit/CELL.spice. layout/kit_rc.tcl does this and fails unless the subcircuit keeps the kit's port order. Magic stops with a segmentation fault when the same commands read the flattened GDS that signoff writes for a kit cell, so the script reads the .mag views. The benches include this netlist under the name CELL_rc beside signoff's.

The specification's binding row against the kit, against_kit_rc, takes the ratio to this netlist (spine.kit_ratio_rc). The row on signoff's netlist, against_kit, stays binding and stands in signoff/pending with a 'tool:' reason, because signoff cannot give a kit cell its resistance.

checks/kitcheck.tcl, in make check, holds each such netlist to the kit's own characterisation. It must hold the same devices, counted by model, w and l, as signoff's netlist of the cell. At one point of each corner's Liberty table of the kit (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95), each output edge's delay on the netlist with resistance must lie within 0.8 to 1.2 of the table, and within 0.9 to 1.1 at tt, where swapped edges fall outside. signoff's netlist is simulated at the same point and printed beside it. At ss the netlist with resistance is 15 to 17 % faster than the kit's ss tables, and the results page says so.

| cell | arc | table point (index_1, index_2 entries) at tt, ss, ff |
|---|---|---|
| sky130_fd_sc_hd__clkbuf_16 | A to X | (4, 6), (3, 5), (4, 6): 122.5 ps and 401.9 fF at tt |
| sky130_fd_sc_hd__buf_16 | A to X | (4, 6), (3, 5), (4, 6) |
| sky130_fd_sc_hd__dlclkp_4 | CLK to GCLK, GATE held high | (4, 6), (3, 5), (4, 6) |

An edge that misses its band fails make check unless signoff/pending holds it as a row study:kitcheck:CELL/CORNER/EDGE, and such a row whose edge passes fails it too. buf_16 at tt and ss and the rising GCLK of dlclkp_4 at ff stand there today. kitcheck writes its figures to build/kitcheck/kitcheck.tsv, from which the results page takes its table of clkbuf_16 three ways.

## Views

Every cell with logic has a Liberty model at each corner of the specification, a Verilog model and a LEF abstract. They are committed, and `signoff run` checks that they equal the ones that make check builds again.

| view | files | written by |
|---|---|---|
| Liberty | lib/spine_tt.lib, lib/spine_ss.lib, lib/spine_ff.lib | char/char.tcl |
| Verilog | verilog/CELL.v | char/verilog.tcl, from the Liberty files |
| LEF | lef/CELL.lef | Magic, from the layout |

The characteriser simulates the netlist that `signoff extract` writes, with the kit's combined models, at tt (1.80 V, 25 C), ss (1.60 V, 100 C) and ff (1.95 V, -40 C). Each arc is one ngspice session that steps through a grid of 6 input transitions by 6 loads with alterparam, driven by a straight ramp, and the sessions run in a pool of workers (CHAR_WORKERS, else one for each core). The figures are taken from the waveforms as follows.

| figure | method |
|---|---|
| delay | 50 % of the input to 50 % of the output |
| transition | 20 % to 80 % of the output swing, with slew_derate_from_library 1.0 |
| pin capacitance | charge into the pin over the swing, with the output loaded, averaged over the grid |
| internal energy | supply energy from one input edge to the next, less leakage and, where the supply charges the load, the load's C V^2 |
| leakage | supply power in each static input state |

The input transitions run from 10 ps to 500 ps. The load axis of each template reaches at least 8 times its own input capacitance, that of each driver runs from 20 fF to 1.1 pF, at least twice the design load in layout/sizes.tcl, and the characteriser fails when it does not, or when an output has not settled within 2 % of its rail before the next edge. The Verilog `specify` delays are the tt tables at an input transition of 60 ps and a load of four times the pin's capacitance, and the writer fails unless each lies within the table's range at every corner. A driver's delay is mostly that of its own stages, so its corners lie further apart than one table spans. Its `specify` delays are therefore written as min:typ:max from the ff, tt and ss tables at an input transition of 60 ps and the design load, each within its own table's range.

Run `make lib views` to build the views into build/, and `make update` to copy them over the committed ones after a change to a cell.

### Clock-gated driver

spine_gated_chain4 is characterised as a clock-gating integrated cell (`latch_posedge`), with GCLK = CLK & M0, where M0 is the latch that is open while CLK is low. Its CLK to GCLK arc is taken as a driver's with GATE held high. Leakage is taken with CLK low only, at both levels of GATE, because with CLK high the latch can hold either level. GATE's capacitance is the charge over swing with CLK held low, so that the latch is open.

Setup and hold come from a search that runs in one ngspice session for each corner and GATE edge. Each point of a 3 x 3 grid of slews (CLK's on rows, GATE's on columns, 10, 120 and 500 ps) is searched with straight ramps and a 20 fF load. A trial starts with CLK low and GATE at its old level, then moves GATE and raises CLK, which stays high to the end of a 2 ns window. The gap is the time of GATE's 50 % crossing less that of CLK. A trial is judged by the rule of signoff's arcs check:

| outcome | GCLK at the end of the window | largest excursion |
|---|---|---|
| stores the new value | within 30 % of the swing from the new level's rail | below half the swing where the new level is 0 |
| keeps the old value | within 30 % of the swing from the old level's rail | below half the swing where the old level is 0 |

The setup is minus the latest gap that stores the new value, and the hold is the earliest gap that keeps the old one. A rising GATE gives the rise_constraint tables and a falling one the fall_constraint tables, signed and in ns. The first point starts from a bracket of -200 to 200 ps. Every later point starts from a 20 ps bracket about the boundary that its neighbours predict, which moves out by 20, 40, 80, 160 and 320 ps while it holds no boundary, and the search stops when both boundaries are bracketed to 0.3 ps. A point that has no boundary after the last widening, or none within 80 trials, fails the run. Every trial is printed to the session's deck.out (build/char/CORNER/spine_gated_chain4.GATE_EDGE) as its gap in ps, GCLK's final level and peak in V, and the verdict, and the characteriser checks each verdict and boundary against those lines.

The Verilog model holds the latch and the AND gate. Its (CLK => GCLK) delays are min:typ:max at the design load, and it has a `$setuphold` against posedge CLK for each GATE edge, min:typ:max from the ff, tt and ss tables at 60 ps on both pins.

Until the cell's layout exists, you can characterise its schematic by giving char/char.tcl a folder that holds a copy of schematic/spine_gated_chain4.spice as its extracted netlist, with a LEF of its size:

    mkdir -p build/standin
    cp schematic/spine_gated_chain4.spice build/standin/
    tclsh char/char.tcl signoff/spine.limits.toml build/standin build/lef build/lib-gated spine_gated_chain4

## Requirements

The project needs the installed command `signoff`, which extracts the cells, runs the benches and judges the result. It in turn needs:

- PDK_ROOT set to the installed SKY130 kit
- Magic
- ngspice 45
- Netgen
- KLayout
- Icarus Verilog (iverilog)
- gnuplot, for the plots of `make study`
- Python 3 with docutils, which checks that doc/results.rst parses without a warning
- tclsh with tcllib and tcltest

## Running

Run the study on the default column of 64 rows:

    make study

This builds, extracts, characterises and benches the cells in the table above, the drivers and tiles included. It prints the fanout fits, the table of the best stage count against path effort and the H = 64 example, and plots each fit (delay against h, the points and the line) into build/study/. It also draws a scratch slice of 25 pairs with the gate feed of an earlier commit and with the current one, and compares their delays (`make gatefeed` runs that part alone). The figures, with the runs that made them, are written to doc/results.rst.

After a change to the templates or the column that moves their figures, run `make check` and then `make sizes`, which sizes the drivers again from that run. Commit layout/sizes.tcl and the schematics that it rewrites, and rebuild the drivers' views with `make update`.

Run the tests and sign-off:

    make check

The tcltest suite must pass first. At the end, make check prints how many ngspice sessions the project's own code ran, their CPU time and the largest peak memory of one session. It also counts the sessions that signoff ran itself and gives the CPU time of the whole signoff run, all its tools included, because signoff keeps no time for each session. The project's benches (column, fanout, spine and rivals) run inside that signoff run, so their sessions are logged under signoff/ and their time is counted once, in the whole run's.

## Sign-off

Only a run of `signoff run signoff/spine.toml` whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is on the list signoff/pending, which holds what is not met yet, a row each. CI prints that list on every run.

The faults found in reviewing the design, and the test that covers each, are in doc/design_review.rst.
