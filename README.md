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

In the two-input templates the series devices take four fingers in one diffusion and the parallel devices one finger each in the other. A is fed by a poly contact at stripe 1 and B at stripe 4 of the slice, each under its own met2 stripe, and Y is the met2 stripe at the right edge.

The rival drivers and their tiles are drawn once the fits have set their sizes.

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

The specification holds fit_residual_pct at most 5 % at every corner. The bench also writes its points to points.tsv in its run folder. The 8-pair slice runs in four ngspice sessions and every other case in one, so a corner takes nine sessions.

After sign-off, make check runs the project's own comparisons in checks/ once at tt, against hand calculations, other simulations and the lecture notes' formulas:

- checks/crosscheck.tcl compares the column's load and clkbuf_16's input capacitance, each edge on its own and the larger of the two, with the gate and wiring capacitance that checks/handcalc.tcl sums over the extracted netlist, and requires each to lie within 0.7 to 1.3 times the hand figure.
- checks/charcheck.tcl compares the unit inverter's Liberty pin capacitance and delay slopes with hand figures from its extracted netlist.
- checks/ringcheck.tcl runs a ring of 11 spine_inv_unit, each driving only the next, and requires its stage delay to lie within 10 % of tau (1 + p_inv).
- checks/fitcheck.tcl compares each case's pin capacitance with the Liberty file, its rising and falling delays at four load copies with the Liberty tables at the same input transition and load, and g and p of NAND2 and NOR2 with 4/3, 5/3 and 2 p_inv.

study/solver.tcl gives the best stage effort rho from p_inv + rho (1 - ln rho) = 0, the path effort at which N and N + 1 inverters are equally fast, and chains of 1 to 6 inverters for a given H. `make fits` runs the fanout and column benches alone through `signoff sim` and prints their figures.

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

The input transitions run from 10 ps to 500 ps. The load axis of each template reaches at least 8 times its own input capacitance, and the characteriser fails when it does not, or when an output has not settled within 2 % of its rail before the next edge. The Verilog `specify` delays are the tt tables at an input transition of 60 ps and a load of four times the pin's capacitance, and the writer fails unless each lies within the table's range at every corner.

Run `make lib views` to build the views into build/, and `make update` to copy them over the committed ones after a change to a cell.

## Requirements

The project needs the installed command `signoff`, which extracts the cells, runs the benches and judges the result. It in turn needs:

- PDK_ROOT set to the installed SKY130 kit
- Magic
- ngspice 45
- Netgen
- KLayout
- Icarus Verilog (iverilog)
- gnuplot, for the plots of `make study`
- tclsh with tcllib and tcltest

## Running

Run the study on the default column of 64 rows:

    make study

For now this builds, extracts, characterises and benches the cells in the table above. It prints the fanout fits, the table of the best stage count against path effort and the H = 64 example, and plots each fit (delay against h, the points and the line) into build/study/. It also draws a scratch slice of 25 pairs with the gate feed of an earlier commit and with the current one, and compares their delays (`make gatefeed` runs that part alone). The figures, with the runs that made them, are written to doc/results.rst.

Run the tests and sign-off:

    make check

The tcltest suite must pass first. At the end, make check prints how many ngspice sessions the project's own code ran, their CPU time and the largest peak memory of one session. It also counts the sessions that signoff ran itself and gives the CPU time of the whole signoff run, all its tools included, because signoff keeps no time for each session.

## Sign-off

Only a run of `signoff run signoff/spine.toml` whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is on the list signoff/pending, which holds what is not met yet, a row each. CI prints that list on every run.

The faults found in reviewing the design, and the test that covers each, are in doc/design_review.rst.
