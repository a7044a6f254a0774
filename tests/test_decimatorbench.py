"""Log parsers of the decimator's Icarus bench"""

import pathlib

import numpy as np
import pytest

import decimatorbench

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_bench_log_known_answer():
    assert decimatorbench.parse_bench(case("decimator_bench_fault.txt"), 4096) == 96


def test_bench_log_of_a_shorter_stream_fails():
    with pytest.raises(SystemExit, match="stream model ran 4096 bits"):
        decimatorbench.parse_bench(case("decimator_bench_fault.txt"), 8192)


def test_bench_log_with_a_stream_missing_fails():
    text = "\n".join(line for line in case("decimator_bench_fault.txt").splitlines()
                     if not line.startswith("stream zeros"))
    with pytest.raises(SystemExit, match="streams"):
        decimatorbench.parse_bench(text, 4096)


def test_bench_total_that_disagrees_with_its_streams_fails():
    text = case("decimator_bench_fault.txt").replace("failures = 96", "failures = 0")
    with pytest.raises(SystemExit, match="sum of its streams"):
        decimatorbench.parse_bench(text, 4096)


@pytest.mark.parametrize("before, after", [("failures = 96\n", ""), ("failures = 96", "failures = many")])
def test_bench_log_without_its_count_fails(before, after):
    with pytest.raises(SystemExit, match="failures"):
        decimatorbench.parse_bench(case("decimator_bench_fault.txt").replace(before, after), 4096)


def test_reset_log_known_answer():
    assert decimatorbench.parse_reset(case("decimator_reset.txt")) == 0
    text = case("decimator_reset.txt").replace("unknown_outputs = 0", "unknown_outputs = 7")
    assert decimatorbench.parse_reset(text) == 7


@pytest.mark.parametrize("before, after, message", [
    ("unknown_before_reset = 1", "unknown_before_reset = 0", "proves nothing"),
    ("strobes: 16 in", "strobes: 15 in", "15 strobes"),
    ("unknown_outputs = 0\n", "", "unknown_outputs"),
])
def test_garbled_reset_log_fails(before, after, message):
    with pytest.raises(SystemExit, match=message):
        decimatorbench.parse_reset(case("decimator_reset.txt").replace(before, after))


def test_bit_file_reads_as_plus_and_minus_one(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1\n0\n0\n1\n")
    assert np.array_equal(decimatorbench.read_bits(path), [1, -1, -1, 1])


@pytest.mark.parametrize("text, message", [("1\n-1\n", "found '-1'"), ("", "no bits"), ("1\n2\n", "found '2'")])
def test_garbled_bit_file_fails(tmp_path, text, message):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    with pytest.raises(SystemExit, match=message):
        decimatorbench.read_bits(path)


def test_missing_bit_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="no bitstream"):
        decimatorbench.read_bits(tmp_path / "bits.txt")


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        decimatorbench.main()
