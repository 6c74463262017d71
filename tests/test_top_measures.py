"""The top bench's worst error on stand-in codes, with the worst in each place and of each sign."""
import pathlib
import re
import shutil
import subprocess

import pytest

import bench_harness
from bench_harness import run

MUTATIONS = pathlib.Path(__file__).resolve().parent / "cases" / "logic_mutations"

# line currents (nA) of column 0 and 1 in rows 0 and 1, and their ideal codes
CURRENTS = {(0, 0): 150.0, (1, 0): 120.0, (0, 1): 180.0, (1, 1): 110.0}
IDEAL = {(0, 0): 128.0, (1, 0): 51.2, (0, 1): 204.8, (1, 1): 25.6}

# the order in which the bench fills its error vector
ORDER = ((0, 0), (1, 0), (0, 1), (1, 1))


def bits(name, codes, times):
    """PWL sources for the eight bits of each code, held from each time on."""
    lines = []
    for bit in range(8):
        points = ["0 0"]
        for code, start in zip(codes, times):
            value = 1.2 if (code >> bit) & 1 else 0
            points.append(f"{start}u {points[-1].split()[1]} {start + 0.001}u {value}")
        lines.append(f"V{name}{bit} {name}{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def stand_in(codes):
    """Line currents in both fixed times, and the codes read after each row."""
    lines = []
    for column in (0, 1):
        row0, row1 = CURRENTS[(column, 0)], CURRENTS[(column, 1)]
        lines.append(f"Vline{column} col{column} line{column} 0")
        lines.append(f"Vbias{column} col{column} 0 1.0")
        lines.append(f"Iline{column} line{column} 0 pwl(0 0 48u 0 48.001u {row0}n 61u {row0}n "
                     f"61.001u 0 67.5u 0 67.501u {row1}n 80u {row1}n 80.001u 0)")
    for column, name in enumerate(("a", "b")):
        lines.append(bits(name, [codes[(column, 0)], codes[(column, 1)]], [61.5, 80.9]))
    lines.append("Vaovf aovf 0 0\nVbovf bovf 0 0")
    return "\n".join(lines)


def codes_with(errors):
    """Codes that sit the given errors (LSB) from the ideal codes."""
    return {place: round(IDEAL[place] + errors[place]) for place in ORDER}


# a small error in every place, then one large negative error and one
# smaller positive error placed first and last, in both orders
SMALL = {(0, 0): 0.0, (1, 0): -0.2, (0, 1): 0.2, (1, 1): 0.4}
CASES = {
    "negative_last": ({(0, 0): 1.0, (1, 1): -2.6}, 2.6),
    "negative_first": ({(0, 0): -3.0, (1, 1): 1.4}, 3.0),
    "negative_middle": ({(1, 0): -2.2, (0, 1): 1.2}, 2.2),
}


def case_errors(name):
    errors = dict(SMALL)
    errors.update(CASES[name][0])
    return errors


@pytest.mark.parametrize("name", sorted(CASES))
def test_top_worst_error(name):
    errors = case_errors(name)
    figures, _ = run("top.sp", stand_in(codes_with(errors)))
    for place in ORDER:
        column, row = place
        assert figures[f"error_col{column}_row{row}"] == pytest.approx(errors[place], abs=0.01)
    assert figures["error_lsb"] == pytest.approx(CASES[name][1], abs=0.01)


def test_top_worst_error_of_one_sign_only():
    errors = {(0, 0): -1.0, (1, 0): -0.2, (0, 1): -0.8, (1, 1): -1.6}
    figures, _ = run("top.sp", stand_in(codes_with(errors)))
    assert figures["error_lsb"] == pytest.approx(1.6, abs=0.01)


def test_top_without_codes_fails_the_row():
    text = stand_in(codes_with(dict(SMALL)))
    text = "\n".join(line for line in text.splitlines() if not re.match(r"Vb\d ", line))
    figures, _ = run("top.sp", text)
    assert figures.get("error_lsb", 1e9) > 3


@pytest.mark.parametrize("patch", ["top_first_error", "top_no_abs"])
def test_top_case_fails_a_worst_pick(tmp_path, monkeypatch, patch):
    (tmp_path / "benches").mkdir()
    shutil.copy(bench_harness.ROOT / "benches" / "top.sp", tmp_path / "benches" / "top.sp")
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0",
                           "-i", str(MUTATIONS / f"{patch}.patch")],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, f"{patch} does not apply:\n{done.stdout}{done.stderr}"
    monkeypatch.setattr(bench_harness, "ROOT", tmp_path)
    misses = []
    for name in sorted(CASES):
        figures, _ = run("top.sp", stand_in(codes_with(case_errors(name))))
        got = figures.get("error_lsb")
        print(f"{patch} {name}: error_lsb = {got}, expected {CASES[name][1]}")
        if got is None or abs(got - CASES[name][1]) > 0.01:
            misses.append(name)
    assert misses
