"""The logic bench's summary of the Icarus benches."""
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
