"""The flow bench: demod_ctrl through OpenROAD-flow-scripts on sg13g2_stdcell, then timed at the slow and fast corners."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "demod_ctrl.sdc"
DESIGN = "demod_ctrl"
PLATFORM = "ihp-sg13g2"
CORES = 2
CORNERS = ("slow", "fast")
WORK_FOLDERS = ("logs", "objects", "reports", "results")

TIME_UNITS_NS = {"ps": 1e-3, "ns": 1.0}
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
NUMBER = re.compile(r"^-?\d+(?:\.\d+)?$")


class FlowError(RuntimeError):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def make_variables(text, names):
    """Values of ORFS's print-NAME lines, each a list of words."""
    found = {}
    for line in text.splitlines():
        name, colon, value = line.partition(":")
        if not colon or name not in names:
            raise FlowError(f"unexpected line from make: {line!r}")
        if name in found:
            raise FlowError(f"make printed {name} twice")
        found[name] = value.split()
    for name in names:
        if not found.get(name):
            raise FlowError(f"make printed no value for {name}")
    return found


def sections(text, names):
    """Blocks of a session's output that follow its '== name' markers; the last marker is '== end'."""
    found = {}
    current = None
    for line in text.splitlines():
        if line.startswith("== "):
            current = line[3:].strip()
            if current in found:
                raise FlowError(f"section {current} appears twice")
            found[current] = []
        elif current is not None:
            found[current].append(line)
    for name in (*names, "end"):
        if name not in found:
            raise FlowError(f"section {name} is missing")
    if any(line.strip() for line in found["end"]):
        raise FlowError("output continues after the end marker")
    return {name: found[name] for name in names}


def drc_violations(text):
    """Entries in the detailed router's violation report."""
    count = 0
    boxes = 0
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            if count != boxes:
                raise FlowError(f"violation report line {number}: previous entry has no bbox")
            count += 1
        elif count and stripped.startswith("bbox =") and " on Layer " in stripped:
            boxes += 1
            if boxes != count:
                raise FlowError(f"violation report line {number}: second bbox in one entry")
        elif count and stripped.startswith(("srcs:", "comment:")):
            continue
        else:
            raise FlowError(f"violation report line {number}: unparsed: {stripped}")
    if count != boxes:
        raise FlowError("violation report: last entry has no bbox")
    return count


def router_violations(text):
    """The count of the detailed router's last iteration in its log."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", text, re.M)
    if not counts:
        raise FlowError("route log holds no violation count")
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", text, re.M):
        raise FlowError("route log does not show detailed routing complete")
    return int(counts[-1])


def antenna_violations(lines):
    """(violating nets, violating pins) from check_antennas."""
    counts = {}
    for line in lines:
        if not line.strip():
            continue
        match = re.fullmatch(r"\[INFO ANT-000[12]\] Found (\d+) (net|pin) violations\.", line.strip())
        if not match:
            raise FlowError(f"antenna check: unparsed: {line.strip()}")
        if match.group(2) in counts:
            raise FlowError(f"antenna check: {match.group(2)} count given twice")
        counts[match.group(2)] = int(match.group(1))
    if set(counts) != {"net", "pin"}:
        raise FlowError("antenna check: net or pin count missing")
    return counts["net"], counts["pin"]


def design_summary(lines):
    keys = {"cells": int, "registers": int, "cell_area_um2": float, "die_um": float}
    summary = {}
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0] not in keys or fields[0] in summary:
            raise FlowError(f"design summary: unparsed: {line.strip()}")
        try:
            values = [keys[fields[0]](field) for field in fields[1:]]
        except ValueError:
            raise FlowError(f"design summary: not a number: {line.strip()}") from None
        if len(values) != (2 if fields[0] == "die_um" else 1):
            raise FlowError(f"design summary: wrong count of values: {line.strip()}")
        summary[fields[0]] = values if fields[0] == "die_um" else values[0]
    missing = [key for key in keys if key not in summary]
    if missing:
        raise FlowError(f"design summary: no {', '.join(missing)}")
    return summary


def time_unit_ns(lines):
    """Nanoseconds in one unit of the timer's reports, from report_units."""
    units = [line.split() for line in lines if line.split()[:1] == ["time"]]
    if len(units) != 1 or len(units[0]) != 2:
        raise FlowError("report_units gives no single time unit")
    match = re.fullmatch(r"1(ps|ns)", units[0][1])
    if not match:
        raise FlowError(f"unknown time unit {units[0][1]}")
    return TIME_UNITS_NS[match.group(1)]


