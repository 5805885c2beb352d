"""Icarus testbenches of chirp_fsm, and the d_cosim image it runs from."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BUILD = ROOT / "build" / "rtl"

# Guards against a hang only. The benches finish in about a second.
HANG_SECONDS = 300


def require_tool(name):
    path = shutil.which(name)
    if path is None:
        raise RuntimeError(f"{name} not found on PATH; Icarus Verilog 13 is needed for the logic tests")
    return path


def read_figure(text, name):
    """Return the integer of the single line 'name = N' in a testbench's output."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(f"{name} =")]
    if not lines:
        raise ValueError(f"no '{name} = N' line in the testbench output (it did not reach its end)")
    if len(lines) > 1:
        raise ValueError(f"{len(lines)} '{name} =' lines in the testbench output, expected exactly one")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if match is None:
        raise ValueError(f"garbled line '{lines[0]}', expected '{name} = N'")
    return int(match.group(1))


def compile_sources(sources, image, top=None):
    iverilog = require_tool("iverilog")
    image.parent.mkdir(parents=True, exist_ok=True)
    select = ["-s", top] if top else []
    result = subprocess.run(
        [iverilog, "-g2012", *select, "-o", str(image), *map(str, sources)],
        capture_output=True, text=True, timeout=HANG_SECONDS,
    )
    assert result.returncode == 0, f"iverilog failed:\n{result.stderr}"
    return image


def simulate(image):
    vvp = require_tool("vvp")
    result = subprocess.run(
        [vvp, "-n", str(image)], capture_output=True, text=True, timeout=HANG_SECONDS,
    )
    assert result.returncode == 0, f"vvp failed:\n{result.stdout}\n{result.stderr}"
    return result.stdout


def run_bench(testbench, design, image, name):
    output = simulate(compile_sources([testbench, design], image))
    try:
        return read_figure(output, name), output
    except ValueError as error:
        pytest.fail(f"{testbench.name}: {error}\n{output}")


@pytest.fixture(scope="module")
def icarus():
    try:
        require_tool("iverilog")
        require_tool("vvp")
    except RuntimeError as error:
        pytest.fail(str(error))


# Figure parsing

def test_read_figure_known_line():
    assert read_figure("setup\nfailures = 3\n$finish called\n", "failures") == 3


def test_read_figure_missing_line():
    with pytest.raises(ValueError, match="did not reach its end"):
        read_figure("watchdog expired\n", "failures")


def test_read_figure_garbled_line():
    with pytest.raises(ValueError, match="garbled"):
        read_figure("failures = x\n", "failures")


def test_read_figure_repeated_line():
    with pytest.raises(ValueError, match="exactly one"):
        read_figure("failures = 0\nfailures = 0\n", "failures")


def test_missing_tool_is_reported():
    with pytest.raises(RuntimeError, match="iverilog-missing not found"):
        require_tool("iverilog-missing")


# Testbenches

def test_sequence_bench(icarus):
    failures, output = run_bench(
        RTL / "tb_chirp_fsm.sv", RTL / "chirp_fsm.sv", BUILD / "tb_chirp_fsm.vvp", "failures")
    assert failures == 0, output


def test_reset_bench(icarus):
    unknown, output = run_bench(
        RTL / "tb_reset.sv", RTL / "chirp_fsm.sv", BUILD / "tb_reset.vvp", "unknown_outputs")
    assert unknown == 0, output


def test_reset_keeps_ring_off(icarus):
    count, output = run_bench(
        RTL / "tb_reset.sv", RTL / "chirp_fsm.sv", BUILD / "tb_reset.vvp", "ring_en_in_reset")
    assert count == 0, output


@pytest.mark.parametrize("fault, testbench, figure", [
    ("fsm_short_dwell.patch", "tb_chirp_fsm.sv", "failures"),
    ("fsm_sync_without_reset.patch", "tb_reset.sv", "unknown_outputs"),
])
def test_bench_catches_planted_bug(icarus, tmp_path, fault, testbench, figure):
    (tmp_path / "rtl").mkdir()
    shutil.copy(RTL / "chirp_fsm.sv", tmp_path / "rtl")
    patch = require_tool("patch")
    with open(ROOT / "tests" / "faults" / fault) as diff:
        subprocess.run([patch, "-p1", "-s", "-d", str(tmp_path)], stdin=diff, check=True)

    count, _ = run_bench(RTL / testbench, tmp_path / "rtl" / "chirp_fsm.sv", tmp_path / "broken.vvp", figure)
    assert count > 0


# d_cosim image

def test_cosim_image_ports(icarus):
    # Same command as the build of the image that d_cosim loads
    image = compile_sources([RTL / "chirp_fsm.sv"], BUILD / "chirp_fsm.vvp", top="chirp_fsm")
    ports = re.findall(r'\.port_info \d+ /(INPUT|OUTPUT) (\d+) "(\w+)"', image.read_text())
    assert ports == [
        ("INPUT", "1", "clk"), ("INPUT", "1", "rst_n"), ("INPUT", "1", "en"),
        ("INPUT", "3", "cycles"), ("OUTPUT", "6", "code"), ("OUTPUT", "1", "drive_en"),
        ("OUTPUT", "1", "ring_en"), ("OUTPUT", "1", "done"),
    ]

    # The wrapper's vectors must cover the same bits in the same order
    wrapper = (ROOT / "design" / "chirp_ctrl.spice").read_text()
    match = re.search(r"^acosim \[([^\]]*)\] \[([^\]]*)\]", wrapper, re.MULTILINE)
    assert match, "no d_cosim instance 'acosim' in chirp_ctrl.spice"
    assert match.group(1).split() == [
        "clk_d", "rst_n_d", "en_d", "cycles2_d", "cycles1_d", "cycles0_d"]
    assert match.group(2).split() == [
        "code5_d", "code4_d", "code3_d", "code2_d", "code1_d", "code0_d",
        "drive_en_d", "ring_en_d", "done_d"]
