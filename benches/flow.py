"""Wake-up sequencer through the stock OpenROAD flow, timed at its slow and fast corners."""

import json
import os
import re
import shutil
import stat
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
CONFIG = FLOW_DIR / "config.mk"
TIMING_SCRIPT = FLOW_DIR / "corner_timing.tcl"

STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = ["slow", "fast"]
TOOLS = ["OPENROAD_EXE", "YOSYS_EXE", "KLAYOUT_CMD"]
NUM_CORES = "1"
PHYSICAL_CELLS = {"fill_cell", "tap_cell", "endcap_cell"}
ANNOTATION = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")
FIGURE = re.compile(r"^corner_(setup|hold)_slack_ns = (-?[0-9.]+)$")


class FlowError(Exception):
    pass


def say(text):
    print(f"flow: {text}", flush=True)


def tail(path, lines=30):
    text = path.read_text(errors="replace").splitlines()
    return "\n".join(text[-lines:])


def work_folder():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    folder = Path(signoff_dir) if signoff_dir else ROOT / "build" / "flow"
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def flow_environment(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow scripts")
    if shutil.which("make") is None:
        raise FlowError("make is not on PATH")

    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")

    # Keep TMPDIR short, because Yosys's abc can hang on a long one
    env["TMPDIR"] = "/tmp"

    # Keep the GUI's and KLayout's state in the run folder
    runtime = work / "runtime"
    runtime.mkdir(exist_ok=True)
    runtime.chmod(stat.S_IRWXU)
    env["XDG_RUNTIME_DIR"] = str(runtime)
    env["KLAYOUT_HOME"] = str(work / "klayout")
    return Path(flow_home), env


def make_command(flow_home, work, *targets):
    return [
        "make", "-f", str(flow_home / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={work}",
        f"NUM_CORES={NUM_CORES}",
        *targets,
    ]


def flow_variables(flow_home, work, env, names):
    command = make_command(flow_home, work, *[f"print-{name}" for name in names])
    result = subprocess.run(command, cwd=work, env=env, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"make could not read {CONFIG}:\n{result.stderr}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"{CONFIG} leaves {', '.join(missing)} empty")
    return values


def run_stage(flow_home, work, env, stage):
    log = work / f"make_{stage}.log"
    start = time.monotonic()
    with log.open("w") as out:
        result = subprocess.run(make_command(flow_home, work, stage), cwd=work, env=env,
                                stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"make {stage} failed with exit code {result.returncode}, see {log}:\n{tail(log)}")
    say(f"{stage} done in {time.monotonic() - start:.0f} s")


def metrics(log_dir, step):
    path = log_dir / f"{step}.json"
    if not path.is_file():
        raise FlowError(f"the flow wrote no {path}")
    return json.loads(path.read_text())


def metric(values, key, source):
    if key not in values:
        raise FlowError(f"{source} has no {key}")
    return values[key]


def route_violations(log_dir, report_dir):
    drc_report = report_dir / "5_route_drc.rpt"
    if not drc_report.is_file():
        raise FlowError(f"detailed routing wrote no {drc_report}")
    route = metrics(log_dir, "5_2_route")
    drc = int(metric(route, "detailedroute__route__drc_errors", "5_2_route.json"))
    antenna = int(metric(route, "detailedroute__antenna__violating__nets", "5_2_route.json"))
    say(f"detailed routing left {drc} DRC violations and {antenna} antenna violations")
    return drc + antenna


def describe_block(log_dir):
    finish = metrics(log_dir, "6_report")
    prefix = "finish__design__instance__count__class:"
    classes = {key[len(prefix):]: int(value) for key, value in finish.items() if key.startswith(prefix)}
    if not classes:
        raise FlowError("6_report.json has no cell counts")
    cells = sum(count for kind, count in classes.items() if kind not in PHYSICAL_CELLS)
    die = float(metric(finish, "finish__design__die__area", "6_report.json"))
    say(f"{cells} cells besides taps and fill, on a die of {die:.0f} um2")


def corner_slack(work, env, openroad, corner, liberty, results, sdc):
    # Time one corner in a session of its own, with only its Liberty loaded
    log = work / f"timing_{corner}.log"
    corner_env = dict(env)
    corner_env.update({
        "TIMING_ODB": str(results / "6_final.odb"),
        "TIMING_SPEF": str(results / "6_final.spef"),
        "TIMING_SDC": sdc,
        "TIMING_LIBERTY": liberty,
    })
    for name in ("TIMING_ODB", "TIMING_SPEF", "TIMING_LIBERTY", "TIMING_SDC"):
        if not Path(corner_env[name]).is_file():
            raise FlowError(f"{corner_env[name]} is missing")
    command = [openroad, "-no_init", "-no_splash", "-threads", "1", "-exit", str(TIMING_SCRIPT)]
    with log.open("w") as out:
        result = subprocess.run(command, cwd=work, env=corner_env, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"timing at {corner} failed with exit code {result.returncode}, see {log}:\n{tail(log)}")

    text = log.read_text(errors="replace")
    if re.search(r"^\s*(\[ERROR|Error)", text, re.MULTILINE):
        raise FlowError(f"timing at {corner} reported an error, see {log}")
    slack = {}
    unannotated = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("Warning"):
            say(f"{corner} corner: {line}")
        match = ANNOTATION.match(line)
        if match:
            unannotated[match.group(2)] = int(match.group(1))
        match = FIGURE.match(line)
        if match:
            slack[match.group(1)] = float(match.group(2))
    if len(unannotated) != 2:
        raise FlowError(f"timing at {corner} printed no parasitic annotation, see {log}")
    if any(unannotated.values()):
        raise FlowError(f"timing at {corner} has drivers without parasitics, see {log}")
    if set(slack) != {"setup", "hold"}:
        raise FlowError(f"timing at {corner} printed no setup and hold slack, see {log}")
    say(f"{corner} corner ({Path(liberty).name}): setup slack {slack['setup']:.3f} ns, "
        f"hold slack {slack['hold']:.3f} ns")
    return min(slack.values())


def main():
    work = work_folder()
    flow_home, env = flow_environment(work)
    say(f"running in {work}")

    # Read the tools, corners and folders from the configuration
    names = ["SLOW_LIB_FILES", "FAST_LIB_FILES", "RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "SDC_FILE", *TOOLS]
    variables = flow_variables(flow_home, work, env, names)
    for tool in TOOLS:
        if shutil.which(variables[tool].split()[-1]) is None:
            raise FlowError(f"{tool} names {variables[tool]}, which can't be run")
    libraries = {corner: variables[f"{corner.upper()}_LIB_FILES"].split() for corner in CORNERS}
    for corner, files in libraries.items():
        if len(files) != 1:
            raise FlowError(f"{corner} corner needs exactly one Liberty file, got {files}")
        if not Path(files[0]).is_file():
            raise FlowError(f"{files[0]} is missing")
    results, log_dir, report_dir = (Path(variables[name]) for name in ("RESULTS_DIR", "LOG_DIR", "REPORTS_DIR"))

    # Start from a clean run, because make does not see a changed setting
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    # Run the flow a stage at a time
    for stage in STAGES:
        run_stage(flow_home, work, env, stage)

    # Collect the figures
    violations = route_violations(log_dir, report_dir)
    describe_block(log_dir)
    slack = {corner: corner_slack(work, env, variables["OPENROAD_EXE"], corner, libraries[corner][0],
                                  results, variables["SDC_FILE"])
             for corner in CORNERS}

    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {slack[corner]:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