def unannotated_drivers(lines):
    """Drivers that report_parasitic_annotation lists as having no parasitics at all."""
    text = "\n".join(lines)
    match = re.fullmatch(r"\s*Found (\d+) unannotated drivers\.\n((?: \S+\n)*)"
                         r"Found (\d+) partially unannotated drivers\.\n((?: \S+\n)*)\s*", text + "\n")
    if not match:
        raise FlowError("parasitic annotation report is not understood")
    full = match.group(2).split()
    if len(full) != int(match.group(1)) or len(match.group(4).split()) != int(match.group(3)):
        raise FlowError("parasitic annotation report: count and list differ")
    if int(match.group(3)):
        raise FlowError(f"{match.group(3)} drivers are partially annotated: {' '.join(match.group(4).split())}")
    return full


def check_annotation(unannotated, unloaded):
    """Every loaded net of the routed design has parasitics."""
    missing = sorted(set(unannotated) - set(unloaded))
    if missing:
        raise FlowError(f"no parasitics on the nets of {' '.join(missing)}")


def worst_slack(lines, path_type):
    """(slack, startpoint, endpoint, group) of the worst path that report_checks printed, one path per group."""
    paths = []
    for number, line in enumerate(lines, start=1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped == "No paths found.":
            raise FlowError(f"{path_type} report: no paths found")
        key, colon, value = stripped.partition(":")
        if colon and key in ("Startpoint", "Endpoint", "Path Group", "Path Type"):
            if not value.strip():
                raise FlowError(f"{path_type} report line {number}: {key} names nothing")
            if key == "Startpoint":
                paths.append({"start": value.strip(), "slack": []})
            elif not paths or key in paths[-1]:
                raise FlowError(f"{path_type} report line {number}: {key} out of place")
            else:
                paths[-1][key] = value.strip()
            continue
        if not paths:
            raise FlowError(f"{path_type} report line {number}: unparsed: {stripped}")
        path = paths[-1]
        if stripped.startswith("(") and stripped.endswith(")"):
            continue
        elif "slack" in stripped:
            match = SLACK.match(line)
            if not match:
                raise FlowError(f"{path_type} report line {number}: unparsed slack: {stripped}")
            value = float(match.group(1))
            if (match.group(2) == "MET") != (value >= 0):
                raise FlowError(f"{path_type} report line {number}: slack {match.group(1)} marked {match.group(2)}")
            path["slack"].append(value)
        elif (stripped.split()[0] == "Delay" or set(stripped) == {"-"}
              or NUMBER.match(stripped.split()[0])):
            continue
        else:
            raise FlowError(f"{path_type} report line {number}: unparsed: {stripped}")

    if not paths:
        raise FlowError(f"{path_type} report holds no path")
    for path in paths:
        if len(path["slack"]) != 1 or "Endpoint" not in path or "Path Group" not in path:
            raise FlowError(f"{path_type} report: path from {path['start']} is incomplete")
        if path.get("Path Type") != path_type:
            raise FlowError(f"{path_type} report: path from {path['start']} is of type {path.get('Path Type')}")
    worst = min(paths, key=lambda path: path["slack"][0])
    return worst["slack"][0], worst["start"].split()[0], worst["Endpoint"].split()[0], worst["Path Group"]


def timing(text):
    """Worst setup and hold slack in ns, each with its path, from one corner's session."""
    parts = sections(text, ("units", "annotation", "unloaded outputs", "setup", "hold"))
    scale = time_unit_ns(parts["units"])
    unloaded = [line.strip() for line in parts["unloaded outputs"] if line.strip()]
    check_annotation(unannotated_drivers(parts["annotation"]), unloaded)
    result = {}
    for check, path_type in (("setup", "max"), ("hold", "min")):
        slack, start, end, group = worst_slack(parts[check], path_type)
        result[check] = (slack * scale, start, end, group)
    return result


def openroad(script, log, env):
    with open(log, "w") as output:
        code = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", str(script)],
                              stdout=output, stderr=subprocess.STDOUT, env=env).returncode
    text = Path(log).read_text()
    if code != 0:
        raise FlowError(f"openroad stopped on {script.name} (exit {code}), see {log}")
    return text


