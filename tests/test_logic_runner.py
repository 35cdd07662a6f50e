# Logic bench runner tests

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "logic.py"

sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("logic_runner", SCRIPT)
runner = importlib.util.module_from_spec(spec)
spec.loader.exec_module(runner)


def compile_bench(folder, body):
    """A one-module testbench with the given initial block."""
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    source = folder / "bench.sv"
    source.write_text(f"`timescale 1ns/1ps\nmodule bench;\n  initial begin\n{body}\n  end\nendmodule\n")
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "bench.vvp"), str(source)], check=True)
    return folder / "bench.vvp"


# Whole run
def test_figures_of_both_runs():
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True, timeout=900)
    print(result.stderr[-2000:])
    assert result.returncode == 0, result.stderr[-3000:]
    assert result.stdout.splitlines() == ["failures = 0", "reset_unknowns = 0"]
    assert "case cal_req_in_traffic: pass" in result.stderr


# One run
def test_figure_read(tmp_path):
    vvp = compile_bench(tmp_path, '    $display("progress");\n    $display("failures = 3");\n    $finish;')
    assert runner.simulate("bench", vvp, [], "failures") == 3


@pytest.mark.parametrize("body, reason", [
    ('    $display("failures = 0");\n    $fatal(1, "stopped");', "exited with 1"),
    ('    $display("progress");\n    $finish;', "printed 0 lines"),
    ('    $display("failures = 0");\n    $display("failures = 1");\n    $finish;', "printed 2 lines"),
    ('    $display("failures = 0");', "did not reach its $finish"),
], ids=["fatal", "no_figure", "two_figures", "no_finish"])
def test_bad_run_fails(tmp_path, body, reason):
    vvp = compile_bench(tmp_path, body)
    with pytest.raises(runner.MeasureError, match=reason.replace("$", r"\$")):
        runner.simulate("bench", vvp, [], "failures")


# The logic bench on the cell netlist with the kit's Verilog cells
def test_logic_bench_on_cell_netlist(tmp_path):
    netlist = ROOT / "build" / "doolim_cal_cells.v"
    assert netlist.exists(), "build/doolim_cal_cells.v is missing, run make logic"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    sources = [netlist, cells / "sg13g2_stdcell.v", cells / "sg13g2_udp.v",
               ROOT / "model" / "doolim_core.sv", ROOT / "model" / "doolim_model.sv", ROOT / "benches" / "logic_bench.sv"]
    vvp = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "logic_bench", "-o", str(vvp), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    assert runner.simulate("logic bench on the cell netlist", vvp, [f"+doolim_params={runner.PARAMS}"],
                           "failures") == 0
