import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from dholp.cells import bias
from dholp.devices import sizing
from dholp.cells.common import CMIM
from kit_sim import errors, header, simulate, values

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "bias"
CELLS = [ROOT / "views" / "bias.spice", ROOT / "views" / "vmid_buffer.spice"]


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    """The bias bench at tt, 27 C, 3.3 V, and its post script's figures."""
    folder = tmp_path_factory.mktemp("bias_bench")
    deck = (BENCH / "bias.sp").read_text().split("\n", 1)[1]
    deck = deck.replace(".include loads.inc", '.include "%s"' % (BENCH / "loads.inc"))
    lines = header() + ['.include "%s"' % cell for cell in CELLS] + [deck]
    log = simulate(folder, lines, "bias")
    assert not errors(log), log
    found = {name: numbers[-1] for name, numbers in values(log).items()}
    done = subprocess.run([sys.executable, "-m", "dholp.measure.bias", "bias_op.txt", "bias_supply.txt", "bias_tran.data"],
                          cwd=folder, capture_output=True, text=True, timeout=60,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert done.returncode == 0, done.stderr
    found.update({name: numbers[-1] for name, numbers in values(done.stdout).items()})
    return found


def sizes():
    return {size.name: size.value for size in bias.design().sizes}


def device(kind, length, gm_id):
    return sizing.device(kind, length, "tt", gm_id)


# HAND FIGURES

def test_every_output_gives_the_designed_current(typical):
    current = sizes()["I_bias"]
    assert typical["least_ua"] == pytest.approx(current, rel=0.01)
    assert typical["most_ua"] == pytest.approx(current, rel=0.01)


@pytest.mark.xfail(strict=True, reason="listed miss: the OTRA's IBN input sits at 1.36 V behind the anti-windup clamp's "
                   "diode, against 0.87 V before, so IBN1 slopes at 0.53 %/V against the hand 0.36 %/V, whose VA is "
                   "the table's at its own drain voltage")
def test_the_source_outputs_slope_as_their_early_voltage(typical):
    # The loop holds its current to a few hundredths of a percent per volt, so a source output
    # moves by 1/VA of its own pmos, VA = (gm ro) / (gm/Id).
    pmos = device("pmos", 2.0, 5.0)
    hand = 100 / (pmos.gain / pmos.gm_id)
    assert typical["slope_pct_per_v_ibn1"] == pytest.approx(hand, rel=0.4)
    assert typical["slope_pct_per_v"] >= typical["slope_pct_per_v_ibn1"]


def test_the_slow_ramp_settles_once_the_drain_mirror_saturates(typical):
    # The reference's drain sits at VGS(Mref) + VGS(Mf); its pmos needs 2 / (gm/Id) above it.
    hand = typical["drain_v"] + 2 / 5.0
    assert typical["supply_on_v"] == pytest.approx(hand, rel=0.05)


def test_the_fast_ramp_settles_in_the_time_of_the_two_gate_lines(typical):
    s = sizes()
    current = s["I_bias"] * 1e-6
    area, perimeter = CMIM
    decoupling = area * s["s_decouple"] ** 2 + perimeter * 4 * s["s_decouple"]

    def gate(kind, length, gm_id, width):
        found = device(kind, length, gm_id)
        return gm_id * found.density * 1e-6 / (2 * math.pi * found.ft * 1e9) * width

    # pmos line: its diode drives the decoupling and every pmos gate of the mirror
    sources = 3 + len(bias.SOURCES)
    pmos_line = (decoupling + gate("pmos", 2.0, 5.0, sources * s["w_psource"])) / (5.0 * current)

    # nmos line: two stacked diodes drive the decoupling and the sink and cascode gates
    sinks = 1 + len(bias.SINKS)
    load = decoupling + gate("nmos", 2.0, 6.0, sinks * s["w_nsource"]) + gate("nmos", 1.0, 12.0, sinks * s["w_ncascode"])
    nmos_line = load * (1 / (6.0 * current) + 1 / (12.0 * current))

    hand = math.log(100) * (pmos_line + nmos_line) * 1e6
    assert 0.67 < typical["startup_us_ramp_1us"] / hand < 1.5
    assert typical["started"] == 1
