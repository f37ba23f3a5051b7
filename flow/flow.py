import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
DESIGN = "ormct2_logic"
PLATFORM = "ihp-sg13g2"
CORES = 2
CORNER_LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
NUMBER = r"-?\d+(?:\.\d+)?"


class FlowError(Exception):
    pass


def only_match(pattern, text, what):
    matches = re.findall(pattern, text, re.MULTILINE)
    if len(matches) != 1:
        raise FlowError(f"{len(matches)} lines of {what}, expected one")
    return matches[0]


def read_corner_log(text):
    """Worst setup and hold slack in ns and antenna net violations from one corner's timing log."""
    setup = float(only_match(rf"^worst slack max ({NUMBER})$", text, "setup slack"))
    hold = float(only_match(rf"^worst slack min ({NUMBER})$", text, "hold slack"))
    antenna = int(only_match(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", text, "antenna violations"))
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "antenna_nets": antenna}


def read_route_metrics(text):
    """Routing DRC errors left by the detailed router, from its metrics file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    errors = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(errors, int) or isinstance(errors, bool) or errors < 0:
        raise FlowError(f"route metrics give no DRC error count: {errors!r}")
    return errors


def worst(corners):
    """The worst of every figure over the corners: least slack, most violations."""
    if not corners:
        raise FlowError("no corner was timed")
    for figures in corners.values():
        for value in figures.values():
            if not math.isfinite(value):
                raise FlowError(f"a figure is not finite: {value}")
    return {
        "setup_slack_ns": min(figures["setup_slack_ns"] for figures in corners.values()),
        "hold_slack_ns": min(figures["hold_slack_ns"] for figures in corners.values()),
        "antenna_nets": max(figures["antenna_nets"] for figures in corners.values()),
    }


def run(command, log, env=None):
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, cwd=WORK, env=env, stdout=output, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise FlowError(f"{command[0]} is not installed") from None
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")
    return log.read_text()


def require(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")

    # a fresh run, so that no figure comes from an earlier one
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    env = dict(os.environ, TMPDIR="/tmp")
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}", f"WORK_HOME={WORK}",
         f"NUM_CORES={CORES}"], WORK / "make.log", env)

    results = WORK / "results" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    drc_errors = read_route_metrics(require(logs / "5_2_route.json").read_text())

    corners = {}
    for corner, liberty in CORNER_LIBERTY.items():
        corner_env = dict(env, FINAL_ODB=str(results / "6_final.odb"), FINAL_SDC=str(results / "6_final.sdc"),
                          FINAL_SPEF=str(results / "6_final.spef"),
                          CORNER_LIBERTY=str(Path(flow_home) / "platforms" / PLATFORM / "lib" / liberty))
        for name in ("FINAL_ODB", "FINAL_SDC", "FINAL_SPEF", "CORNER_LIBERTY"):
            require(Path(corner_env[name]))
        log = run(["openroad", "-exit", "-no_init", "-threads", str(CORES), str(ROOT / "flow/corner_timing.tcl")],
                  WORK / f"timing_{corner}.log", corner_env)
        corners[corner] = read_corner_log(log)
        print(f"{corner}: setup {corners[corner]['setup_slack_ns']:.3f} ns, "
              f"hold {corners[corner]['hold_slack_ns']:.3f} ns, antenna nets {corners[corner]['antenna_nets']}")

    figures = worst(corners)
    print(f"route drc errors: {drc_errors}")
    print(f"violations = {drc_errors + figures['antenna_nets']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
