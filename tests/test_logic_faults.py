# ==============================================================================
#  test_logic_faults.py  planted logic faults caught by the unit testbenches
# ==============================================================================
import re
import shutil
import subprocess

from conftest import ROOT


def logic_copy(tmp_path, patch_name=None):
    """Copy of rtl/ and tests/logic/, with a planted fault applied if named."""
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl", ignore=shutil.ignore_patterns("cosim"))
    shutil.copytree(ROOT / "tests/logic", tmp_path / "tests/logic")
    if patch_name:
        patch_file = ROOT / "tests/faults" / patch_name
        assert patch_file.read_text().lower().startswith("deliberate test bug")
        result = subprocess.run(["patch", "-p1", "-i", str(patch_file)], cwd=tmp_path,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    return tmp_path


def run_bench(tree, bench):
    """Pass and fail counts of one unit testbench; a missing tool or summary fails."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog or vvp not found"
    image = tree / f"{bench}.vvp"
    sources = sorted(str(p) for p in (tree / "rtl").glob("*.sv"))
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(tree / "tests/logic"), "-o",
                               str(image), "-s", bench, *sources,
                               str(tree / "tests/logic" / f"{bench}.sv")],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    found = re.findall(r"^(\d+) passed, (\d+) failed$", ran.stdout, re.M)
    assert len(found) == 1, "no single summary line:\n" + ran.stdout[-2000:]
    return int(found[0][0]), int(found[0][1]), ran.returncode


def test_gear_bench_passes_on_the_product(tmp_path):
    passed, failed, code = run_bench(logic_copy(tmp_path), "tb_lms_gear")
    assert failed == 0 and passed > 20 and code == 0


def test_missing_pull_in_is_caught(tmp_path):
    tree = logic_copy(tmp_path, "logic_lms_no_pull_in.patch")
    passed, failed, code = run_bench(tree, "tb_lms_gear")
    assert failed >= 4 and code != 0
