"""The test controller: a short Icarus run that steps through the states, and the RTL's own rules."""
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_controller_steps_through_its_states(tmp_path):
    out = tmp_path / "tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "benches/rtl"), "-o", str(out), str(ROOT / "rtl/test_ctrl.sv"),
                            str(ROOT / "tests/rtl/tb_test_ctrl.sv")], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(out)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert "tb_test_ctrl: 0 failures" in run.stdout, run.stdout
    assert "PASS" in run.stdout


def test_product_rtl_has_no_initial_values():
    """Silicon flops wake at random; only a reset may define them, so the RTL sets no initial value."""
    for path in (ROOT / "rtl").glob("*.sv"):
        code = re.sub(r"//.*", "", path.read_text())
        assert not re.search(r"\binitial\b", code), f"{path.name} has an initial block"
        for line in code.splitlines():
            if re.match(r"\s*(logic|reg|bit)\b", line):
                assert not re.search(r"[^=<>!]=[^=]", line), f"{path.name} declares a variable with a value: {line}"


def test_cosim_wrapper_compiles_with_the_controller(tmp_path):
    build = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "c.vvp"), str(ROOT / "rtl/test_ctrl.sv"),
                            str(ROOT / "benches/rtl/ctrl_cosim.sv")], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
