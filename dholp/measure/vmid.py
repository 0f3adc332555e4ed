import argparse
import sys

from dholp.measure.ac import read_ac
from dholp.measure.loop import double_injection, margins
from dholp.measure.otra import greatest, largest_magnitude, least, read_values
from dholp.measure.waveform import MeasureError
from dholp.measure.wrdata import figure

ENDS = ("buffer",)  # copies of the buffer in the bench, each with its own bias generator
SUPPLIES_MV = (3000, 3300, 3600)  # the error sweep's VDD
SUPPLY_TOLERANCE = 1e-3  # V between the stepped supply and the one read back


def named(values, name, source):
    if name not in values:
        raise MeasureError("%s: no %s" % (source, name))
    return values[name]


def errors(path, ends=ENDS, supplies=SUPPLIES_MV):
    """{end_supply: VMID - VDD/2 in mV} of the error sweep's file."""
    values = read_values(path)
    found = {}
    for supply in supplies:
        vdd = named(values, "vdd_v_%d" % supply, path)
        if abs(vdd - supply / 1000) > SUPPLY_TOLERANCE:
            raise MeasureError("%s: the supply reads %.6g V where the sweep stepped it to %g V"
                               % (path, vdd, supply / 1000))
        for end in ends:
            vmid = named(values, "vmid_v_%s_%d" % (end, supply), path)
            found["%s_%d" % (end, supply)] = 1000 * (vmid - vdd / 2)
    return found


def supply_currents(path, ends=ENDS):
    """{end: supply current in uA} at the corner's VDD."""
    values = read_values(path)
    found = {end: named(values, "idd_ua_%s" % end, path) for end in ends}
    for end, current in found.items():
        if not current > 0:
            raise MeasureError("%s: the supply current at %s is %g uA, not a positive current into VDD"
                               % (path, end, current))
    return found


def loop_margins(path, ends=ENDS):
    """{end: Margins} of the double-injection file, whose positions are loop_END."""
    sweep = read_ac(path)
    found = {}
    for end in ends:
        position = "loop_" + end
        try:
            loop = double_injection(sweep.signal("vout_" + position), sweep.signal("vload_" + position),
                                    sweep.signal("ibreak_" + position))
            found[end] = margins(sweep.frequency, loop)
        except MeasureError as error:
            raise MeasureError("%s: %s" % (position, error)) from None
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m dholp.measure.vmid",
        description="VMID error, loop margins and supply current of the mid-rail buffer's bench, for each "
                    "copy of the buffer and then the worst. Exits with 2 on an input error.")
    parser.add_argument("dc", help="the error sweep's 'name = number' file")
    parser.add_argument("idd", help="the supply currents' 'name = number' file")
    parser.add_argument("loop", help="wrdata file of the double injection")
    parser.add_argument("--ends", nargs="+", default=list(ENDS), help="names of the copies in the files")
    arguments = parser.parse_args(argv)

    try:
        error = errors(arguments.dc, arguments.ends)
        current = supply_currents(arguments.idd, arguments.ends)
        found = loop_margins(arguments.loop, arguments.ends)
        worst = {
            "error_mv": largest_magnitude(error),
            "idd_ua": greatest(current),
            "pm_deg": least({end: found[end].phase_margin for end in found}),
            "gm_db": least({end: found[end].gain_margin for end in found}),
            "crossover_hz": greatest({end: found[end].crossover for end in found}),
        }
    except MeasureError as problem:
        print("vmid: %s" % problem, file=sys.stderr)
        return 2

    for case, value in error.items():
        figure("error_mv_" + case, value)
    for end, value in current.items():
        figure("idd_ua_" + end, value)
    for end, result in found.items():
        figure("pm_deg_" + end, result.phase_margin)
        figure("crossover_hz_" + end, result.crossover)
        figure("gm_db_" + end, result.gain_margin)
        if result.gain_bounded:
            print("vmid: %s: the phase does not reach 180 deg, so its gain margin is a bound from |T| at the "
                  "sweep's end" % end)
    for quantity, (where, value) in worst.items():
        print("vmid: %s from %s" % (quantity, where))
        figure(quantity, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
