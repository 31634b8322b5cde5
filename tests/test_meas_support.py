"""Shared helpers of the meas tests (no tests here): run a deck of tests/cases in ngspice, run a post."""
import contextlib
import io
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas import post as meas_post  # noqa: E402


def ngspice(folder, deck, edits=()):
    """Run tests/cases/DECK in ngspice -b inside `folder`, after the text replacements `edits`
    (old, new); the deck's wrdata files land in `folder`."""
    text = (CASES / deck).read_text()
    for old, new in edits:
        assert old in text, f"{deck}: '{old}' not found to edit"
        text = text.replace(old, new)
    path = Path(folder) / deck
    path.write_text(text)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                         timeout=120)
    log = run.stdout + run.stderr
    assert run.returncode == 0, f"ngspice failed on {deck}:\n{log}"
    assert "error" not in log.lower(), f"ngspice reported an error on {deck}:\n{log}"
    return Path(folder)


class Result:
    def __init__(self, code, out, err):
        self.returncode, self.stdout, self.stderr = code, out, err

    @property
    def figures(self):
        assert self.returncode == 0, f"post failed ({self.returncode}): {self.stderr}"
        figs = {}
        for line in self.stdout.splitlines():
            name, eq, value = line.partition(" = ")
            assert eq, f"not a figure line: '{line}'"
            figs[name] = float(value)
        return figs


def post(folder, *args, temp=None, subprocess_run=False):
    """Run `python3 -m meas.post ARGS` on `folder`: in this process (fast), or as the real command."""
    env = {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt"}
    if temp is not None:
        env["SIGNOFF_TEMP"] = str(temp)
    if subprocess_run:
        full = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        full.update(env)
        run = subprocess.run([sys.executable, "-m", "meas.post", *args], cwd=ROOT, env=full,
                             capture_output=True, text=True, timeout=120)
        return Result(run.returncode, run.stdout, run.stderr)
    saved = {k: os.environ.pop(k) for k in list(os.environ) if k.startswith("SIGNOFF_")}
    os.environ.update(env)
    out, err = io.StringIO(), io.StringIO()
    try:
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            try:
                code = meas_post.main(list(args))
            except SystemExit as e:  # argparse's own errors
                code = e.code if isinstance(e.code, int) else 2
    finally:
        for k in env:
            os.environ.pop(k, None)
        os.environ.update(saved)
    return Result(code, out.getvalue(), err.getvalue())


def copy_run(src, dst):
    """A fresh copy of a run's folder, to corrupt."""
    shutil.copytree(src, dst)
    return Path(dst)
