"""Failure paths of the flow script, run against stub flows."""

import json
import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\w+ = ", re.MULTILINE)
STAGE = "ihp-sg13g2/doolim_cal/base"

# Stub flows, from the first step that is missing to a full set of results without slack
STUB_FINISH = {
    "no_results": "",
    "no_metrics": "\tmkdir -p $(RESULTS)\n"
                  "\tfor file in 6_final.odb 6_final.spef 6_final.gds; do echo stub > $(RESULTS)/$$file; done\n"
                  "\tmkdir -p $(LOGS) && echo '{}' > $(LOGS)/5_2_route.json\n",
    "no_slack": "\tmkdir -p $(RESULTS) $(LOGS) $(REPORTS)\n"
                "\tfor file in 6_final.odb 6_final.spef 6_final.gds; do echo stub > $(RESULTS)/$$file; done\n"
                "\ttouch $(REPORTS)/5_route_drc.rpt\n"
                "\techo '%s' > $(LOGS)/5_2_route.json\n" % json.dumps({
                    "detailedroute__route__drc_errors": 0,
                    "detailedroute__antenna__violating__nets": 0}),
}


def stub_flow(folder, finish):
    folder.mkdir()
    (folder / "Makefile").write_text(
        f"RESULTS = $(WORK_HOME)/results/{STAGE}\n"
        f"LOGS = $(WORK_HOME)/logs/{STAGE}\n"
        f"REPORTS = $(WORK_HOME)/reports/{STAGE}\n"
        "finish:\n" + (finish or "\t@echo stub finish\n") +
        "run:\n\t@echo stub run\n")
    return folder


@pytest.mark.parametrize("case", sorted(STUB_FINISH))
def test_flow_script_fails_without_figures(case, tmp_path):
    flow_home = stub_flow(tmp_path / "flow_home", STUB_FINISH[case])
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    environment = dict(os.environ, FLOW_HOME=str(flow_home), SIGNOFF_DIR=str(run_folder), TMPDIR="/tmp")
    print("running flow/run_flow.sh against the stub flow", case)
    result = subprocess.run(["bash", "flow/run_flow.sh"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)
