"""Each deliberate test bug of the column model must fail the model's own bench."""
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model_mutations"

# patch: a piece of the failure line that it must cause
MODEL_CASES = {
    "count_start_late": "gave code 26 flag 0, expected 25 flag 0",
    "copy_error_sign": "copy error 0.002 moved the code at 190 nA by 0.9",
    "no_comparator_delay": "gave code 25 flag 0, expected 26 flag 0",
    "flag_lost_at_full_scale": "200.200 nA gave code 255 flag 0, expected 255 flag 1",
}


def run_bench(folder, patch=None):
    """Copy the model and its bench into folder, apply patch, and run the bench."""
    shutil.copytree(ROOT / "model", folder / "model")
    shutil.copytree(ROOT / "tb", folder / "tb")
    shutil.copytree(ROOT / "tests" / "cases" / "model", folder / "tests" / "cases" / "model")
    if patch is not None:
        done = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-i", str(patch)],
                              cwd=folder, capture_output=True, text=True)
        assert done.returncode == 0, f"{patch.name} does not apply:\n{done.stdout}{done.stderr}"
    done = subprocess.run(["iverilog", "-g2012", "-I", "tb", "-o", "bench.vvp", "tb/column_model_tb.sv",
                           "model/column_model.sv"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, f"the bench does not build:\n{done.stdout}{done.stderr}"
    done = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, capture_output=True, text=True,
                          timeout=300)
    assert done.returncode == 0, f"the bench did not run:\n{done.stdout}{done.stderr}"
    failures = re.findall(r"^failures = (\d+)$", done.stdout, re.MULTILINE)
    assert len(failures) == 1, done.stdout
    return int(failures[0]), done.stdout


def test_every_case_has_a_test():
    assert {path.stem for path in CASES.glob("*.patch")} == set(MODEL_CASES)


def test_every_case_says_it_is_a_test_bug():
    for path in CASES.glob("*.patch"):
        assert path.read_text().lower().startswith("deliberate test bug"), path.name


def test_clean_model_passes(tmp_path):
    assert run_bench(tmp_path)[0] == 0


@pytest.mark.parametrize("name", sorted(MODEL_CASES))
def test_case_fails_the_bench(tmp_path, name):
    failures, output = run_bench(tmp_path, CASES / f"{name}.patch")
    print(f"{name}: failures = {failures}")
    assert failures > 0
    assert MODEL_CASES[name] in output
