"""The controller's gate netlist for the power-down bench (flow/gates.tcl): it builds, and it calls
only subcircuits that the kit's standard-cell SPICE defines, with their pin count, each on the
controller's own VDD and VSS."""
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PORTS = "sclk sdi csn rstn pd sel_mon sel_det det_en det_zero VDD VSS".split()


def kit_cells():
    spice = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    cells = {}
    for line in spice.read_text().splitlines():
        m = re.match(r"\.subckt\s+(\S+)\s+(.*)$", line.strip(), re.IGNORECASE)
        if m:
            cells[m.group(1)] = m.group(2).split()
    return cells


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    out = tmp_path_factory.mktemp("gates") / "test_ctrl.spice"
    run = subprocess.run(["yosys", "-q", "-l", str(out.with_suffix(".log")), "-c", "flow/gates.tcl"], cwd=ROOT,
                         env={**os.environ, "GATES_OUT": str(out)}, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr + run.stdout
    return out.read_text()


def test_gate_netlist_calls_only_kit_cells(netlist):
    cells = kit_cells()
    assert "sg13g2_dfrbpq_1" in cells
    lines = [line for line in netlist.splitlines() if line.strip() and not line.startswith("*")]
    assert lines[0].split() == [".SUBCKT", "test_ctrl"] + PORTS
    assert lines[-1].split() == [".ENDS", "test_ctrl"]
    used = {}
    for line in lines[1:-1]:
        fields = line.split()
        if fields[0].startswith("V"):
            # a jumper between two names of one net: a 0 V source, never to a net that nothing else has
            assert fields[3:] == ["DC", "0"], line
            continue
        assert fields[0].startswith("X"), line
        name, nodes = fields[-1], fields[1:-1]
        assert name in cells, f"{name} is not in the kit's SPICE"
        assert len(nodes) == len(cells[name]), line
        assert nodes[-2:] == ["VDD", "VSS"], line
        used[name] = used.get(name, 0) + 1
    # every register of the RTL: opened, seen, count (5), match, and the state held in the output
    # register (sel_det and det_en equal, merged by synthesis into one)
    assert used.get("sg13g2_dfrbpq_1", 0) == 11
    nodes = re.findall(r"\S+", "\n".join(lines[1:-1]))
    assert not any(n.startswith("_NC") for n in nodes), "a net left unconnected"
