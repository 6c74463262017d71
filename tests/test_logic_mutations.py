"""Each deliberate test bug of the control must fail its own check in the logic bench."""
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic_mutations"

sys.path.insert(0, str(ROOT / "scripts"))
import logic_bench  # noqa: E402

# patch: the benches that hold its check, the figure it must raise, and a
# piece of the failure message, so that it fails for the reason named
LOGIC_CASES = {
    "refresh_turn_held": (("refresh_tb",), "failures", "never resampled after power-up"),
    "no_clamp": (("control_tb",), "failures", "200.5 nA gave code 2 flag 0"),
    "count_start_early": (("control_tb",), "failures", "150.1 nA gave code 128 "),
    "sync_code_reset": (("control_tb",), "unknown_outputs", "before the first clock edge"),
    "no_az_lead": (("control_tb",), "failures", "STROBE rose on the edge that opened AZ"),
    "strobe_with_psteer": (("control_tb",), "failures", "PSTEER fell 0 clocks after STROBE, not one"),
}

# the top bench's cases run in test_top_measures
TOP_CASES = ("top_first_error", "top_no_abs")


def build_copy(folder, patch=None):
    """Copy rtl/, tb/ and the bench script into folder and apply patch there."""
    for part in ("rtl", "tb", "scripts"):
        shutil.copytree(ROOT / part, folder / part)
    if patch is not None:
        done = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-i", str(patch)],
                              cwd=folder, capture_output=True, text=True)
        assert done.returncode == 0, f"{patch.name} does not apply:\n{done.stdout}{done.stderr}"


def build_command(simulator, bench, image, sources):
    if simulator == "icarus":
        return ["iverilog", "-g2012", "-I", "tb", "-o", image, f"tb/{bench}.sv", *sources]
    return ["verilator", "--binary", "--timing", "--quiet", "-j", "2", "-Itb", "--top-module", bench,
            "--Mdir", str(pathlib.Path(image).parent), "-o", "bench", f"tb/{bench}.sv", *sources]


def run_benches(folder, benches, simulator="icarus"):
    """Build the benches, run the logic bench on them and return its output."""
    images = []
    sources = sorted(str(path.relative_to(folder)) for path in (folder / "rtl").glob("*.sv"))
    for bench in benches:
        image = f"build/{bench}.vvp" if simulator == "icarus" else f"build/verilator/{bench}/bench"
        pathlib.Path(folder, image).parent.mkdir(parents=True, exist_ok=True)
        done = subprocess.run(build_command(simulator, bench, image, sources),
                              cwd=folder, capture_output=True, text=True)
        assert done.returncode == 0, f"{bench} does not build:\n{done.stdout}{done.stderr}"
        images.append(image)
    done = subprocess.run([sys.executable, "scripts/logic_bench.py", *images],
                          cwd=folder, capture_output=True, text=True, timeout=1200)
    assert done.returncode == 0, f"logic bench did not run:\n{done.stdout}{done.stderr}"
    return done.stdout


def test_every_case_has_a_test():
    patches = {path.stem for path in CASES.glob("*.patch")}
    assert patches == set(LOGIC_CASES) | set(TOP_CASES)


def test_every_case_says_it_is_a_test_bug():
    for path in CASES.glob("*.patch"):
        assert path.read_text().lower().startswith("deliberate test bug"), path.name


def test_clean_control_bench_passes(tmp_path):
    build_copy(tmp_path)
    output = run_benches(tmp_path, ("control_tb",))
    assert logic_bench.parse(output) == {"failures": 0, "unknown_outputs": 0}


# The deliberate bugs run in Icarus only, to keep the test time low. Verilator
# has two-state logic, so only Icarus can ever fail the unknown-output check.
def test_clean_control_bench_passes_in_verilator(tmp_path):
    build_copy(tmp_path)
    output = run_benches(tmp_path, ("control_tb",), simulator="verilator")
    assert logic_bench.parse(output) == {"failures": 0, "unknown_outputs": 0}
    assert "row 7 column 1" in output


@pytest.mark.parametrize("name", sorted(LOGIC_CASES))
def test_case_fails_its_check(tmp_path, name):
    benches, figure, message = LOGIC_CASES[name]
    build_copy(tmp_path, CASES / f"{name}.patch")
    output = run_benches(tmp_path, benches)
    figures = logic_bench.parse(output)
    print(f"{name}: failures = {figures['failures']}, unknown_outputs = {figures['unknown_outputs']}")
    assert figures[figure] > 0
    assert message in output
