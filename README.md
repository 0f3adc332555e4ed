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

Every mirror and pair sits inside its own ring (p+ for nmos, n-well for pmos), and every array inside a p+ ring. Magic leaves EXTBlock out of its GDS for rppd and rhigh, and nSD for rhigh, so `dholp.gdsfix` draws them over every segment after Magic has run. The reference cells are listed in `designs/primitives/cells.py`, a fixed list of 22 sizes that spans each parameter's range in `designs/primitives/sizes.py`, and their rendered netlists are committed under `views/`. Every one is signed off in CI.

## Fresh machine

Set up and run the main job, which builds every cell, runs the tests and signs every configuration off:

    bash .ci/run

Pass the tests alone:

    python3 -m pip install ".[test]" && make && make test

## Your own cells

A design list is a Python file whose `CELLS` holds primitive instances. `examples/` holds one, with a bench and a sign-off configuration that passes, and it can be copied as it stands:

    python -m dholp.build examples/cells.py --build build/example
    python -m dholp.checks.rings build/example/gds/*.gds
    signoff run examples/signoff.toml

`examples/cells.py` places a 1:3 rppd divider and a 1:2 nmos mirror:

```python
from dholp.primitives import Mirror, ResistorArray

CELLS = [
    ResistorArray("ex_divider", "rppd", w=2, l=20, resistors=[("RTOP", 2), ("RBOT", 6)]),
    Mirror("ex_mirror", "nmos", w=4, l=2, ratios=[1, 2]),
]
```

`dholp.build` writes `netlists/`, `tcl/` and `gds/` under the build folder (`build` unless `--build` says otherwise), with Magic's log of each cell in `magic/NAME/magic.log`. It looks for the kit and Magic before it writes anything, prints `built NAME` for each cell and one line for each cell that fails or size that is refused, and exits non-zero if any did. `examples/signoff.toml` lists the built cells for DRC, LVS and extraction, and `examples/ratio.sp` and `examples/ratio_mc.sp` measure the divider ratio at the three corners and over 30 mismatch samples, and the mirror ratio. The corners are those of the project's own specification.

The kit is always `ihp-sg13g2` under `$PDK_ROOT`, whatever `$PDK` says. Lengths are in µm, counts are whole numbers, and device sizes go in steps of 10 nm, the step on which the kit's generators draw.

| primitive | size | least | note |
|---|---|---|---|
| `Mirror`, `DiffPair` | finger w | 0.3 µm | |
| | finger l | 0.45 µm (nmos), 0.4 µm (pmos) | the kit's least hv channel lengths |
| `Mirror` | ratios, units | two ratios of 1 | in common centroid every output's centroid must lie less than half a pitch from the centre, so 1:1:1:1 takes `units=2` (ABCDDCBA) |
| `DiffPair` | fingers | 2 | even, ABBA |
| `ResistorArray` | segment w and l | 0.5 µm | centroids as for the mirror, and the netlist header gives each resistor's offset |
| `CapArray` | unit side | 6 µm, at most 30 µm | rows must divide the unit count |
| every row and array | dummies | 1 at each end | |

The parameters, ports and layouts of each primitive, and the matching that the reference cells reach, are in [doc/primitives.rst](doc/primitives.rst). A cell's own bench judges whether its sizes match well enough, because the library's reference sizes miss the mismatch stretch rows.

## Tools

The project takes these from the machine and installs none of them:

- Magic 8.3, which runs the Tcl and writes GDS,
- Netgen and KLayout, through `signoff`,
- ngspice, for the benches,
- the IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`),
- `signoff`, the project's sign-off command.

Python 3.11 or newer with Jinja2, NumPy, SymPy and the klayout module runs the library, and the tests also need pytest and matplotlib (the Bode picture's writer), which `.[test]` installs.

## Make targets

| target | what it does |
|---|---|
| `make` | netlists, Tcl and GDS of every cell under `build/`, the netlists of the OTRA, the bias generator and the VMID buffer, and the example under `build/example/` |
| `make views` | rewrites the committed netlists under `views/`, those of the OTRA, the bias generator and the VMID buffer too |
| `make test` | pytest |
| `make check-rings` | the guard-ring check on every built GDS, the example's too |
| `make check-rules` | our own LU.b and wide-line spacing checks on every built GDS |
| `make signoff` | `signoff run` on every configuration in `signoff/` and on `examples/signoff.toml`, then the mean and σ of every matching part |
| `make crossings` | the OTRA's DC, integrator, loop and distortion benches and the bias and VMID benches at the four corner crossings, outside CI; signoff's output goes into `build/crossings/report.txt` |
| `make otra-bode` | the OTRA's loop bench at tt, slow and fast, and `doc/otra_bode.png` from it (needs `pip install ".[doc]"`, which adds matplotlib) |

## Packages

Imports run one way, from the cells down to the device data and the library.

| package | contents |
|---|---|
| `dholp.primitives`, `dholp.spice`, `dholp.magic`, `dholp.build` | the primitives, their templates and Tcl, and the build of a design list |
| `dholp.checks`, `dholp.measure` | our own layout checks, and the measurements that the bench post scripts run |
| `dholp.devices` | the device table of the kit's 3.3 V MOSFETs against gm/Id, swept in ngspice, and its lookup |
| `dholp.cells` | the generators of the oscillator and its cells (OTRA, bias generator, VMID buffer, limiter), each with its hand sizing and netlist |
| `dholp.osc` | the oscillator analysis, the growth-rate check, the behavioural worked example, the oscillator's transient and broken-loop benches, and their comparison with the analysis |

## Oscillator study

`python -m dholp.osc.analysis` prints the growth-rate budget of the linearised loop, and `python -m dholp.osc.worked_example` runs the worked example of the oscillator's source document with behavioural OTRAs and compares it with the analysis. `python -m dholp.osc.growth_check` runs the linear loop in ngspice at R4:R5 = 7:8 and 7:10 and compares its growth rate, read from the envelope, with the analysis. `dholp.measure` holds the measurements that the oscillator benches use (frequency by FFT and by zero crossings, THD, phase, the settled-envelope test, growth rate, start-up time, supply sensitivity and the broken loop's 0° crossing), and each of its modules runs as a bench post script. The derivation and the figures are in `doc/oscillator_analysis.rst`.

The OTRA is drawn at schematic level. `python -m dholp.cells.otra sizes` prints every size with the equation that set it, from the device table that `python -m dholp.devices.sizing table` sweeps in ngspice, and `python -m dholp.cells.otra` writes its netlist from the library's mirrors and pairs. Its benches are in `benches/otra/`, and its circuit, analysis, attempts and figures in `doc/otra.rst`. It meets its stability rows and misses the integrator's frequency error and lead, which `signoff/pending` carries.

The bias generator and the VMID buffer are drawn at schematic level too, and the OTRA benches take their bias and VMID from them. `python -m dholp.cells.bias sizes` and `python -m dholp.cells.vmid sizes` print their sizes with the equations that set them, and `python -m dholp.cells.bias` and `python -m dholp.cells.vmid` write their netlists. Their benches are in `benches/bias/` and `benches/vmid/`, and their design and figures in `doc/bias.rst` and `doc/vmid.rst`. Both meet every row of their own on the schematic.

The oscillator itself is drawn at schematic level at the nominal code, with a fixed R2 and an amplitude limiter of our own. `python -m dholp.cells.osc` and `python -m dholp.cells.limiter` write its netlist and the limiter's, and `python -m dholp.osc.benches` runs its benches under signoff: the settled run with the supply sweep, the four starts, the broken loop, the growth run and the mismatch samples. The mismatch samples take the resistor and capacitor arrays from the netlists that `make arrays` extracts (part of `make signoff`). The settled run starts from the states that `make osc-states` saves in `benches/osc/states/`, which must be written again after any change to the oscillator's netlists. Its design, benches and figures are in `doc/oscillator.rst`.

## Sign-off

`signoff run signoff/primitives.toml` judges the reference cells and sizes (DRC on the kit's full KLayout deck, LVS by Magic and Netgen, extraction and the matching rows), and `signoff run signoff/otra_quad_osc.toml` judges the oscillator. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints at the end of every run.
