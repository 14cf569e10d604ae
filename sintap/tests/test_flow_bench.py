"""Tests of the flow bench (flow/bench.sh, flow/timing.tcl) on the routed SAR that `make flow` leaves in
build/flow: a known shift of the setup slack, a hold slack of known sign, and missing or garbled input."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
FLOW = ROOT / "build" / "flow"
RESULTS = FLOW / "results" / "ihp-sg13g2" / "sar_cal" / "base"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
SLOW_LIB = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib"
FAST_LIB = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib"


def need_flow():
    if not (RESULTS / "6_final.odb").is_file():
        pytest.fail("build/flow has no routed SAR: run make flow (make test builds it first)")


def slack(sdc_text, tmp_path, corner="slow"):
    """(setup, hold) slack in ns from flow/timing.tcl with the given SDC text."""
    sdc = tmp_path / "test.sdc"
    sdc.write_text(sdc_text)
    env = dict(os.environ, FLOW_RESULTS=str(RESULTS), FLOW_CORNER=corner, FLOW_SDC=str(sdc),
               FLOW_LIB=str(SLOW_LIB if corner == "slow" else FAST_LIB))
    run = subprocess.run(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "timing.tcl")],
                         env=env, capture_output=True, text=True, cwd=tmp_path, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    figures = dict(re.findall(r"^(\w+) = (-?[0-9.]+)$", run.stdout, re.M))
    return float(figures[f"setup_slack_{corner}_ns"]), float(figures[f"hold_slack_{corner}_ns"])


def test_setup_slack_moves_by_the_output_budget(tmp_path):
    # one more ns of output delay takes one ns from the worst setup slack (a port path), no derate on it
    need_flow()
    base = (ROOT / "flow" / "constraint.sdc").read_text()
    tighter = base.replace("-max [expr {$clk_period - 2.5}]", "-max [expr {$clk_period - 1.5}]")
    assert tighter != base
    setup0, _ = slack(base, tmp_path)
    setup1, _ = slack(tighter, tmp_path)
    assert setup0 > 0
    assert setup1 - setup0 == pytest.approx(-1.0, abs=2e-3)


def test_hold_slack_goes_negative_with_a_hold_demand(tmp_path):
    # an output hold demand of 5 ns (min delay -5 ns) cannot be met by a ~0.5 ns clock-to-output path
    need_flow()
    base = (ROOT / "flow" / "constraint.sdc").read_text()
    demand = base.replace("set_output_delay -clock clk -min 0.0", "set_output_delay -clock clk -min -5.0")
    assert demand != base
    _, hold = slack(demand, tmp_path, corner="fast")
    assert -5.0 < hold < -4.0


def bench(flow_dir, tmp_path):
    env = dict(os.environ, SINTAP_FLOW_DIR=str(flow_dir), SIGNOFF_DIR=str(tmp_path / "out"))
    return subprocess.run(["bash", str(ROOT / "flow" / "bench.sh")], env=env, capture_output=True,
                          text=True, timeout=600)


def test_missing_flow_fails(tmp_path):
    run = bench(tmp_path / "nothing", tmp_path)
    assert run.returncode != 0
    assert "missing" in run.stderr
    assert "route_violations" not in run.stdout


def test_garbled_database_fails(tmp_path):
    need_flow()
    fake = tmp_path / "flow"
    res = fake / "results" / "ihp-sg13g2" / "sar_cal" / "base"
    res.mkdir(parents=True)
    (res / "6_final.odb").write_text("not a database\n")
    shutil.copy(RESULTS / "6_final.spef", res / "6_final.spef")
    (fake / "run_s.txt").write_text("65\n")
    run = bench(fake, tmp_path)
    assert run.returncode != 0
    assert not re.search(r"^setup_slack_slow_ns = ", run.stdout, re.M)


def test_garbled_run_time_fails(tmp_path):
    need_flow()
    fake = tmp_path / "flow"
    shutil.copytree(FLOW / "results", fake / "results")
    (fake / "run_s.txt").write_text("about a minute\n")
    run = bench(fake, tmp_path)
    assert run.returncode != 0
    assert "not seconds" in run.stderr
