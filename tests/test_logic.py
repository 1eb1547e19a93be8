import pytest

import logic
from logic import BENCH, RESET, LogicBenchError, read_summary, run_testbench

TINY_BENCH = """`timescale 1ns/1ps
module tiny_tb;
  initial begin
    $display("seed 5");
    $display("FAIL trips: reset 3 edges, signal 2 edges: d 1, expected 0");
    $display("FAIL trips: reset 0 edges, signal 512 edges: d 513, expected 512");
    $display("SUMMARY checks=%0d failures=%0d", 40, 2);
    $finish;
  end
endmodule
"""

TINY_RESET = """`timescale 1ns/1ps
module tiny_reset_tb;
  initial begin
    $display("UNKNOWN 3 bits, clock unknown, rst_n just fallen: d xxx0000000");
    $display("SUMMARY checks=%0d unknown_bits=%0d", 6, 3);
    $finish;
  end
endmodule
"""


def tiny(tmp_path, name, text, failure_word="FAIL", failure_key="failures", weight=None):
    source = tmp_path / f"{name}.sv"
    source.write_text(text)
    return logic.Testbench(name, str(source), failure_word, failure_key, weight)


# SUMMARY LINES

def test_bench_summary_known_answer():
    text = "seed 1\nFAIL a: d 3, expected 2\nFAIL b: d 0, expected 1\nFAIL c\nSUMMARY checks=7 failures=3\n"
    assert read_summary(text, BENCH) == (7, 3)


def test_clean_bench_summary():
    assert read_summary("seed 1\nSUMMARY checks=21462 failures=0\n", BENCH) == (21462, 0)


def test_reset_summary_adds_bits_of_each_line():
    text = ("UNKNOWN 2 bits, clock unknown, rst_n just fallen: pd 1\n"
            "UNKNOWN 5 bits, clock running, rst_n held low: pd x\n"
            "SUMMARY checks=9 unknown_bits=7\n")
    assert read_summary(text, RESET) == (9, 7)
    assert read_summary("SUMMARY checks=352 unknown_bits=0\n", RESET) == (352, 0)


@pytest.mark.parametrize("text", [
    "",
    "seed 1\nFAIL a\n",
    "SUMMARY checks=5 failures=0\nSUMMARY checks=5 failures=0\n",
    "SUMMARY checks=5 failures=x\n",
    "SUMMARY checks=5\n",
    "SUMMARY failures=0 checks=5\n",
    "SUMMARY checks=5 unknown_bits=0\n",
    "SUMMARY checks=5 failures=0 more\n",
])
def test_missing_or_garbled_summary_fails(text):
    with pytest.raises(LogicBenchError):
        read_summary(text, BENCH)


def test_zero_checks_fails():
    with pytest.raises(LogicBenchError, match="no checks"):
        read_summary("SUMMARY checks=0 failures=0\n", BENCH)
    with pytest.raises(LogicBenchError, match="no checks"):
        read_summary("SUMMARY checks=0 unknown_bits=0\n", RESET)


def test_failure_lines_must_agree_with_the_summary():
    with pytest.raises(LogicBenchError):
        read_summary("FAIL a\nFAIL b\nSUMMARY checks=9 failures=3\n", BENCH)
    with pytest.raises(LogicBenchError):
        read_summary("FAIL a\nFAIL b\nFAIL c\nSUMMARY checks=9 failures=2\n", BENCH)
    with pytest.raises(LogicBenchError):
        read_summary("UNKNOWN 2 bits, a, b: x\nSUMMARY checks=9 unknown_bits=3\n", RESET)
    with pytest.raises(LogicBenchError, match="garbled"):
        read_summary("UNKNOWN some bits, a, b: x\nSUMMARY checks=9 unknown_bits=0\n", RESET)


# ICARUS RUNS

def test_tiny_bench_through_icarus(tmp_path):
    bench = tiny(tmp_path, "tiny_tb", TINY_BENCH)
    assert run_testbench(bench, tmp_path, [bench.source]) == (40, 2)
    assert "FAIL trips" in (tmp_path / "tiny_tb.log").read_text()

    reset = tiny(tmp_path, "tiny_reset_tb", TINY_RESET, "UNKNOWN", "unknown_bits", RESET.weight)
    assert run_testbench(reset, tmp_path, [reset.source]) == (6, 3)


def test_compile_error_fails(tmp_path):
    bench = tiny(tmp_path, "tiny_tb", TINY_BENCH.replace("endmodule", ""))
    with pytest.raises(LogicBenchError, match="iverilog"):
        run_testbench(bench, tmp_path, [bench.source])


def test_bench_without_summary_fails(tmp_path):
    bench = tiny(tmp_path, "tiny_tb", TINY_BENCH.replace('$display("SUMMARY', '$display("RESULT'))
    with pytest.raises(LogicBenchError, match="summary"):
        run_testbench(bench, tmp_path, [bench.source])


def test_missing_tool_fails(tmp_path, monkeypatch):
    bench = tiny(tmp_path, "tiny_tb", TINY_BENCH)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LogicBenchError, match="not on the PATH"):
        run_testbench(bench, tmp_path, [bench.source])


# COMMAND

def test_failed_checks_are_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "RTL", [])
    monkeypatch.setattr(logic, "BENCH", tiny(tmp_path, "tiny_tb", TINY_BENCH))
    monkeypatch.setattr(logic, "RESET", tiny(tmp_path, "tiny_reset_tb", TINY_RESET, "UNKNOWN",
                                             "unknown_bits", RESET.weight))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 2" in lines
    assert "checks = 40" in lines
    assert "reset_unknowns = 3" in lines


def test_command_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main() != 0
