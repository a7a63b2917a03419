"""Flow bench: the control logic through the stock OpenROAD flow (flow/run.sh), read from its reports.

Figures (name = number on stdout):
  violations         routing DRC count after the last router pass, antenna violations (nets and pins)
                     after it, and the slew, capacitance and fanout violations of the flow's final report
  drc_violations, antenna_violations, drv_violations   the three parts of violations
  setup_slack_ns     worst setup or recovery slack of the final report's paths, over the slow and fast corners
  hold_slack_ns      worst hold or removal slack of the same report
  cell_area_um2      standard cells without fill (the flow's design area), utilization_pct of the core
  power_slow_mw, power_fast_mw   the final report's total power at each corner (the flow's default activity)

Usage: python3 -m benches.flow             run flow/run.sh, then read its reports
       python3 -m benches.flow --read DIR  read the reports of a run that finished in DIR
A report or section that is missing or not parsed stops the bench with one line on stderr.
"""

import argparse
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

from kettle import sim

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "flow" / "run.sh"
PLACE = ("sky130hd", "ks_logic", "base")     # PLATFORM, DESIGN_NAME, FLOW_VARIANT of flow/config.mk
CORNERS = ("slow", "fast")                   # CORNERS of flow/config.mk
RUN_MINUTES = 28                             # inside the bench entry's 30, so that the bench says why it stopped


class FlowError(RuntimeError):
    """A flow run that did not finish, or a report that is missing or not parsed."""


# ---- 6_finish.rpt: "finish NAME" sections between lines of '=' ---------------------------------

def sections(text):
    """The final report's sections, by the name after 'finish '."""
    found = {}
    for block in re.split(r"^=+\s*$", text, flags=re.M):
        head = re.match(r"\s*finish (.+?)\s*\n-+\s*\n", block)
        if head:
            found[head.group(1)] = block[head.end():]
    return found


def section(found, name):
    if name not in found:
        raise FlowError(f"the final report has no section 'finish {name}'")
    return found[name]


def worst_path_slack(body, name):
    """Worst slack (ns) of the paths in one report_checks section, one path per group.

    The report prints two decimals: a violated path whose slack reads 0.00 counts as -0.01.
    Each path must name one of the flow's corners.
    """
    paths = re.split(r"^(?=Startpoint: )", body, flags=re.M)[1:]
    if not paths:
        raise FlowError(f"section '{name}' of the final report lists no path")
    worst = None
    for path in paths:
        corner = re.search(r"^Corner: (\S+)\s*$", path, re.M)
        slack = re.search(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$", path, re.M)
        if not corner or corner.group(1) not in CORNERS or not slack:
            first = path.splitlines()[0]
            raise FlowError(f"section '{name}' of the final report: path '{first}' has no corner of "
                            f"{'/'.join(CORNERS)} or no slack line")
        value = float(slack.group(1))
        if slack.group(2) == "VIOLATED":
            value = min(value, -0.01)
        worst = value if worst is None else min(worst, value)
    return worst


def count_line(body, name, label):
    found = re.search(rf"^{re.escape(label)} (\d+)\s*$", body, re.M)
    if not found:
        raise FlowError(f"section '{name}' of the final report has no line '{label} N'")
    return int(found.group(1))


def corner_power(body):
    """Total power (W) at each corner of the report_power section."""
    power = {}
    for corner, block in re.findall(r"^Corner: (\S+)\s*\n(.*?)(?=^Corner: |\Z)", body, re.M | re.S):
        total = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100\.0%\s*$", block, re.M)
        if not total:
            raise FlowError(f"report_power in the final report has no Total line at corner {corner}")
        power[corner] = float(total.group(1))
    missing = [corner for corner in CORNERS if corner not in power]
    if missing:
        raise FlowError(f"report_power in the final report has no corner {', '.join(missing)}")
    return power


def finish_report(text):
    """Setup and hold slack (ns), the final electrical violations and the power (W) at each corner."""
    found = sections(text)
    drv = sum(count_line(section(found, name), name, f"{what} violation count")
              for name, what in (("max_slew_violation_count", "max slew"),
                                 ("max_fanout_violation_count", "max fanout"),
                                 ("max_cap_violation_count", "max cap")))
    return {
        "setup_slack_ns": worst_path_slack(section(found, "report_checks -path_delay max"),
                                           "report_checks -path_delay max"),
        "hold_slack_ns": worst_path_slack(section(found, "report_checks -path_delay min"),
                                          "report_checks -path_delay min"),
        "drv_violations": drv,
        "power_w": corner_power(section(found, "report_power")),
    }


# ---- 5_2_route.log and 5_route_drc.rpt: the router's count and the antenna check after it -----

def route_log(text):
    """DRC count after the router's last pass, and antenna violations (nets, pins) after it."""
    passes = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not passes:
        raise FlowError("the routing log has no 'Number of violations' line (DRT-0199)")
    tail = text[text.rfind("[INFO DRT-0199]"):]
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", tail)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", tail)
    if not nets or not pins:
        raise FlowError("the routing log has no antenna check (ANT-0001, ANT-0002) after detailed routing")
    return int(passes[-1]), int(nets[-1]) + int(pins[-1])


