"""bias_start at typical, on xo_bias as designed and with its start-up device removed."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "tests/cases/bias_start.toml"
FIGURE = re.compile(r"^(\w+) = ([-+.\deE]+)\s*$", re.M)


def run_bench(bias, out):
    signoff = shutil.which("signoff")
    if signoff is None:
        pytest.fail("signoff not found on PATH")
    done = subprocess.run(
        [signoff, "sim", CONFIG, "bias_start", "--corner", "typical", "--samples", "0",
         "-D", f"bias={bias}", "--out", str(out)],
        cwd=ROOT, capture_output=True, text=True,
    )
    log = out / "spec" / "bias_start" / "typical" / "run.log"
    if not log.is_file():
        pytest.fail(f"bias_start left no run.log\n{done.stdout}{done.stderr}")
    text = log.read_text()
    figures = {name: float(value) for name, value in FIGURE.findall(text)}
    return done, text, figures


def test_reference_as_designed_prints_its_start(tmp_path):
    done, _, figures = run_bench(ROOT / "design" / "xo_bias.spice", tmp_path / "run")
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["ref_final_ua"] > 5
    assert 0 < figures["start_us"] < 5


def test_reference_without_startup_prints_no_start(tmp_path):
    # xms3 alone pulls pb down at enable, so without it the loop stays at its zero-current point
    lines = (ROOT / "design" / "xo_bias.spice").read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.lower().startswith("xms3 ")]
    assert len(kept) == len(lines) - 1, "xo_bias has no single start-up device xms3"
    bias = tmp_path / "xo_bias.spice"
    bias.write_text("".join(kept))

    done, text, figures = run_bench(bias, tmp_path / "run")
    assert figures["ref_final_ua"] < 1
    assert not re.search(r"(?m)^\s*start_us\s*=", text)
    assert done.returncode != 0, done.stdout
