# Node count of every subcircuit instance in the netlists and benches
#
# ngspice 45 counts at most 100 tokens of an X line as nodes (get_number_terminals in
# src/frontend/inpcom.c). A node past that count whose name is also a .param is
# replaced by the parameter: with 104 ports on doolim_array, its VDD became {vdd}, a
# floating node, and every sense amplifier ran without its supply. A hand run of
# small decks expanded an instance of 100 nodes correctly and one of 101 nodes not.

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MOST_NODES = 100


def instances(text):
    """(name, node count) of each X line, with its + lines joined and its parameters dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    found = []
    for line in lines:
        words = line.split()
        if words[0][0] in "xX":
            tokens = [word for word in words if "=" not in word and word.lower() != "params:"]
            found.append((tokens[0], len(tokens) - 2))
    return found


def project_files():
    return sorted((ROOT / "netlist").glob("*.sp")) + sorted((ROOT / "benches").glob("*.sp"))


def test_counts_nodes_over_continuation_lines():
    text = "* deck\nXa n1 n2\n+ n3 sub w=1u\n* Xb comment\nXc a b c d e sub2 params: p=1\n"
    assert instances(text) == [("Xa", 3), ("Xc", 5)]


def test_flags_an_instance_past_the_limit():
    wide = "Xwide " + " ".join(f"n{index}" for index in range(MOST_NODES + 1)) + " sub\n"
    assert [count for _, count in instances(wide)] == [MOST_NODES + 1]


def test_netlists_are_found():
    # An empty list would leave the check below with no case to run.
    assert (ROOT / "netlist" / "doolim_analog.sp").is_file()
    assert len(project_files()) >= 8


@pytest.mark.parametrize("path", project_files(), ids=lambda path: path.name)
def test_no_instance_past_ngspice_node_count(path):
    over = [(name, count) for name, count in instances(path.read_text()) if count > MOST_NODES]
    assert not over, f"{path.name}: {over} (ngspice reads at most {MOST_NODES} nodes of an X line)"
