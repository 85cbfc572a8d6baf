"""Figures of the logic's run through the stock OpenROAD flow, read from its reports.

Run after flow/run.sh, in the project's root. Prints 'name = value' lines and exits non-zero when a
report is missing or can't give its figure.
"""

import math
import re
import sys
from pathlib import Path

REPORTS = Path("build/flow/reports/sky130hd/shaflash_logic/base")
# supply of the fast corner's Liberty (ff, 100 C, 1.95 V)
FAST_VDD = 1.95


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no report {path}")
    return path.read_text()


def number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise ReportError(f"{where}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {word}")
    return value


def figures(path):
    """{key: value} of the lines 'slack CORNER max|min VALUE' and 'NAME VALUE' of shaflash_figures.rpt."""
    values = {}
    for line in read(path).splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "slack" and len(words) == 4:
            values[("slack", words[1], words[2])] = number(words[3], path)
        elif len(words) == 2:
            values[words[0]] = number(words[1], path)
        else:
            raise ReportError(f"{path}: can't read '{line}'")
    return values


def route_markers(path):
    """Markers of the detailed router's DRC report, one 'violation type' entry each."""
    return sum(1 for line in read(path).splitlines() if line.strip().lower().startswith("violation type"))


def power(path):
    """(internal, switching, leakage, total) in W from the Total line of report_power."""
    for line in read(path).splitlines():
        words = line.split()
        if words and words[0] == "Total":
            if len(words) < 5:
                raise ReportError(f"{path}: short Total line '{line}'")
            return tuple(number(word, path) for word in words[1:5])
    raise ReportError(f"{path}: no Total line")


def worst_slack(values, corner):
    try:
        return min(values[("slack", corner, "max")], values[("slack", corner, "min")])
    except KeyError:
        raise ReportError(f"no setup and hold slack for the {corner} corner") from None


def lookup(values, key):
    if key not in values:
        raise ReportError(f"the figures report has no {key}")
    return values[key]


def results(reports=REPORTS):
    reports = Path(reports)
    values = figures(reports / "shaflash_figures.rpt")
    markers = route_markers(reports / "5_route_drc.rpt")
    antenna = lookup(values, "antenna_nets")
    internal, switching, leakage, total = power(reports / "shaflash_power_typical.rpt")
    leakage_fast = power(reports / "shaflash_power_fast.rpt")[2]
    return {
        "violations": markers + antenna,
        "route_markers": markers,
        "antenna_nets": antenna,
        "slack_slow_ns": worst_slack(values, "slow"),
        "slack_fast_ns": worst_slack(values, "fast"),
        "setup_slow_ns": values[("slack", "slow", "max")],
        "hold_slow_ns": values[("slack", "slow", "min")],
        "setup_fast_ns": values[("slack", "fast", "max")],
        "hold_fast_ns": values[("slack", "fast", "min")],
        "clock_gates": lookup(values, "clock_gates"),
        "power_mw": total * 1e3,
        "internal_mw": internal * 1e3,
        "switching_mw": switching * 1e3,
        "leakage_uw": leakage * 1e6,
        "leakage_fast_ua": leakage_fast / FAST_VDD * 1e6,
    }


def main(argv):
    reports = argv[1] if len(argv) > 1 else REPORTS
    try:
        values = results(reports)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
