"""The logic bench's summary of the Icarus and Verilator benches."""
import pytest

import sys
import pathlib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import logic_bench  # noqa: E402


def test_parse_reads_both_figures():
    text = "row 0\nfailures = 3\nunknown_outputs = 0\n"
    assert logic_bench.parse(text) == {"failures": 3, "unknown_outputs": 0}


def test_parse_missing_figure_fails():
    with pytest.raises(ValueError):
        logic_bench.parse("failures = 0\n")


def test_parse_repeated_figure_fails():
    with pytest.raises(ValueError):
        logic_bench.parse("failures = 0\nfailures = 1\nunknown_outputs = 0\n")


def test_parse_garbled_number_fails():
    with pytest.raises(ValueError):
        logic_bench.parse("failures = many\nunknown_outputs = 0\n")


def test_missing_image_fails(tmp_path):
    assert logic_bench.main([str(tmp_path / "absent.vvp")]) != 0


def test_no_image_fails():
    assert logic_bench.main([]) != 0


def test_icarus_image_runs_under_vvp():
    assert logic_bench.command("build/rtl/control_tb.vvp")[:2] == ["vvp", "-n"]


def test_verilator_image_runs_as_executable(tmp_path):
    bench = tmp_path / "bench"
    bench.write_text("#!/bin/sh\necho 'row 0 column 0: 150.1 nA -> code 129'\n"
                     "echo 'failures = 2'\necho 'unknown_outputs = 1'\n")
    bench.chmod(0o755)
    assert logic_bench.command(str(bench)) == [str(bench)]
    assert logic_bench.main([str(bench), str(bench)]) == 0


def test_sums_over_both_simulators(tmp_path, capsys):
    benches = []
    for name, failures in (("icarus_like", 1), ("verilator_like", 2)):
        bench = tmp_path / name
        bench.write_text(f"#!/bin/sh\necho 'failures = {failures}'\necho 'unknown_outputs = 0'\n")
        bench.chmod(0o755)
        benches.append(str(bench))
    assert logic_bench.main(benches) == 0
    assert capsys.readouterr().out.splitlines()[-2:] == ["failures = 3", "unknown_outputs = 0"]


def test_crashing_executable_fails(tmp_path):
    bench = tmp_path / "bench"
    bench.write_text("#!/bin/sh\necho 'failures = 0'\necho 'unknown_outputs = 0'\nexit 134\n")
    bench.chmod(0o755)
    assert logic_bench.main([str(bench)]) != 0


def test_missing_executable_fails(tmp_path):
    assert logic_bench.main([str(tmp_path / "verilator" / "bench")]) != 0
