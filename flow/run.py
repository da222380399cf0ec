import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "chiq_ctrl"
NUM_CORES = 2

# Liberty file and OpenRCX rules of each corner, as the kit names them
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "max"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "min"),
    "typical": ("sky130_fd_sc_hd__tt_025C_1v80.lib", "nom"),
}

SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
POWER_TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+[\d.]+%\s*$")
DRC_TYPE = re.compile(r"^\s*violation type: \S")
DRC_SOURCES = re.compile(r"^\s*srcs:")
DRC_BOX = re.compile(r"^\s*bbox = \( \S+, \S+ \) - \( \S+, \S+ \) on Layer \S+")


class FlowError(Exception):
    pass


def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def worst_slack(report):
    slacks = []
    for line in report.splitlines():
        if "slack" not in line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowError(f"unreadable slack line: {line.strip()}")
        text, verdict = match.groups()
        if (verdict == "MET") == text.startswith("-"):
            raise FlowError(f"slack {text} marked {verdict}")

        # A violation under the report's resolution reads -0.000, so it counts as one unit to keep its verdict.
        value = float(text)
        slacks.append(value if value or verdict == "MET" else -0.001)
    if not slacks:
        raise FlowError("the report holds no timed path")
    return min(slacks)


def route_violations(drc_report, metrics):
    lines = [line for line in drc_report.splitlines() if line.strip()]
    if len(lines) % 3:
        raise FlowError("the DRC report ends inside a violation")
    for start in range(0, len(lines), 3):
        record = lines[start:start + 3]
        if not (DRC_TYPE.match(record[0]) and DRC_SOURCES.match(record[1]) and DRC_BOX.match(record[2])):
            raise FlowError(f"unreadable violation at line {start + 1} of the DRC report")
    count = len(lines) // 3

    try:
        logged = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise FlowError("the route metrics hold no DRC count") from None
    if not isinstance(logged, int) or logged != count:
        raise FlowError(f"the DRC report lists {count} violations and the route metrics {logged}")
    return count


def total_power_uw(report):
    if "(Watts)" not in report:
        raise FlowError("the power report states no unit")
    totals = [POWER_TOTAL.match(line) for line in report.splitlines() if line.startswith("Total")]
    if len(totals) != 1 or not totals[0]:
        raise FlowError("the power report holds no single readable total")
    internal, switching, leakage, total = (float(value) for value in totals[0].groups())
    if abs(internal + switching + leakage - total) > 0.01 * abs(total):
        raise FlowError("the power report's total is not the sum of its parts")
    return total * 1e6


def annotated_pins(report):
    counts = {}
    for line in report.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[1].isdigit():
            counts[fields[0]] = int(fields[1])
    if "vcd" not in counts or "unannotated" not in counts:
        raise FlowError("the activity report holds no annotation counts")
    if counts["unannotated"]:
        raise FlowError(f"{counts['unannotated']} pins have no activity from the simulation")
    return counts["vcd"]


def require_clean_setup(report):
    problems = [line.strip() for line in report.splitlines() if line.strip()]
    if problems:
        raise FlowError("check_setup: " + "; ".join(problems))


def run(command, log, **options):
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, **options)
    except OSError as error:
        raise FlowError(f"cannot run {command[0]}: {error.strerror}") from None
    if result.returncode:
        tail = Path(log).read_text().splitlines()[-20:]
        raise FlowError(f"{Path(command[0]).name} failed, see {log}:\n" + "\n".join(tail))


def tool_environment(**settings):
    # ORFS's helper scripts run the python3 found on PATH and import PyYAML, which the project's virtual
    # environment lacks, so virtual environments are left off the tools' PATH.
    folders = os.environ["PATH"].split(os.pathsep)
    path = [folder for folder in folders if not (Path(folder).parent / "pyvenv.cfg").exists()]
    return dict(os.environ, PATH=os.pathsep.join(path), **settings)


def route(work):
    # a fresh flow
    for folder in ("logs", "objects", "reports", "results", "corners"):
        shutil.rmtree(work / folder, ignore_errors=True)
    makefile = Path(os.environ["FLOW_HOME"]) / "Makefile"
    run(["make", "-f", str(makefile), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
         f"NUM_CORES={NUM_CORES}", "route"], work / "flow.log", cwd=work, env=tool_environment())

    reports = work / "reports/sky130hd" / DESIGN / "base"
    logs = work / "logs/sky130hd" / DESIGN / "base"
    return route_violations(read_report(reports / "5_route_drc.rpt"), read_report(logs / "5_2_route.json"))


def time_corners(work):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A"
    liberty = kit / "libs.ref/sky130_fd_sc_hd/lib"
    models = kit / "libs.ref/sky130_fd_sc_hd/verilog"
    corners = work / "corners"
    corners.mkdir(exist_ok=True)
    netlist = corners / f"{DESIGN}.v"
    vcd = corners / "slot.vcd"
    routed = work / "results/sky130hd" / DESIGN / "base/5_route.odb"

    # one corner loaded at a time
    def corner(name, **extra):
        library, model = CORNERS[name]
        rules = kit / f"libs.tech/openlane/rules.openrcx.sky130A.{model}.calibre"
        settings = tool_environment(ROUTED_ODB=str(routed), CONTROLLER_SDC=str(FLOW / "chiq_ctrl.sdc"),
                                    CORNER_REPORTS=str(corners), CORNER=name, CORNER_LIBERTY=str(liberty / library),
                                    CORNER_RCX_RULES=str(rules), **extra)
        run(["openroad", "-exit", "-no_init", "-threads", str(NUM_CORES), str(FLOW / "corner.tcl")],
            corners / f"{name}.log", cwd=corners, env=settings)
        require_clean_setup(read_report(corners / f"{name}_check.rpt"))

    corner("slow", ROUTED_NETLIST=str(netlist))
    corner("fast")

    # The power rests on the activity of one 32 us slot of code 7 in which the pump fires once, simulated
    # on the routed netlist with the clock at 10 MHz.
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(corners / "slot.vvp"),
         str(FLOW / "slot_tb.sv"), str(netlist), str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v")],
        corners / "iverilog.log")
    run(["vvp", "-n", str(corners / "slot.vvp"), f"+vcd={vcd}"], corners / "slot.log", cwd=corners)
    corner("typical", ACTIVITY_VCD=str(vcd))
    annotated_pins(read_report(corners / "typical_activity.rpt"))

    figures = {}
    for name in ("slow", "fast"):
        figures[f"setup_slack_{name}_ns"] = worst_slack(read_report(corners / f"{name}_setup.rpt"))
        figures[f"hold_slack_{name}_ns"] = worst_slack(read_report(corners / f"{name}_hold.rpt"))
    return figures, total_power_uw(read_report(corners / "typical_power.rpt"))


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            print(f"flow: {name} is not set", file=sys.stderr)
            return 1
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        violations = route(work)
        slacks, power = time_corners(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for name, value in slacks.items():
        print(f"{name} = {value:.3f}")
    print(f"power_uw = {power:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
