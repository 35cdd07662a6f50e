"""Calibration logic tests."""

import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build"
GUARD_WORD = 31
TOP_CODE = 7
CHECKER = 0x55
INVERSE = 0xAA


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def run(command, folder, limit=900):
    print("running", " ".join(str(part) for part in command))
    environment = dict(os.environ, TMPDIR="/tmp")
    result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True, timeout=limit)
    assert result.returncode == 0, f"{command[0]} failed:\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}"
    return result.stdout


# Icarus runs

@pytest.fixture(scope="module", params=["rtl", "cells"])
def cal_bench(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(f"logic_cal_{request.param}")
    design = ROOT / "rtl" / "doolim_cal.sv"
    if request.param == "cells":
        # Rebuild the mapped netlist from the Liberty cell functions
        netlist = BUILD / "doolim_cal_cells.json"
        assert netlist.exists(), "build/doolim_cal_cells.json is missing, run make logic"
        assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
        liberty = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
        script = (
            f"read_json {netlist}; read_liberty -overwrite -ignore_miss_func {liberty}; "
            "hierarchy -top doolim_cal; flatten; opt_clean; write_verilog -noattr doolim_cal_cells.v"
        )
        run([tool("yosys"), "-q", "-p", script], folder)
        design = folder / "doolim_cal_cells.v"
    sources = [design, CASES / "logic_memory.sv", CASES / "logic_cal_tb.sv"]
    run([tool("iverilog"), "-g2012", "-s", "logic_cal_tb", "-o", "tb.vvp", *sources], folder)
    return folder


def simulate(folder, *plusargs):
    """Run the testbench and return its edge records, split at each reset."""
    output = run([tool("vvp"), "-n", "tb.vvp", *plusargs], folder)
    assert "done" in output.split(), "testbench did not reach its last edge"
    segments = [[]]
    resets = []
    for line in output.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("edge", "reset"):
            continue
        record = dict(zip(fields[1::2], fields[2::2])) if fields[0] == "reset" else dict(zip(fields[0::2], fields[1::2]))
        bad = [key for key, value in record.items() if re.search(r"[xXzZ]", value)]
        assert not bad, f"unknown value in {line!r}"
        record = {key: int(value, 16) if key in ("d", "ud", "q") else int(value) for key, value in record.items()}
        if fields[0] == "reset":
            resets.append(record)
            segments.append([])
        else:
            segments[-1].append(record)
    return segments, resets


def calibration(threshold):
    """Expected access per edge from e1 to the lock edge; None is don't care."""
    rows = []
    for code in range(TOP_CODE + 1):
        rows += [
            dict(ce=1, we=1, a=GUARD_WORD, d=CHECKER, code=code, ready=0, fail=0),
            dict(ce=1, we=0, a=GUARD_WORD, d=None, code=code, ready=0, fail=0),
            dict(ce=1, we=1, a=GUARD_WORD, d=INVERSE, code=code, ready=0, fail=0),
            dict(ce=1, we=0, a=GUARD_WORD, d=None, code=code, ready=0, fail=0),
        ]
        if code >= threshold or code == TOP_CODE:
            locked = min(code + 1, TOP_CODE)
            rows.append(dict(ce=0, we=None, a=None, d=None, code=locked, ready=1, fail=int(code == TOP_CODE)))
            return rows
    raise AssertionError("unreachable")


def check_search(edges, threshold):
    """Compare the search edge by edge and return the index of the first edge after lock."""
    expected = calibration(threshold)
    assert len(edges) > len(expected), "run ended before the lock edge"
    for number, (seen, want) in enumerate(zip(edges, expected), start=1):
        for key, value in want.items():
            if value is not None:
                assert seen[key] == value, f"edge {number}: {key} is {seen[key]}, expected {value}"
    print(f"search locked code {expected[-1]['code']} at edge {len(expected)}")
    return len(expected)


def check_follow(edges, start):
    """After lock every core request is the user request sampled at the same edge."""
    locked = edges[start - 1]
    for seen in edges[start:]:
        assert (seen["ce"], seen["we"], seen["a"], seen["d"]) == (seen["uce"], seen["uwe"], seen["ua"], seen["ud"]), seen
        assert (seen["code"], seen["ready"], seen["fail"]) == (locked["code"], 1, locked["fail"]), seen


@pytest.mark.parametrize(
    "threshold, code, fail",
    [(0, 1, 0), (3, 4, 0), (7, 7, 1), (8, 7, 1)],
    ids=["threshold0", "threshold3", "threshold7", "never_passes"],
)
def test_search_locks_first_passing_code_plus_one(cal_bench, threshold, code, fail):
    (edges,), _ = simulate(cal_bench, f"+threshold={threshold}", "+edges=40")
    start = check_search(edges, threshold)
    assert (edges[start - 1]["code"], edges[start - 1]["fail"]) == (code, fail)
    check_follow(edges, start)


def test_inverse_compare_rejects_code(cal_bench):
    # Words start at FF, so below the threshold the checkerboard reads back right and its inverse as AB
    (edges,), _ = simulate(cal_bench, "+threshold=2", "+fill=ff", "+edges=20")
    start = check_search(edges, 2)
    assert edges[start - 1]["code"] == 3


def test_back_to_back_reads(cal_bench):
    (edges,), _ = simulate(cal_bench, "+threshold=0", "+readback", "+edges=24")
    start = check_search(edges, 0)
    check_follow(edges, start)

    # Track the memory and check each read one edge later
    words = {GUARD_WORD: INVERSE}
    reads = 0
    for now, later in zip(edges[start:], edges[start + 1:]):
        if now["ce"] and now["we"]:
            words[now["a"]] = now["d"]
        elif now["ce"]:
            assert later["q"] == words[now["a"]], f"read of word {now['a']} gave {later['q']:02x}"
            reads += 1
    assert reads == 5
    print(f"{reads} back-to-back reads matched")


def test_reset_restarts_search(cal_bench):
    (first, second), (reset,) = simulate(
        cal_bench, "+threshold=8", "+restart_edge=10", "+restart_threshold=3", "+edges=40"
    )
    assert len(first) == 10 and first[-1]["code"] == 2
    assert reset == dict(ce=0, we=0, a=0, d=0, code=0, ready=0, fail=0)
    start = check_search(second, 3)
    assert second[start - 1]["code"] == 4


def test_user_requests_wait_for_ready(cal_bench):
    (edges,), _ = simulate(cal_bench, "+threshold=3", "+noise", "+edges=60")
    assert sum(edge["uce"] for edge in edges[:17]) > 8, "noise stimulus made too few requests"
    start = check_search(edges, 3)
    check_follow(edges, start)
    accesses = sum(edge["ce"] for edge in edges[start:])
    print(f"{accesses} user accesses passed after lock")


def test_power_stimulus_window(tmp_path):
    folder = tmp_path
    sources = [
        ROOT / "rtl" / "doolim_cal.sv",
        CASES / "logic_memory.sv",
        ROOT / "benches" / "power_stim.sv",
        CASES / "logic_power_tb.sv",
    ]
    run([tool("iverilog"), "-g2012", "-s", "logic_power_tb", "-o", "tb.vvp", *sources], folder)
    output = run([tool("vvp"), "-n", "tb.vvp"], folder)
    edges = [dict(zip(line.split()[0::2], line.split()[1::2])) for line in output.splitlines() if line.startswith("edge")]
    assert len(edges) == 90

    # Fill follows ready, then the window, then idle
    first = next(index for index, edge in enumerate(edges) if edge["ready"] == "1") + 1
    opens = next(index for index, edge in enumerate(edges) if edge["window"] == "1")
    fill = edges[first:opens]
    window = edges[opens:opens + 32]
    assert 1 <= len(fill) <= 8
    assert all(edge["uce"] == "1" and edge["uwe"] == "1" for edge in fill)
    filled = [int(edge["ua"]) for edge in fill]
    assert filled == sorted(set(filled))
    assert [edge["window"] for edge in edges] == ["0"] * opens + ["1"] * 32 + ["0"] * (90 - opens - 32)
    reads = sum(edge["uce"] == "1" and edge["uwe"] == "0" for edge in window)
    writes = sum(edge["uce"] == "1" and edge["uwe"] == "1" for edge in window)
    assert (reads, writes) == (8, 8)

    # Every word that the window reads holds data the stimulus wrote
    known = set(filled)
    for edge in window:
        if edge["uce"] == "1" and edge["uwe"] == "0":
            assert int(edge["ua"]) in known
        if edge["uce"] == "1" and edge["uwe"] == "1":
            known.add(int(edge["ua"]))
    assert all(edge["uce"] == "0" for edge in edges[opens + 32:])
    assert "power_stim: window done, 0 read mismatches" in output

    # Done rises a few edges after the window closes
    done = next(index for index, edge in enumerate(edges) if edge["done"] == "1")
    assert opens + 32 < done <= opens + 37
    print(f"{len(fill)} fill writes, window of 32 cycles from edge {opens + 1} with {reads} reads and {writes} writes")


def test_checkerboard_stimulus(tmp_path):
    sources = [
        ROOT / "rtl" / "doolim_cal.sv",
        ROOT / "benches" / "macro_logic.sv",
        CASES / "logic_memory.sv",
        CASES / "logic_macro_tb.sv",
    ]
    run([tool("iverilog"), "-g2012", "-s", "logic_macro_tb", "-o", "tb.vvp", *sources], tmp_path)
    output = run([tool("vvp"), "-n", "tb.vvp"], tmp_path)
    edges = []
    for line in output.splitlines():
        if line.startswith("edge"):
            fields = dict(zip(line.split()[0::2], line.split()[1::2]))
            edges.append({key: int(value, 16) if key in ("d", "q") else int(value) for key, value in fields.items()})
    assert len(edges) == 100
    start = check_search(edges, 2)

    # Column 15 from row 0 to 14, then row 15; cell (r, c) holds (r + c) mod 2
    words = [2 * row + 1 for row in range(15)] + [30, 31]
    requests = []
    for invert in (0x00, 0xFF):
        data = {word: (0xFF if (word // 2 + word % 2) % 2 else 0x00) ^ invert for word in words}
        requests += [(1, word, data[word]) for word in words]
        requests += [(0, word, data[word]) for word in words]

    # The stimulus sees ready one edge after lock and the core one edge later
    first = start + 1
    assert edges[first - 1]["ce"] == 0
    for number, (write, word, value) in enumerate(requests):
        now, later = edges[first + number], edges[first + number + 1]
        assert (now["ce"], now["we"], now["a"]) == (1, write, word), now
        if write:
            assert now["d"] == value, now
        else:
            assert later["q"] == value, later
    assert all(edge["ce"] == 0 for edge in edges[first + len(requests):])
    print(f"{len(requests)} checkerboard requests from edge {first + 1}")


# ngspice runs

def read_waves(path):
    lines = path.read_text().splitlines()
    names = lines[0].split()
    rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def level(waves, name, time, vdd):
    """Logic level of a node at a time, from the last sample at or before it."""
    times = waves["time"]
    index = max(i for i, t in enumerate(times) if t <= time)
    value = waves[f"v({name})"][index]
    assert value < 0.2 * vdd or value > 0.8 * vdd, f"{name} is at {value:.3f} V at {time * 1e6:.1f} us"
    return int(value > 0.5 * vdd)


def first_rise(waves, name, vdd):
    return next(t for t, v in zip(waves["time"], waves[f"v({name})"]) if v > 0.5 * vdd)


def spice(folder, deck, data, stop, osdi=False):
    tool("ngspice")
    init = ["set num_threads=1"]
    if osdi:
        init.append(f"osdi {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi")
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "deck.cir").write_text(deck)
    output = run([tool("ngspice"), "-b", "deck.cir"], folder)
    assert "error" not in output.lower(), output[-3000:]
    waves = read_waves(folder / data)
    assert waves["time"][-1] >= 0.99 * stop, "transient stopped early"
    return waves


def test_macro_logic_through_d_cosim(tmp_path):
    vvp = BUILD / "macro_logic.vvp"
    assert vvp.exists(), "build/macro_logic.vvp is missing, run make logic"
    deck = (CASES / "logic_macro_cosim.cir").read_text()
    deck = deck.replace("@CASES@", str(CASES)).replace("@VVP@", str(vvp))
    waves = spice(tmp_path, deck, "logic_macro_cosim.txt", 80e-6)
    vdd = 0.5

    # Reset is released before the edge at 10 us, so the lock edge is 58 us
    assert 58e-6 < first_rise(waves, "ready", vdd) < 58.5e-6
    assert [level(waves, name, 11e-6, vdd) for name in ("ce", "we", "a4", "a0", "d7", "c0")] == [1, 1, 1, 1, 0, 0]
    assert [level(waves, name, 60e-6, vdd) for name in ("ce", "c2", "c1", "c0", "ready", "fail")] == [0, 0, 1, 1, 1, 0]

    # First pattern requests: write FF to word 1, then 00 to word 3
    word_1 = [level(waves, name, 68e-6, vdd) for name in ("ce", "we", "a4", "a3", "a2", "a1", "a0", "d7", "d0")]
    word_3 = [level(waves, name, 72e-6, vdd) for name in ("ce", "we", "a4", "a3", "a2", "a1", "a0", "d7", "d0")]
    assert word_1 == [1, 1, 0, 0, 0, 0, 1, 1, 1]
    assert word_3 == [1, 1, 0, 0, 0, 1, 1, 0, 0]
    print("d_cosim: ready at", first_rise(waves, "ready", vdd), "code 3")


def test_cell_netlist_calibrates_at_half_volt(tmp_path):
    netlist = BUILD / "doolim_cal_cells.spice"
    assert netlist.exists(), "build/doolim_cal_cells.spice is missing, run make logic"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    deck = (CASES / "logic_cells_check.cir").read_text()
    deck = deck.replace("@CASES@", str(CASES)).replace("@BUILD@", str(BUILD))
    deck = deck.replace("@PDK_ROOT@", os.environ["PDK_ROOT"])
    waves = spice(tmp_path, deck, "logic_cells_check.txt", 64e-6, osdi=True)
    vdd = 0.5

    assert [level(waves, name, 5e-6, vdd) for name in ("ce", "we", "ready", "c0")] == [0, 0, 0, 0]
    assert [level(waves, name, 11e-6, vdd) for name in ("ce", "we", "a4", "a0", "d7", "d0")] == [1, 1, 1, 1, 0, 1]
    ready = first_rise(waves, "ready", vdd)
    assert 58e-6 < ready < 59e-6
    assert [level(waves, name, 62e-6, vdd) for name in ("ce", "c2", "c1", "c0", "ready", "fail")] == [0, 0, 1, 1, 1, 0]
    print(f"cell netlist: ready at {ready * 1e6:.3f} us with code 3")
