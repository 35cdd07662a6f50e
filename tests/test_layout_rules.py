# Layout rule script tests

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

RULES = Path(__file__).resolve().parent.parent / "layout" / "rules"
ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), "TM2": (134, 0)}


def write_gds(path, shapes):
    """A one-cell GDS from (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for spec, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*spec)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run_rule(script, gds):
    result = subprocess.run([sys.executable, str(RULES / script), str(gds)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def tie(x, y, contact=True):
    """Substrate tie: P+ Activ 0.5 um square, with a contact unless told not."""
    shapes = [(ACTIV, x, y, x + 0.5, y + 0.5), (PSD, x - 0.1, y - 0.1, x + 0.6, y + 0.6)]
    if contact:
        shapes.append((CONT, x + 0.17, y + 0.17, x + 0.33, y + 0.33))
    return shapes


def n_plus(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2)]


# LU.b, known distances from the tie's edge
@pytest.mark.parametrize("gap, code", [(19.0, 0), (21.0, 1)])
def test_latchup_distance(tmp_path, gap, code):
    gds = write_gds(tmp_path / "lu.gds", tie(0, 0) + n_plus(0.5 + gap, 0, 1.5 + gap, 0.5))
    result = run_rule("latchup.py", gds)
    assert result.returncode == code
    assert ("pass" if code == 0 else "FAIL") in result.stdout


def test_latchup_far_end_of_a_long_area(tmp_path):
    # The strip starts 1 um from the tie but its far end is 29.5 um away
    gds = write_gds(tmp_path / "lu.gds", tie(0, 0) + n_plus(1.5, 0, 30.0, 0.3))
    result = run_rule("latchup.py", gds)
    assert result.returncode == 1
    assert "(20.5" in result.stdout


def test_latchup_diagonal(tmp_path):
    # 15 um across and 15 um up: 21.2 um apart, though each axis is under 20 um
    gds = write_gds(tmp_path / "lu.gds", tie(0, 0) + n_plus(15.5, 15.5, 16.5, 16.5))
    assert run_rule("latchup.py", gds).returncode == 1


def test_latchup_tie_needs_contact(tmp_path):
    gds = write_gds(tmp_path / "lu.gds", tie(0, 0, contact=False) + n_plus(2.0, 0, 3.0, 0.5))
    result = run_rule("latchup.py", gds)
    assert result.returncode == 1
    assert "0 substrate ties" in result.stdout


def test_latchup_well_tie_not_checked(tmp_path):
    # N+ in an NWell 40 um away is a well tie, outside the rule
    shapes = tie(0, 0) + n_plus(2.0, 0, 3.0, 0.5) + n_plus(40.0, 0, 41.0, 0.5) + [(NWELL, 39.0, -1.0, 42.0, 1.5)]
    result = run_rule("latchup.py", write_gds(tmp_path / "lu.gds", shapes))
    assert result.returncode == 0
    assert "1 N+ areas" in result.stdout


def test_latchup_nothing_to_measure(tmp_path):
    result = run_rule("latchup.py", write_gds(tmp_path / "lu.gds", tie(0, 0)))
    assert result.returncode == 2


# Wide-metal spacing: a wide line and a minimum neighbour beside it
def pair(layer, width, length, space, run=None, neighbour=0.2):
    """A line width x length at the origin and a neighbour above it, overlapping by run."""
    run = length if run is None else run
    spec = METAL[layer]
    return [(spec, 0.0, 0.0, length, width),
            (spec, length - run, width + space, 2 * length - run, width + space + neighbour)]


CASES = [
    # rule, layer, wide line, length, space that breaks it, space that holds
    ("M1.e", 1, 0.4, 3.0, 0.20, 0.22),
    ("M2.e", 2, 0.5, 3.0, 0.22, 0.24),
    ("M5.e", 5, 0.5, 3.0, 0.22, 0.24),
    ("M1.f", 1, 10.5, 12.0, 0.5, 0.6),
    ("M3.f", 3, 10.5, 12.0, 0.5, 0.6),
    ("TM2.bR", "TM2", 6.0, 60.0, 4.0, 5.0),
]


@pytest.mark.parametrize("rule, layer, width, length, close, far", CASES)
def test_wide_metal_space(tmp_path, rule, layer, width, length, close, far):
    neighbour = 2.0 if layer == "TM2" else 0.2
    broken = run_rule("wide_metal.py", write_gds(tmp_path / "close.gds", pair(layer, width, length, close, neighbour=neighbour)))
    assert broken.returncode == 1
    assert f"{rule} FAIL" in broken.stdout
    held = run_rule("wide_metal.py", write_gds(tmp_path / "far.gds", pair(layer, width, length, far, neighbour=neighbour)))
    assert held.returncode == 0
    assert f"{rule} pass" in held.stdout


@pytest.mark.parametrize("run, code", [(0.9, 0), (1.1, 1)])
def test_wide_metal_run(tmp_path, run, code):
    # 0.2 um beside a 0.4 um Metal1 line breaks M1.e only over a run above 1 um
    result = run_rule("wide_metal.py", write_gds(tmp_path / "run.gds", pair(1, 0.4, 3.0, 0.2, run=run)))
    assert result.returncode == code


def test_wide_metal_line_at_the_limit(tmp_path):
    # A 0.3 um line is not wider than 0.3 um, so 0.18 um beside it holds
    result = run_rule("wide_metal.py", write_gds(tmp_path / "edge.gds", pair(1, 0.3, 3.0, 0.18)))
    assert result.returncode == 0


def test_wide_metal_run_limit_on_topmetal(tmp_path):
    # 4 um beside a 6 um TopMetal2 line holds over a run of 45 um, not 55 um
    short = pair("TM2", 6.0, 60.0, 4.0, run=45.0, neighbour=2.0)
    long = pair("TM2", 6.0, 60.0, 4.0, run=55.0, neighbour=2.0)
    assert run_rule("wide_metal.py", write_gds(tmp_path / "short.gds", short)).returncode == 0
    assert run_rule("wide_metal.py", write_gds(tmp_path / "long.gds", long)).returncode == 1


def test_wide_metal_nothing_to_measure(tmp_path):
    result = run_rule("wide_metal.py", write_gds(tmp_path / "empty.gds", tie(0, 0)))
    assert result.returncode == 2


# Missing and garbled input
@pytest.mark.parametrize("script", ["latchup.py", "wide_metal.py"])
def test_missing_gds_fails(tmp_path, script):
    result = run_rule(script, tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "can't read" in result.stdout


@pytest.mark.parametrize("script", ["latchup.py", "wide_metal.py"])
def test_garbled_gds_fails(tmp_path, script):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 8)
    result = run_rule(script, garbled)
    assert result.returncode == 2
    assert "can't read" in result.stdout


@pytest.mark.parametrize("script", ["latchup.py", "wide_metal.py"])
def test_cut_gds_fails(tmp_path, script):
    whole = write_gds(tmp_path / "whole.gds", tie(0, 0) + n_plus(2.0, 0, 3.0, 0.5) + pair(1, 0.4, 3.0, 0.3))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole.read_bytes()[: len(whole.read_bytes()) // 2])
    assert run_rule(script, cut).returncode == 2
