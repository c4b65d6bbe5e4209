"""Flow figures"""

import math
import re
import sys
from pathlib import Path

RAIL_V = 1.2
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^figure (\w+) = ({NUMBER})$")
STA_NAMES = {
    "slow": ["derate_pct", "drv_violations_slow", "setup_slack_slow_ns", "hold_slack_slow_ns"],
    "fast": ["derate_pct", "drv_violations_fast", "setup_slack_fast_ns", "hold_slack_fast_ns"],
    "typ": ["derate_pct", "drv_violations_typ", "decap_cells", "cell_count", "cell_area_um2",
            "die_area_um2", "antenna_violations"],
}


class FlowError(Exception):
    pass


def read_figures(log, names):
    figures = {}
    for line in log.read_text().splitlines():
        if line.startswith("figure"):
            match = FIGURE.match(line)
            if not match:
                raise FlowError(f"{log.name}: unparsed line '{line}'")
            name, value = match.group(1), float(match.group(2))
            if name in figures or not math.isfinite(value):
                raise FlowError(f"{log.name}: '{line}' is repeated or not finite")
            figures[name] = value
        elif "[ERROR" in line or line.startswith("Error"):
            raise FlowError(f"{log.name}: {line}")
        elif "unconstrained" in line.lower():
            raise FlowError(f"{log.name}: {line}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise FlowError(f"{log.name}: no figure for {', '.join(missing)}")
    return figures


def route_violations(work):
    log = next(work.glob("logs/*/*/*/5_2_route.log"), None)
    report = next(work.glob("reports/*/*/*/5_route_drc.rpt"), None)
    if log is None or report is None:
        raise FlowError("no detailed-route log or DRC report")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log.read_text())
    if not counts:
        raise FlowError(f"{log.name}: no violation count")
    listed = report.read_text().count("violation type")
    return max(int(counts[-1]), listed)


def liberty_leakage(liberty):
    text = liberty.read_text()
    if 'leakage_power_unit : "1pW"' not in text:
        raise FlowError(f"{liberty.name}: leakage unit is not 1pW")
    leakage = {}
    cells = list(re.finditer(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)', text, re.M))
    for cell, following in zip(cells, cells[1:] + [None]):
        body = text[cell.end():following.start() if following else len(text)]
        match = re.search(rf"^\s*cell_leakage_power\s*:\s*({NUMBER})", body, re.M)
        if match:
            leakage[cell.group(1)] = float(match.group(1))
    return leakage


def instance_leakage_na(log, leakage):
    masters = re.findall(r"^instance \S+ (\S+)$", log.read_text(), re.M)
    if not masters:
        raise FlowError(f"{log.name}: no instances listed")
    unknown = sorted({master for master in masters if master not in leakage})
    if unknown:
        raise FlowError(f"no Liberty leakage for {', '.join(unknown)}")
    return len(masters), sum(leakage[master] for master in masters) * 1e-12 / RAIL_V * 1e9


def sta_leakage_na(log):
    match = re.search(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+({NUMBER})\s+{NUMBER}", log.read_text(), re.M)
    if not match:
        raise FlowError(f"{log.name}: no report_power total")
    return float(match.group(1)) / RAIL_V * 1e9


def main():
    work, liberty = Path(sys.argv[1]), Path(sys.argv[2])
    figures = {}
    for corner, names in STA_NAMES.items():
        log = work / f"sta_{corner}.log"
        if not log.exists():
            raise FlowError(f"no OpenSTA log for {corner}")
        for name, value in read_figures(log, names).items():
            if name in figures and figures[name] != value:
                raise FlowError(f"{name} differs between corners")
            figures[name] = value

    # Sum the typical Liberty leakage over every placed instance, fill included
    typ_log = work / "sta_typ.log"
    instances, leakage_na = instance_leakage_na(typ_log, liberty_leakage(liberty))
    figures["instances"] = instances
    figures["leakage_na"] = leakage_na
    figures["leakage_sta_na"] = sta_leakage_na(typ_log)

    figures["violations"] = route_violations(work) + figures["antenna_violations"]

    order = ["violations", "derate_pct", "setup_slack_slow_ns", "hold_slack_slow_ns",
             "setup_slack_fast_ns", "hold_slack_fast_ns", "decap_cells", "leakage_na",
             "leakage_sta_na", "antenna_violations", "drv_violations_slow", "drv_violations_fast",
             "drv_violations_typ", "cell_count", "instances", "cell_area_um2", "die_area_um2"]
    for name in order:
        value = figures[name]
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        print(f"flow figures: {error}", file=sys.stderr)
        sys.exit(1)