def tail(path, count=20):
    return "\n".join(Path(path).read_text().splitlines()[-count:])


def main():
    for tool in ("make", "openroad", "yosys", "klayout"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on the path")
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    makefile = Path(os.environ["FLOW_HOME"]) / "Makefile"

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in WORK_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)

    # abc hangs with a long TMPDIR or a dumb terminal
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(CORES))
    if env.get("TERM", "dumb") == "dumb":
        env["TERM"] = "xterm"
    make = ["make", "--no-print-directory", f"--file={makefile}", f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={folder}"]

    log = folder / "flow.log"
    with open(log, "w") as output:
        code = subprocess.run(make + ["finish"], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                              env=env).returncode
    if code != 0:
        raise FlowError(f"the flow stopped (make exit {code}), see {log}:\n{tail(log)}")

    printed = subprocess.run(make + ["print-SLOW_LIB_FILES", "print-FAST_LIB_FILES"], cwd=folder,
                             capture_output=True, text=True, env=env)
    if printed.returncode != 0:
        raise FlowError(f"make could not print the corners' Liberty: {printed.stderr.strip()}")
    liberty = make_variables(printed.stdout.strip(), ("SLOW_LIB_FILES", "FAST_LIB_FILES"))

    # routed design
    results = folder / "results" / PLATFORM / DESIGN / "base"
    reports = folder / "reports" / PLATFORM / DESIGN / "base"
    logs = folder / "logs" / PLATFORM / DESIGN / "base"
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise FlowError(f"{path} is missing after the flow")

    drc = drc_violations(read_report(reports / "5_route_drc.rpt"))
    routed = router_violations(read_report(logs / "5_2_route.log"))
    if drc != routed:
        raise FlowError(f"router report lists {drc} violations where its log counts {routed}")

    session = dict(env, STA_ODB=str(odb), STA_SPEF=str(spef), STA_SDC=str(SDC),
                   STA_LIBERTY=" ".join(liberty["SLOW_LIB_FILES"]))
    parts = sections(openroad(FLOW / "check.tcl", folder / "check.log", session), ("antennas", "design"))
    nets, pins = antenna_violations(parts["antennas"])
    summary = design_summary(parts["design"])
    width, height = summary["die_um"]
    print(f"# {summary['cells']} cells, {summary['registers']} of them registers, "
          f"cell area {summary['cell_area_um2']:.1f} um2, die {width:.2f} x {height:.2f} um")
    print(f"# detailed router {drc} violations, antennas {nets} nets ({pins} pins)")
    print(f"route_violations = {drc + nets}")

    for corner in CORNERS:
        session["STA_LIBERTY"] = " ".join(liberty[f"{corner.upper()}_LIB_FILES"])
        result = timing(openroad(FLOW / "sta.tcl", folder / f"sta_{corner}.log", session))
        for check in ("setup", "hold"):
            slack, start, end, group = result[check]
            print(f"# {check} at {corner}: {start} to {end} ({group})")
            print(f"{check}_slack_{corner}_ns = {slack:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
