# Tests

`make test` runs every file below with pytest from the project's root. The layout tests build the reference cells with Magic into temporary folders, and the bench tests run ngspice with one thread, so the whole suite takes about a minute. No test may skip: `tests/no_skip.py` reports every skip, a missing import among them, as a failure.

| file | what it holds |
|---|---|
| `test_kit.py` | kit paths, and the clear error for a missing kit (`nokit`), file or tool |
| `test_templates.py`, `test_parameters.py`, `test_arrangement.py` | netlist lines of the templates, rejection of garbled parameters, finger and segment orders |
| `test_tcl_case.py` | the Tcl of one guard ring against `cases/guard_ring_p.tcl` |
| `test_layout.py` | built GDS: finger geometry and resistor heads against Magic's own devices, port labels, resistor marker layers, the GDS fix-up |
| `test_arrays.py` | array netlists, series strings and tracks, the point-symmetric capacitor grid, rejection of garbled array parameters, and the drawn widths of the capacitor array's Tcl over a spread of unit sides, with the bad Tcl of `cases/widths/` |
| `test_matching_benches.py`, `test_signed_worst.py` | the matching benches against hand calculations from the kit's mismatch parameters |
| `test_pair_wiring.py` | extracted wiring capacitance of D1 against D2 and G1 against G2 of every pair, with the unequal pairs and bad netlists of `cases/wiring/` |
| `test_part_stats.py` | `benches/primitives/part_stats.py` on `cases/part_stats_cases.py` and on the logs of every mismatch bench |
| `test_ring_check.py` | the guard-ring check on `cases/ring_cases.py` and on every reference cell, and LU.b on the case of an n ring around nmos gates, which it must pass |
| `test_rule_checks.py` | the LU.b and wide-line spacing checks on `cases/rule_cases.py` and on every reference cell, and the line that names the layers of a file with nothing to check |
| `test_analysis.py` | the oscillator analysis against numerical roots and the plan's growth rates, its growth rate against the linear loop in ngspice at 7:8 and 7:10, and the broken loop: its return against the characteristic equation, the crossing at both ends of the ring's lead window, none without a net lead, the plan's +4.2% case, and garbled integrators, frequencies and bands |
| `test_measure.py` | the measurement library on synthetic and ngspice waveforms, and on the bad files in `cases/measure/`, with amplitude steps across the cycle for the settled-envelope test, the same cases and distorted sines on fixed draws of uneven time points, the 5 ns time step of every bench that takes a settled figure, and growing, decaying and non-exponential sines for the growth rate |
| `test_measure_crossing.py` | `dholp.measure.crossing` on synthetic sweeps (crossings just past 3% each way, two crossings in both orders, a passage through 180°, a sign flip, a coarse sweep, the analysis model's own nodes), on the RC band-pass of `cases/measure/crossing_rc.sp` in ngspice, and on missing, garbled and short files |
| `test_worked_example.py` | the behavioural worked example against the analysis root |
| `test_sizing.py` | the device table of `dholp.devices.sizing` against second computations of gm, fT, Cgg and gm·ro in ngspice, every slice regenerated against the committed table, and the garbled tables of `cases/sizing/` |
| `test_otra_benches.py` | every OTRA bench run on the behavioural OTRA of `cases/otra/otra_behavioural.spice` against its hand figures, the loop bench on the known loops of `cases/otra/pole_loops.sp`, the positions against `ladder_r2`, and the post scripts on missing and short files |
| `test_otra_measure.py` | the AC reader, double injection, margins, pickers and integrator and THD figures of `dholp.measure` on synthetic responses, and on the bad files in `cases/otra/garbled/` |
| `test_cell_netlists.py` | for the OTRA, the VMID buffer, the bias generator, the limiter and the oscillator: each netlist against its committed view, its ports, every subcell defined once and used, no ideal element and no multiplier on our own subcircuits, sizes on the grid and above the least, each size's equation, the sizing command's print of them, and the netlist command with its views and a refused sizing |
| `test_otra_cell.py` | the OTRA's budget, the current limits of its sizing just past each end, a missing table, an unknown corner, and the resistor and MIM fits against ngspice |
| `test_vmid.py` | the mid-rail buffer's ports, the follower connection, the divider's two equal resistors, the budget, offset and phase-margin limits of the sizing just past each end, the narrow rppd fit against ngspice, the bench's loop copy against `vmid_buffer`, the post script on the tt files and the bad files of `cases/vmid/` with its picks in both orders, and, in one kit run at tt, the crossover and phase margin against the two-pole hand figure and the VMID error against the pair's drain offset |
| `test_bias.py` | the bias generator's sizing (the current against the OTRA limit, the slow floor just past its end, the zero-temperature point of synthetic tables, garbled and missing tables), the bench's replica loads against the OTRA's bias inputs, and `dholp.measure.bias` on synthetic currents, supply files and start-up records, with stopped, missing and garbled inputs and its picks in both orders, an output at 0 V supply just past the stopped current and a supply just past 0.2 V, and the start-up records of `cases/bias/` |
| `test_bias_bench.py` | one kit run of the bias bench at tt against the hand figures: output current, source slope, supply at which the slow ramp settles, and settling after the fast ramp |
| `test_limiter.py` | `dholp.measure.limiter` on synthetic sweeps (a ratio just past 0.5 each way, the worst sweep in both orders, points just inside and outside 20 mV of VMID, a step just past 20 mV, sweeps short of a rail, a hold node just off 0 V) and on missing, garbled and short files and bad resistors, and the limiter bench run in ngspice on `cases/limiter/resistor_cells.spice` against the hand ratio |
| `test_limiter_cell.py` | the limiter's MOS resistor with its body on OUT, its filter capacitors on VDD, the series resistor between IN and the MOS resistor, G_latch by hand, the latch share of the series resistor, the threshold against the duty, the series resistor just past the conductance it must cancel, and the threshold string's two taps |
| `test_osc_benches.py` | the oscillator benches of `dholp.osc.benches`: signoff's environment read and refused, the saved states named, read and refused, every committed state written from the committed views and every state that the rows need, the last point of an ngspice raw file (`cases/osc/rc_raw.sp`) against the hand value, start-up timing and settling on synthetic starts (one just inside and one just outside each end of the 5 % band, a start that never grows, one held at a rail), the four start cases, the 5 ns step of the settled and state runs and the free steps of the start runs, one thread in every deck, and the loop opened from a netlist, with netlists that it can't cut |
| `test_crosscheck.py` | the analysis's OTRA fitted to an integrator's error and lead and read back by a direct computation, a fast or leading integrator refused, the signed phase budget's terms, the supply sum's single count of each bias input, and a slower integrator's lower loop frequency |
| `test_figures.py` | the figure tables of `doc/figures.py` on `cases/otra/values.csv` and `cases/bias/values.csv`, with missing, garbled and short values files |
| `test_crossings.py` | the crossing configuration: its four crossings beside the specification's typical corner, its rows, benches and cells equal to the specification's, and its place outside `signoff/` |
| `test_otra_bode.py` | the Bode generator's reading of the loop data against `dholp.measure.loop` on the known loops, its gain-margin marks, missing and garbled data, and its picture |
| `test_no_skip.py` | the `no_skip` plugin that `conftest.py` loads: a skipped test or a missing import fails, and a strict expected failure stays a listed miss |

## Cases

`cases/ring_cases.py` and `cases/rule_cases.py` write their GDS cases into a folder that the tests give them, because GDS is never committed. Each also writes the listing beside it (`ring_cases.txt`, `rule_cases.txt`) with the file, what it plants and the verdict expected, and a test holds the committed listing equal to the one the script writes. The files in `cases/measure/`, `cases/sizing/`, `cases/otra/` and `cases/vmid/` have no generator and are committed as they stand. `cases/vmid/dc_good.txt` and `idd_good.txt` are the files of a tt run of the vmid bench, the other files there are copies of them with one fault each, and `dc_empty.txt` is empty. Each file in `cases/sizing/` is a copy of the generated device table with one fault edited in; it keeps the table's first line so that the reader gets past it to the fault. `cases/bias/startup_cases.py` writes `startup_started.data`, a synthetic record of the bias bench's start-up cases that starts from off, and `startup_never.data`, the same record with every ramp and dip column replaced by the `dc` copy's column, and a test holds both committed files equal to the ones it writes. `cases/limiter/resistor_cells.spice` has no generator. It gives the limiter bench plain resistors and a switch in place of its cells, so that its ratios are 1/(G_latch 400 kΩ) free and (1/400 kΩ + 1/200 kΩ)/G_latch with the hold node at 0 V. `cases/part_stats_cases.py` writes synthetic run-log folders for the part statistics, with its listing `part_stats_cases.txt`.

## Faults

Each patch in `faults/` is a deliberate test bug that signoff applies to a copy of the project. `open_segment.patch` opens one segment of the oscillator's resistor array in the layout and must fail lvs. `ring_contact_row.patch` drops the inner contact row of the bottom side of every guard ring and must fail `make check-rings`. `r4_r5_swap.patch` swaps the segment counts of R4 and R5 in the oscillator's resistor array, which damps the loop, and must fail spec:startup.

## Listed misses

These cases fail and stay in the suite as strict expected failures. signoff/pending keeps the check's row open for each.

| case | check | what goes wrong |
|---|---|---|
| `corner_gap` | rings | a ring cut diagonally through a corner fails as an open band, not as a gap on its side |
| `m1e_jogged` | wide_metal | a neighbour that jogs by 5 nm splits a 1.2 µm run into two of 0.6 µm, so a 0.21 µm space passes |
| `test_positive_feedback_with_its_first_pole_below_the_sweep_reads_unstable` | otra_loop margins | positive feedback whose first pole is below 100 Hz starts in the negative-feedback phase branch and reads 95.6° of phase margin |
