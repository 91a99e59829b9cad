# ==============================================================================
# test_logic_bench.py - logs and compile errors of the logic bench
# ==============================================================================

from pathlib import Path

import pytest

import logic_bench

CASES = Path(__file__).resolve().parent / "cases"


def read_case(name):
    return (CASES / name).read_text()


def test_counted_log():
    counts = logic_bench.parse_bench(read_case("logic_bench_counted.log"))
    assert counts == {"conversions": 412, "completed": 404, "cut_short": 5, "failures": 2}


def test_counted_reset_log():
    assert logic_bench.parse_reset(read_case("logic_reset_counted.log")) == {"checks": 17, "unknowns": 1}


@pytest.mark.parametrize("name", ["logic_bench_no_count.log", "logic_bench_garbled.log"])
def test_missing_or_garbled_count_fails(name):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_bench(read_case(name))


def test_count_must_match_the_listed_failures():
    text = read_case("logic_bench_counted.log").replace("failures=2", "failures=0")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_bench(text)


def test_reset_log_is_not_a_bench_log():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_bench(read_case("logic_reset_counted.log"))


def test_compile_error_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.compile_bench([CASES / "logic_broken.sv"], tmp_path / "broken.vvp", tmp_path / "compile.log")


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.compile_bench([CASES / "no_such_bench.sv"], tmp_path / "none.vvp", tmp_path / "compile.log")
