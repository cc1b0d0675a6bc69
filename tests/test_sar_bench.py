import pytest

from reed_sentry import sar_bench

BENCH_LOG = """FAIL 35.010 us: code = 10000, expected 00000 (target 0, period 10 us, latency 8.5 us, TM phase 0/12, offset 0 uV)
FAIL 45.010 us: code = 01000, expected 10000 (target 0, period 10 us, latency 8.5 us, TM phase 0/12, offset 0 uV)
FAIL 95.010 us: tcode = 00001, expected 00000 (target 0, period 10 us, long PD pulse after edge 5)
failures = 3
- /work/main/benches/sar/trim_sar_tb.sv:206: Verilog $finish
- Verilator: $finish at 5s; walltime 0.185 s; speed 25.170 s/s
"""

RESET_LOG = """FAIL 880.000 us: tcode = xxxxx after wake 3, 01101 after a clean search
unknown_outputs = 2
failures = 1
/work/main/benches/sar/trim_sar_reset_tb.sv:153: $finish called at 880000000 (1ps)
"""


def test_failures_are_read_with_their_fail_lines():
    assert sar_bench.bench_failures(BENCH_LOG) == 3
    clean = "failures = 0\n- Verilator: $finish at 5s\n"
    assert sar_bench.bench_failures(clean) == 0


def test_a_count_that_disagrees_with_the_fail_lines_fails():
    with pytest.raises(ValueError):
        sar_bench.bench_failures(BENCH_LOG.replace("failures = 3", "failures = 2"))
    with pytest.raises(ValueError):
        sar_bench.bench_failures(BENCH_LOG.replace("failures = 3", "failures = 0"))


def test_a_bench_log_without_its_result_fails():
    with pytest.raises(ValueError):
        sar_bench.bench_failures("")
    with pytest.raises(ValueError):
        sar_bench.bench_failures(BENCH_LOG.replace("failures = 3\n", ""))
    with pytest.raises(ValueError):
        sar_bench.bench_failures(BENCH_LOG + "failures = 3\n")


@pytest.mark.parametrize("line", ["failures = 3x", "failures = ", "failures = -3", "failures=3",
                                  "failures = three", "failures = 3 4"])
def test_a_garbled_failure_count_fails(line):
    with pytest.raises(ValueError):
        sar_bench.bench_failures(BENCH_LOG.replace("failures = 3", line))


def test_unknown_outputs_are_read():
    assert sar_bench.unknown_outputs(RESET_LOG) == 2
    assert sar_bench.unknown_outputs(RESET_LOG.replace("= 2", "= 0")) == 0


def test_a_reset_log_without_its_result_fails():
    with pytest.raises(ValueError):
        sar_bench.unknown_outputs("")
    with pytest.raises(ValueError):
        sar_bench.unknown_outputs(RESET_LOG.replace("unknown_outputs = 2\n", ""))
    with pytest.raises(ValueError):
        sar_bench.unknown_outputs(RESET_LOG + RESET_LOG)


@pytest.mark.parametrize("line", ["unknown_outputs = x", "unknown_outputs = ", "unknown_outputs = 2.0",
                                  "unknown_outputs = 11"])
def test_a_garbled_unknown_count_fails(line):
    with pytest.raises(ValueError):
        sar_bench.unknown_outputs(RESET_LOG.replace("unknown_outputs = 2", line))


def test_a_tool_that_fails_stops_the_bench(tmp_path):
    with pytest.raises(SystemExit):
        sar_bench.run(["false"], tmp_path, "false.log")
    assert (tmp_path / "false.log").exists()
    with pytest.raises(SystemExit):
        sar_bench.run(["no-such-tool-for-sar-bench"], tmp_path, "missing.log")
    assert sar_bench.run(["echo", "failures = 0"], tmp_path, "echo.log") == "failures = 0\n"


def test_the_reset_log_gives_its_wake_failures():
    assert sar_bench.bench_failures(RESET_LOG) == 1
    with pytest.raises(ValueError):
        sar_bench.bench_failures(RESET_LOG.replace("failures = 1", "failures = 0"))
    with pytest.raises(ValueError):
        sar_bench.bench_failures(RESET_LOG.replace("failures = 1\n", ""))
