# spinedriver-study

A spine driver takes one clock or reset net from the tree and drives a long wire (the spine) up a pitch-matched column of rows, every one of which taps it. This study is for chip teams that must choose such a driver. It draws rival drivers on SKY130, extracts them and measures them in ngspice against the kit's sky130_fd_sc_hd__clkbuf_16 driving the same column, so that you can choose the stage count from the load that your column really presents.

Every cell is built from full-custom slices of 2.72 um pitch, one sky130_fd_sc_hd row each. The slice primitives are in layout/slice.tcl and each cell has its own Magic Tcl script in layout/. A finger pair is an nfet of 0.55 um and a pfet of 1.10 um at L = 0.15 um, and a slice of F pairs is 2.36 + 0.44 F um wide. The gate of a slice is fed along its length by a met1 strap on the middle track between the diffusions, with a poly contact every two fingers, so a wide slice carries no poly bar delay. The output strap runs on a met1 track over the p-diffusion to the output stripe. Every cell is extracted with wire resistance, and the benches simulate those netlists.

## Cells

| cell | what it is | finger pairs | size |
|---|---|---|---|
| spine_inv_unit | unit inverter, the template for the fanout fits | 1 | 2.80 um wide, one slice |
| spine_inv_slice | a full stage slice of one inverter | 8 | 5.88 um wide, one slice |
| spine_column64 | the load, 64 receivers on a 0.60 um met2 spine with outputs row0_out to row63_out | 3 a row | 3.68 um by 174.56 um |

The rival drivers and their tiles are drawn once the fits have set their sizes.

## Requirements

The project needs the installed command `signoff`, which extracts the cells, runs the benches and judges the result. It in turn needs:

- PDK_ROOT set to the installed SKY130 kit
- Magic
- ngspice 45
- Netgen
- KLayout
- tclsh with tcllib and tcltest

## Running

Run the study on the default column of 64 rows:

    make study

For now this builds, extracts and benches the cells in the table above. It also draws a scratch slice of 25 pairs with the gate feed of an earlier commit and with the current one, and compares their delays (`make gatefeed` runs that part alone). The figures, with the runs that made them, are written to doc/results.rst.

Run the tests and sign-off:

    make check

The tcltest suite must pass first. At the end, make check prints how many ngspice sessions the project's own code ran, their CPU time and the largest peak memory of one session.

## Sign-off

Only a run of `signoff run signoff/spine.toml` whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is on the list signoff/pending, which holds what is not met yet, a row each. CI prints that list on every run.

The faults found in reviewing the design, and the test that covers each, are in doc/design_review.rst.
