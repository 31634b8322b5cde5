"""flow/rail_load.py: the controller rail's load from a small made-up DEF, and inputs it must refuse."""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
SMALL = CASES / "rail_small.def"


def generate(source, tmp_path):
    out = tmp_path / "ctrl_rail_load.spice"
    run = subprocess.run([sys.executable, str(ROOT / "flow/rail_load.py"), str(source), str(out)],
                         capture_output=True, text=True, timeout=60)
    return run, out


def subcircuit(text, name):
    """{cell: (nodes, m)} of the calls inside .subckt NAME."""
    body = re.search(rf"^\.subckt {name} VDD VSS\n(.*?)^\.ends {name}$", text, re.S | re.M)
    assert body, f"no subcircuit {name}"
    calls = {}
    for line in body.group(1).splitlines():
        words = line.split()
        assert words[-1].startswith("m=")
        calls[words[-2]] = (words[1:-2], int(words[-1][2:]))
    return calls


def capacitance(tmp_path, lines):
    """The capacitance at VDD of the given elements on (vdd, 0), at 1.2 V and 1 MHz, tt, in ngspice."""
    deck = "\n".join([
        "* rail load capacitance",
        f".lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        f".include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        "V1 vdd 0 dc 1.2 ac 1", *lines,
        ".control", "ac lin 1 1e6 1e6", "let c = imag(-i(v1))/(2*pi*1e6)", "print c", ".endc", ".end", ""])
    (tmp_path / "c.sp").write_text(deck)
    osdi = sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {p}\n" for p in osdi))
    run = subprocess.run(["ngspice", "-b", "c.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    values = [float(line.split("=")[1]) for line in run.stdout.splitlines() if line.strip().startswith("c =")]
    assert run.returncode == 0 and len(values) == 1, run.stdout + run.stderr
    return values[0]


def test_small_def_gives_its_decaps_and_cells(tmp_path):
    run, out = generate(SMALL, tmp_path)
    assert run.returncode == 0, run.stderr
    text = out.read_text()
    fillers = subcircuit(text, "ctrl_fillers")
    assert fillers == {"sg13g2_decap_8": (["VDD", "VSS"], 3), "sg13g2_decap_4": (["VDD", "VSS"], 2)}
    cells = subcircuit(text, "ctrl_cells")
    assert {name: m for name, (_, m) in cells.items()} == {"sg13g2_inv_1": 1, "sg13g2_dfrbpq_1": 1,
                                                           "sg13g2_buf_1": 1}
    # the kit's pin order Q CLK D RESET_B VDD VSS: inputs on VSS, the output open
    assert cells["sg13g2_dfrbpq_1"][0] == ["sg13g2_dfrbpq_1_Q", "VSS", "VSS", "VSS", "VDD", "VSS"]
    assert cells["sg13g2_inv_1"][0] == ["sg13g2_inv_1_Y", "VSS", "VDD", "VSS"]
    assert "fill_" not in text


def test_fillers_carry_the_capacitance_of_their_cells(tmp_path):
    """Three decap_8 and two decap_4, about 36 and 18 fF each at 1.2 V: 142 fF, the same as the five
    cells called one by one (the multiplier reaches the kit's devices)."""
    run, out = generate(SMALL, tmp_path)
    assert run.returncode == 0, run.stderr
    load = capacitance(tmp_path, [f".include {out}", "Xload vdd 0 ctrl_fillers"])
    single = capacitance(tmp_path, [f"X{k} vdd 0 sg13g2_decap_{8 if k < 3 else 4}" for k in range(5)])
    assert load == pytest.approx(single, rel=1e-3)
    assert load == pytest.approx(142e-15, rel=0.1)


@pytest.mark.parametrize("garble", [
    lambda t: t.replace("COMPONENTS 10 ;", "COMPONENTS 11 ;"),                # count off
    lambda t: t.replace("    - _1_ sg13g2_inv_1", "    _1_ sg13g2_inv_1"),    # not a component
    lambda t: t.replace("END COMPONENTS", "END COMPS"),                       # section unended
    lambda t: t.replace("sg13g2_buf_1", "sg13g2_buf_7"),                      # no such kit cell
    lambda t: re.sub(r"sg13g2_decap_\d", "sg13g2_fill_2", t),                 # no decap at all
])
def test_garbled_def_is_refused(tmp_path, garble):
    source = tmp_path / "garbled.def"
    source.write_text(garble(SMALL.read_text()))
    run, out = generate(source, tmp_path)
    assert run.returncode == 2 and not out.exists(), run.stdout + run.stderr


def test_missing_def_is_refused(tmp_path):
    run, out = generate(tmp_path / "none.def", tmp_path)
    assert run.returncode == 2 and not out.exists()
