import argparse
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
NOT_FINITE = re.compile(r"[-+]?(?:nan|inf|infinity)", re.I)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
PARTS = re.compile(r"^parts of (\w+):(.*)$")
SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")


class Failure(Exception):
    pass


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError:
        raise Failure("cannot read %s" % path)
    except tomllib.TOMLDecodeError:
        raise Failure("%s: not TOML" % path)


def mismatch_rows(config, root):
    """{bench: (figure, samples, unit)} of every spec row with samples, from the configuration and its includes."""
    found = read_toml(config)
    includes = found.get("include", [])
    rows = list(found.get("spec", []))
    for include in [includes] if isinstance(includes, str) else includes:
        rows += read_toml(root / include).get("spec", [])

    benches = {}
    for row in rows:
        if "samples" not in row:
            continue
        bench, _, figure = row.get("figure", "").partition(".")
        samples = row["samples"]
        if not figure or not isinstance(samples, int) or samples < 2:
            raise Failure("spec row %s: figure %r, samples %r" % (row.get("name"), row.get("figure"), samples))
        entry = (figure.lower(), samples, row.get("unit", ""))
        if benches.setdefault(bench, entry) != entry:
            first = benches[bench]
            raise Failure("bench %s: spec rows disagree, %d and %d samples of %s"
                          % (bench, first[1], samples, " and ".join(sorted({first[0], entry[0]}))))
    if not benches:
        raise Failure("%s: no spec row with samples" % config)
    return found.get("name", Path(config).stem), benches


def read_sample(log, figure):
    """The part names that the log declares for the figure, and {part: value} of each one it printed."""
    if not log.is_file():
        raise Failure("%s: missing" % log)
    declared, printed = None, {}
    for line in log.read_text(errors="replace").splitlines():
        match = PARTS.match(line.strip())
        if match and match[1].lower() == figure:
            if declared is not None:
                raise Failure("%s: parts of %s declared twice" % (log, figure))
            declared = [name.lower() for name in match[2].split()]
            continue
        match = VALUE.match(line)
        if match:
            printed.setdefault(match[1].lower(), []).append(match[2])
    if not declared:
        raise Failure("%s: no parts of %s" % (log, figure))

    values = {}
    for part in declared:
        words = printed.get(part)
        if not words:
            raise Failure("%s: no value of %s" % (log, part))
        if len(words) > 1:
            raise Failure("%s: %s printed %d times" % (log, part, len(words)))
        if not NUMBER.fullmatch(words[0]) and not NOT_FINITE.fullmatch(words[0]):
            raise Failure("%s: %s = %s is no number" % (log, part, words[0]))
        value = float(words[0])
        if not math.isfinite(value):
            raise Failure("%s: %s = %s is not finite" % (log, part, words[0]))
        values[part] = value
    return declared, values


def bench_stats(folder, corner, figure, expected):
    """[(part, mean, sigma, count)] over the samples of one bench at one corner."""
    if not folder.is_dir():
        raise Failure("%s: no such folder" % folder)
    samples = {}
    for entry in folder.iterdir():
        match = SAMPLE.match(entry.name)
        if not (entry.is_dir() and match and match[1] == corner):
            continue
        number = int(match[2])
        if number in samples:
            names = sorted([samples[number].name, entry.name])
            raise Failure("%s: sample %d twice, %s and %s" % (folder, number, *names))
        samples[number] = entry
    missing = sorted(set(range(1, expected + 1)) - set(samples))
    extra = sorted(set(samples) - set(range(1, expected + 1)))
    if missing or extra:
        gaps = ["missing " + " ".join(map(str, missing))] if missing else []
        gaps += ["extra " + " ".join(map(str, extra))] if extra else []
        raise Failure("%s: %d samples at %s, expected %d (%s)"
                      % (folder, len(samples), corner, expected, ", ".join(gaps)))

    # every sample must carry every part that any other sample has
    runs = {number: read_sample(samples[number] / "run.log", figure) for number in sorted(samples)}
    order = []
    for declared, _ in runs.values():
        order += [part for part in declared if part not in order]
    for number, (declared, _) in runs.items():
        missing = [part for part in order if part not in declared]
        if missing:
            raise Failure("%s: sample %d lacks %s" % (folder, number, " ".join(missing)))

    stats = []
    for part in order:
        numbers = [values[part] for _, values in runs.values()]
        stats.append((part, statistics.fmean(numbers), statistics.stdev(numbers), len(numbers)))
    return stats


def main(arguments=None):
    parser = argparse.ArgumentParser(description="mean and sigma of every part of the mismatch benches, "
                                     "from the run logs of a sign-off")
    parser.add_argument("config", help="signoff configuration, such as signoff/primitives.toml")
    parser.add_argument("--runs", help="folder of the bench folders (default build/signoff/NAME/spec)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--root", default=".", help="project root, against which includes are read")
    options = parser.parse_args(arguments)

    try:
        root = Path(options.root)
        name, benches = mismatch_rows(Path(options.config), root)
        runs = Path(options.runs) if options.runs else root / "build" / "signoff" / name / "spec"
        lines = []
        for bench, (figure, expected, unit) in benches.items():
            unit = " " + unit if unit else ""
            for part, mean, sigma, count in bench_stats(runs / bench, options.corner, figure, expected):
                lines.append("%s.%s mean = %+.4f%s σ = %.4f%s (%d samples)"
                             % (bench, part, mean, unit, sigma, unit, count))
    except Failure as error:
        print("part_stats: %s" % error, file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
