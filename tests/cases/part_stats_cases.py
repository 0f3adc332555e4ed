import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

LISTING = Path(__file__).with_name("part_stats_cases.txt")
SAMPLES = 30

CONFIG = 'include = "signoff/cases.limits.toml"\nname = "cases"\n'
LIMITS = """kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "ratio"
figure = "ratio_mc.ratio_error_pct"
max = 0.3
unit = "%"
samples = 30
statistic = "3sigma"

[[spec]]
name = "offset"
figure = "offset_mc.offset_mv"
max = 5
unit = "mV"
samples = 30
statistic = "3sigma"

[[spec]]
name = "systematic"
figure = "plain.error_pct"
max = 0.5
"""

# PARTS OF THE TWO BENCHES
# Sample k of 30 prints these values. count_pct runs 1 to 30 (mean 15.5, variance 30 * 31 / 12 = 77.5),
# swing_pct is 2 -/+ 0.1 (sigma 0.1 * sqrt(30 / 29)) and step_mv is 3 in sample 30 alone (variance 8.7 / 29).
PARTS = {
    "ratio_mc": ("ratio_error_pct", {
        "count_pct": lambda k: "%d" % k,
        "swing_pct": lambda k: "%.10e" % (2 + 0.1 * (-1) ** k),
    }),
    "offset_mc": ("offset_mv", {
        "step_mv": lambda k: "3.0000000000e+00" if k == 30 else "0.0000000000e+00",
        "negative_mv": lambda k: "%.10e" % -k,
    }),
}
GOOD = [
    "ratio_mc.count_pct mean = +15.5000 % σ = 8.8034 % (30 samples)",
    "ratio_mc.swing_pct mean = +2.0000 % σ = 0.1017 % (30 samples)",
    "offset_mc.step_mv mean = +0.1000 mV σ = 0.5477 mV (30 samples)",
    "offset_mc.negative_mv mean = -15.5000 mV σ = 8.8034 mV (30 samples)",
]


def run_log(figure, parts, numbers):
    """A run log as ngspice writes it for a bench that includes signed_worst.inc."""
    lines = ["", "Note: No compatibility mode selected!", "", "", "Circuit: * run at tt, 3.3 v, 27 c", "",
             "No. of Data Rows : 1", "across = 1.0000000000e-01"]
    if parts is not None:
        lines.append(("parts of %s: %s" % (figure, " ".join(parts))).rstrip())
    lines += ["%s = %s" % (name, word) for name, word in numbers]
    lines += ["%s = 0.0000000000e+00" % figure, "Note: Simulation executed from .control section "]
    return "\n".join(lines) + "\n"


@dataclass
class Case:
    name: str
    plants: str
    lines: list
    samples: dict = field(default_factory=lambda: {bench: range(1, SAMPLES + 1) for bench in PARTS})
    change: dict = field(default_factory=dict)     # (bench, sample): function of (parts, numbers)
    files: dict = field(default_factory=dict)      # path in the case: text, or None to leave it out
    folders: tuple = ()                            # empty folders

    @property
    def verdict(self):
        return "PASS" if self.lines == GOOD else "FAIL"

    def write(self, outdir):
        folder = outdir / self.name
        texts = {"signoff/cases.toml": CONFIG, "signoff/cases.limits.toml": LIMITS}
        for bench, (figure, parts) in PARTS.items():
            for number in self.samples.get(bench, ()):
                declared = list(parts)
                numbers = [(name, value(number)) for name, value in parts.items()]
                if (bench, number) in self.change:
                    declared, numbers = self.change[bench, number](declared, numbers)
                texts["runs/%s/tt_sample_%d/run.log" % (bench, number)] = run_log(figure, declared, numbers)
        texts.update(self.files)
        for path, text in texts.items():
            if text is not None:
                (folder / path).parent.mkdir(parents=True, exist_ok=True)
                (folder / path).write_text(text)
        for path in self.folders:
            (folder / path).mkdir(parents=True, exist_ok=True)


def without(part):
    return lambda parts, numbers: ([name for name in parts if name != part],
                                   [(name, word) for name, word in numbers if name != part])


def replaced(part, word):
    return lambda parts, numbers: (parts, [(name, word if name == part else old) for name, old in numbers])


def unprinted(part):
    return lambda parts, numbers: (parts, [(name, word) for name, word in numbers if name != part])


RATIO = "{runs}/ratio_mc"
OFFSET = "{runs}/offset_mc"
FIRST = RATIO + "/tt_sample_1/run.log"
LAST = OFFSET + "/tt_sample_30/run.log"

