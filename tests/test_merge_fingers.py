"""Known answers of layout/merge_fingers.py, which merges an extraction's parallel fingers."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers as mf  # noqa: E402

# two fingers of one device, the second written drain-for-source, a third finger of another width,
# a device on other nets, a capacitor, and a dummy
EXTRACTED = """* cell, extracted
.subckt cell d g s VSS
X0 d g s VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.13u pre_layout=0
X1 s g d VSS sg13_lv_nmos ad=3p pd=8u as=5p ps=12u w=5u l=0.13u pre_layout=0
X2 d g s VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X3 d s g VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u pre_layout=0
X4 VSS VSS VSS VSS sg13_lv_nmos
+ ad=1p pd=4u as=1p ps=4u w=5u l=0.13u pre_layout=0
C0 g VSS 3.5f
.ends cell
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def params(words):
    return dict(w.split("=") for w in words[6:])


def test_parallel_fingers_become_one_finger_times_m():
    text, before, after = mf.merge(EXTRACTED)
    assert (before, after) == (5, 4)
    x0 = devices(text)["X0"]
    assert x0[1:6] == ["d", "g", "s", "VSS", "sg13_lv_nmos"]
    p = params(x0)
    assert p["m"] == "2" and p["ng"] == "1" and mf.number(p["w"]) == pytest.approx(5e-6)
    # the second finger's source (5p, 12u) is on d: it adds to ad and pd, its drain to as and ps
    assert mf.number(p["ad"]) == pytest.approx((1e-12 + 5e-12) / 2)
    assert mf.number(p["pd"]) == pytest.approx((4e-6 + 12e-6) / 2)
    assert mf.number(p["as"]) == pytest.approx((2e-12 + 3e-12) / 2)
    assert mf.number(p["ps"]) == pytest.approx((6e-6 + 8e-6) / 2)
    assert p["l"] == "0.13u" and p["pre_layout"] == "0"


def test_other_widths_nets_and_lines_are_kept():
    text, _, _ = mf.merge(EXTRACTED)
    d = devices(text)
    assert "X1" not in d
    assert params(d["X2"])["m"] == "1" and mf.number(params(d["X2"])["w"]) == pytest.approx(2e-6)
    assert d["X3"][1:4] == ["d", "s", "g"]
    assert "C0 g VSS 3.5f" in text and ".ends cell" in text


@pytest.mark.parametrize("bad, says", [
    ("X0 d g s VSS sg13_lv_nmos ad=1p l=0.13u\n", "no w"),
    ("X0 d g s VSS sg13_lv_nmos w=5u l=0.13u ad\n", "not key=value"),
    ("X0 d g s VSS sg13_lv_nmos w=5x l=0.13u\n", "not a number"),
])
def test_garbled_lines_fail(bad, says):
    with pytest.raises(mf.NetlistError, match=says):
        mf.merge(".subckt cell d g s VSS\n" + bad + ".ends\n")


def test_a_netlist_starting_with_a_continuation_fails():
    with pytest.raises(mf.NetlistError, match="continuation"):
        mf.merge("+ w=5u\n.subckt cell d g s VSS\n.ends\n")


def test_devices_after_the_last_ends_fail():
    with pytest.raises(mf.NetlistError, match="after the last .ends"):
        mf.merge(".subckt cell d g s VSS\n.ends\nX0 d g s VSS sg13_lv_nmos w=5u l=0.13u\n")


def test_missing_or_empty_file_fails(tmp_path):
    out = tmp_path / "out.spice"
    for source in (tmp_path / "none.spice", tmp_path / "empty.spice"):
        if source.name == "empty.spice":
            source.write_text("* nothing\n")
        done = subprocess.run([sys.executable, str(ROOT / "layout/merge_fingers.py"), str(source), str(out)],
                              capture_output=True, text=True)
        assert done.returncode == 2 and not out.exists()


def test_merged_device_simulates_like_its_fingers(tmp_path):
    """43 fingers against their merged line, in ngspice with the kit's models: gate capacitance and
    drain current within 0.1%."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
    fingers = "".join(f"X{k} {'d g 0' if k % 2 else '0 g d'} 0 sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p "
                      f"ps=5.38u w=5u l=0.13u pre_layout=0\n" for k in range(43))
    merged, _, after = mf.merge(".subckt m d g\n" + fingers + ".ends\n")
    assert after == 1
    results = []
    for body in (fingers, "\n".join(merged.splitlines()[1:-1]) + "\n"):
        deck = (f"* finger test\n.lib {kit}/models/cornerMOSlv.lib mos_tt\nVg g 0 dc 0.5 ac 1\nVd d 0 dc 0.6\n"
                f"{body}.control\nac lin 1 2.45e9 2.45e9\nlet c = imag(-i(vg))/(2*pi*2.45e9)\nprint c\n"
                "op\nprint -i(vd)\n.endc\n.end\n")
        (tmp_path / "t.sp").write_text(deck)
        (tmp_path / ".spiceinit").write_text("".join(f"osdi {p}\n" for p in sorted((kit / "osdi").glob("*.osdi"))))
        run = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
        vals = [float(line.split("=")[1]) for line in run.stdout.splitlines() if " = " in line and line.split("=")[0].strip() in ("c", "-i(vd)")]
        assert len(vals) == 2, run.stdout + run.stderr
        results.append(vals)
    (c_f, i_f), (c_m, i_m) = results
    assert c_m == pytest.approx(c_f, rel=1e-3) and i_m == pytest.approx(i_f, rel=1e-3)
    assert c_f > 200e-15      # the fingers' gate: a merge into ng = 43 would show ~165 fF
