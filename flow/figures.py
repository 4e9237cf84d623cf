# ------------------------------------------------------------------------------
# figures.py  sar10_ctrl's flow figures from the flow's own reports
# ------------------------------------------------------------------------------
# Usage: python3 flow/figures.py WORK_HOME. Prints name = number; exits 1 when
# a report or a metric is missing.
import json
import sys
from pathlib import Path

work = Path(sys.argv[1])
tail = Path("sky130hd/sar10_ctrl/base")
logs = work / "logs" / tail


def metric(stage, key):
    path = logs / f"{stage}.json"
    if not path.is_file():
        sys.exit(f"figures: no metrics {path}")
    data = json.loads(path.read_text())
    if key not in data:
        sys.exit(f"figures: no {key} in {path}")
    return data[key]


def pairs(path):
    if not path.is_file():
        sys.exit(f"figures: no {path}")
    return {k: float(v) for k, v in (line.split() for line in path.read_text().splitlines() if line.strip())}


# Routing DRC and antenna violations: the router's own count at the end of
# detailed routing and the recheck of the final database; the larger of each.
drc_route = int(metric("5_2_route", "detailedroute__route__drc_errors"))
ant_route = int(metric("5_2_route", "detailedroute__antenna__violating__nets"))
drc_file = work / "final_drc.rpt"
if not drc_file.is_file():
    sys.exit(f"figures: no {drc_file}")
drc_final = drc_file.read_text().count("violation type")
ant_final = int(pairs(work / "final_antennas.txt")["antenna_nets"])
print(f"routing DRC: {drc_route} after routing, {drc_final} in the final layout; "
      f"antenna nets: {ant_route} after routing, {ant_final} in the final layout")

slack = {}
for corner in ("slow", "fast"):
    s = pairs(work / f"slack_{corner}.txt")
    print(f"{corner} corner: setup slack {s['setup']:.3f} ns, hold slack {s['hold']:.3f} ns")
    slack[corner] = min(s["setup"], s["hold"])

print(f"violations = {max(drc_route, drc_final) + max(ant_route, ant_final)}")
print(f"slack_slow_ns = {slack['slow']:.4f}")
print(f"slack_fast_ns = {slack['fast']:.4f}")
print(f"core_area_um2 = {float(metric('6_report', 'finish__design__core__area')):.1f}")