CASES = [
    Case("good", "two benches of 30 samples, values with mean and sigma worked out beforehand", GOOD),
    Case("other_corner", "the good case and three samples at slow, which are left out", GOOD,
         files={"runs/ratio_mc/slow_sample_%d/run.log" % number: "garbled\n" for number in (1, 2, 31)}),
    Case("samples_29", "offset_mc with samples 1 to 29",
         [OFFSET + ": 29 samples at tt, expected 30 (missing 30)"], samples={"ratio_mc": range(1, 31),
                                                                             "offset_mc": range(1, 30)}),
    Case("samples_31", "ratio_mc with samples 1 to 31",
         [RATIO + ": 31 samples at tt, expected 30 (extra 31)"], samples={"ratio_mc": range(1, 32),
                                                                          "offset_mc": range(1, 31)}),
    Case("sample_gap", "ratio_mc with samples 2 to 31",
         [RATIO + ": 30 samples at tt, expected 30 (missing 1, extra 31)"],
         samples={"ratio_mc": range(2, 32), "offset_mc": range(1, 31)}),
    Case("sample_named_twice", "the good case and a copy of sample 7 of offset_mc as tt_sample_07",
         [OFFSET + ": sample 7 twice, tt_sample_07 and tt_sample_7"],
         files={"runs/offset_mc/tt_sample_07/run.log": run_log("offset_mv", ["step_mv", "negative_mv"],
                                                               [("step_mv", "0"), ("negative_mv", "-7")])}),
    Case("missing_bench", "no folder for offset_mc", [OFFSET + ": no such folder"],
         samples={"ratio_mc": range(1, 31)}),
    Case("missing_runs", "no folder of runs at all", [RATIO + ": no such folder"], samples={}),
    Case("missing_log", "sample 12 of ratio_mc without its run log",
         [RATIO + "/tt_sample_12/run.log: missing"],
         folders=("runs/ratio_mc/tt_sample_12",),
         samples={"ratio_mc": [number for number in range(1, 31) if number != 12], "offset_mc": range(1, 31)}),
    Case("part_missing_first", "sample 1 of ratio_mc neither declares nor prints swing_pct",
         [RATIO + ": sample 1 lacks swing_pct"], change={("ratio_mc", 1): without("swing_pct")}),
    Case("part_missing_last", "sample 30 of offset_mc neither declares nor prints step_mv",
         [OFFSET + ": sample 30 lacks step_mv"], change={("offset_mc", 30): without("step_mv")}),
    Case("part_extra_first", "sample 1 of ratio_mc declares and prints one part more than the others",
         [RATIO + ": sample 2 lacks extra_pct"],
         change={("ratio_mc", 1): lambda parts, numbers: (parts + ["extra_pct"], numbers + [("extra_pct", "1")])}),
    Case("value_missing", "sample 1 of ratio_mc declares count_pct and prints no value of it",
         [FIRST + ": no value of count_pct"], change={("ratio_mc", 1): unprinted("count_pct")}),
    Case("garbled_number", "count_pct printed as 1.2.3e-01 in sample 1",
         [FIRST + ": count_pct = 1.2.3e-01 is no number"],
         change={("ratio_mc", 1): replaced("count_pct", "1.2.3e-01")}),
    Case("complex_value", "negative_mv printed as a complex number in sample 30",
         [LAST + ": negative_mv = 0.000000e+00,1.000000e+00 is no number"],
         change={("offset_mc", 30): replaced("negative_mv", "0.000000e+00,1.000000e+00")}),
    Case("nan_value", "step_mv printed as -nan in sample 30", [LAST + ": step_mv = -nan is not finite"],
         change={("offset_mc", 30): replaced("step_mv", "-nan")}),
    Case("huge_value", "count_pct printed as 1e999 in sample 1, which reads as infinite",
         [FIRST + ": count_pct = 1e999 is not finite"], change={("ratio_mc", 1): replaced("count_pct", "1e999")}),
    Case("printed_twice", "count_pct printed twice in sample 1", [FIRST + ": count_pct printed 2 times"],
         change={("ratio_mc", 1): lambda parts, numbers: (parts, numbers + [("count_pct", "5")])}),
    Case("parts_declared_twice", "sample 30 of offset_mc declares its parts twice",
         [LAST + ": parts of offset_mv declared twice"],
         files={"runs/offset_mc/tt_sample_30/run.log": run_log("offset_mv", ["step_mv"], [])
                + run_log("offset_mv", ["step_mv", "negative_mv"], [("step_mv", "3"), ("negative_mv", "-30")])}),
    Case("no_parts_line", "sample 1 of ratio_mc prints its values but no parts line",
         [FIRST + ": no parts of ratio_error_pct"], change={("ratio_mc", 1): lambda parts, numbers: (None, numbers)}),
    Case("empty_parts_line", "sample 1 of ratio_mc declares no parts", [FIRST + ": no parts of ratio_error_pct"],
         change={("ratio_mc", 1): lambda parts, numbers: ([], numbers)}),
    Case("missing_limits", "configuration whose included limits file is absent",
         ["cannot read {root}/signoff/cases.limits.toml"], files={"signoff/cases.limits.toml": None}),
    Case("garbled_limits", "limits file that is not TOML", ["{root}/signoff/cases.limits.toml: not TOML"],
         files={"signoff/cases.limits.toml": "[[spec]\nname = \n"}),
    Case("rows_disagree", "a second row on ratio_mc with 40 samples",
         ["bench ratio_mc: spec rows disagree, 30 and 40 samples of ratio_error_pct"],
         files={"signoff/cases.limits.toml": LIMITS + '\n[[spec]]\nname = "ratio_wide"\n'
                'figure = "ratio_mc.ratio_error_pct"\nmax = 0.5\nunit = "%"\nsamples = 40\nstatistic = "sigma"\n'}),
    Case("no_sampled_rows", "limits with no row that takes samples",
         ["{root}/signoff/cases.toml: no spec row with samples"],
         files={"signoff/cases.limits.toml": LIMITS.split("[[spec]]")[0] + "[[spec]]" + LIMITS.split("[[spec]]")[3]}),
]


def listing():
    rows = ["# generated by tests/cases/part_stats_cases.py"]
    for case in CASES:
        rows.append("\t".join([case.name, case.plants, case.verdict] + case.lines))
    return "\n".join(rows) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the run-log folders that part_stats.py is tested on.")
    parser.add_argument("outdir")
    parser.add_argument("--listing", default=str(LISTING))
    arguments = parser.parse_args(argv)
    outdir = Path(arguments.outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    for case in CASES:
        case.write(outdir)
    Path(arguments.listing).write_text(listing())
    return 0


if __name__ == "__main__":
    sys.exit(main())
