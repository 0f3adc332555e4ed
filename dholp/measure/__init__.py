"""Measurements on ngspice output, usable as bench post scripts."""

from dholp.measure.waveform import (HARMONICS, MeasureError, frequency_crossings, frequency_fft, harmonics, phase,
                                    rising_crossings, thd, wrap_degrees)
from dholp.measure.wrdata import Waveforms, read_wrdata
from dholp.measure.envelope import SETTLED_CHANGE_PCT, Settling, UnsettledError, envelope, require_settled, settling
from dholp.measure.startup import AMPLITUDE_FLOOR, STARTUP_FRACTION, STARTUP_LIMIT, Startup, startup_time
from dholp.measure.supply import SUPPLIES, Sensitivity, supply_sensitivity