def check_drc_report(text, count):
    """The router's violation report is empty exactly when its log counts none."""
    if (count == 0) != (text.strip() == ""):
        raise FlowError(f"the router's DRC report and its log disagree (log: {count} violations)")


# ---- 6_report.log: the design area ------------------------------------------------------------

def design_area(text):
    """Standard-cell area (um2) and core utilization (%) from report_design_area."""
    found = re.findall(r"^Design area (\d+(?:\.\d+)?) um\^2 (\d+(?:\.\d+)?)% utilization\.\s*$", text, re.M)
    if not found:
        raise FlowError("the final log has no 'Design area' line (report_design_area)")
    area, utilization = found[-1]
    return float(area), float(utilization)


# ---- The run ------------------------------------------------------------------------------------

def read_text(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def read(work):
    """Every figure of a finished run in WORK."""
    reports = work.joinpath("reports", *PLACE)
    logs = work.joinpath("logs", *PLACE)
    final = finish_report(read_text(reports / "6_finish.rpt"))
    drc, antenna = route_log(read_text(logs / "5_2_route.log"))
    check_drc_report(read_text(reports / "5_route_drc.rpt"), drc)
    area, utilization = design_area(read_text(logs / "6_report.log"))
    return {
        "violations": drc + antenna + final["drv_violations"],
        "drc_violations": drc,
        "antenna_violations": antenna,
        "drv_violations": final["drv_violations"],
        "setup_slack_ns": final["setup_slack_ns"],
        "hold_slack_ns": final["hold_slack_ns"],
        "cell_area_um2": area,
        "utilization_pct": utilization,
        **{f"power_{corner}_mw": final["power_w"][corner] * 1e3 for corner in CORNERS},
    }


def run(work):
    """flow/run.sh into WORK; returns its wall time in minutes."""
    start = time.monotonic()
    # A session of its own, so that a time-out ends make and the tools under it too
    process = subprocess.Popen(["bash", str(RUN), str(work)], stdout=subprocess.DEVNULL, stderr=subprocess.PIPE,
                               text=True, start_new_session=True)
    try:
        _, errors = process.communicate(timeout=RUN_MINUTES * 60)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGTERM)
        process.wait()
        raise FlowError(f"flow/run.sh ran past {RUN_MINUTES} minutes; see {work / 'flow.log'}") from None
    if process.returncode != 0:
        said = errors.strip().splitlines()
        raise FlowError(f"flow/run.sh exited {process.returncode}: {said[0] if said else 'nothing on stderr'}")
    return (time.monotonic() - start) / 60


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--read", metavar="DIR", help="read a finished run in DIR instead of running the flow")
    args = parser.parse_args()
    minutes = None
    if args.read:
        work = Path(args.read).resolve()
    else:
        signoff_dir = os.environ.get("SIGNOFF_DIR")
        work = (Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build" / "flow").resolve()
        minutes = run(work)
    for name, value in read(work).items():
        sim.figure(name, value)
    if minutes is not None:
        sim.figure("run_minutes", minutes)


if __name__ == "__main__":
    began = time.monotonic()
    try:
        main()
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        sim.spent("flow", began)    # before the reason, which stays the last line that signoff shows
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
    sim.spent("flow", began)
