# dholp

dholp is a Python library of analog layout primitives for the 3.3 V devices of the IHP SG13G2 process. Each primitive is a Jinja2 SPICE template and a Python class that writes Magic Tcl, so one set of parameters gives both the schematic netlist and the layout. Magic runs the Tcl in batch and writes GDS. The first release proves the library on a 1 MHz three-OTRA quadrature oscillator for a wake-up receiver.

## Primitives

| primitive | class | devices | ports |
|---|---|---|---|
| matched mirror | `dholp.primitives.Mirror` | sg13_hv_nmos or sg13_hv_pmos unit fingers, common centroid or interdigitated, dummies at both ends | D0 (diode-connected input), D1 and on, VSS or VDD |
| differential pair | `dholp.primitives.DiffPair` | ABBA fingers with dummies | G1, G2, D1, D2, S, VSS or VDD |
| resistor ratio array | `dholp.primitives.ResistorArray` | one row of identical rppd or rhigh segments, each resistor a whole number of segments interleaved about the centre, a dummy at each end | NAMEA and NAMEB of each resistor, VSS |
| capacitor array | `dholp.primitives.CapArray` | square cap_cmim units in a point-symmetric grid with a ring of dummy units | NAMET (top plate) and NAMEB of each capacitor, VSS |
| guard ring | `dholp.primitives.GuardRing` | p+ taps to VSS, or n+ taps in NWell to VDD, two contact rows under a Metal1 band | VSS or VDD |

Every mirror and pair sits inside its own ring (p+ for nmos, n-well for pmos), and every array inside a p+ ring. Magic leaves EXTBlock out of its GDS for rppd and rhigh, and nSD for rhigh, so `dholp.gdsfix` draws them over every segment after Magic has run. The reference cells are listed in `designs/primitives/cells.py`, and their rendered netlists are committed under `views/`.

## Fresh machine

Set up and run the main job, which builds every cell, runs the tests and signs every configuration off:

    bash .ci/run

Pass the tests alone:

    python3 -m pip install ".[test]" && make && make test

## Tools

The project takes these from the machine and installs none of them:

- Magic 8.3, which runs the Tcl and writes GDS,
- Netgen and KLayout, through `signoff`,
- ngspice, for the benches,
- the IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`),
- `signoff`, the project's sign-off command.

Python 3.11 or newer with Jinja2, NumPy, SymPy and the klayout module runs the library, and the tests also need pytest.

## Make targets

| target | what it does |
|---|---|
| `make` | netlists, Tcl and GDS of every cell under `build/` |
| `make views` | rewrites the committed netlists under `views/` |
| `make test` | pytest |
| `make check-rings` | the guard-ring check on every built GDS |
| `make check-rules` | our own LU.b and wide-line spacing checks on every built GDS |
| `make signoff` | `signoff run` on every configuration in `signoff/` |

## Oscillator study

`python -m dholp.osc.analysis` prints the growth-rate budget of the linearised loop, and `python -m dholp.osc.worked_example` runs the worked example of the oscillator's source document with behavioural OTRAs and compares it with the analysis. `dholp.measure` holds the measurements that the oscillator benches use (frequency by FFT and by zero crossings, THD, phase, the settled-envelope test, start-up time and supply sensitivity), and each of its modules runs as a bench post script. The derivation and the figures are in `doc/oscillator_analysis.rst`.

## Sign-off

`signoff run signoff/primitives.toml` judges the reference cells (DRC on the kit's full KLayout deck, LVS by Magic and Netgen, extraction and the matching rows), and `signoff run signoff/otra_quad_osc.toml` judges the oscillator. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints at the end of every run.
