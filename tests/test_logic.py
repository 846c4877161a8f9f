import os

import pytest

from benches import logic

HERE = os.path.dirname(__file__)
SEQUENCER, RESET = logic.TESTBENCHES


def case(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


# known answers, captured from Icarus
def test_passing_testbench_output():
    assert logic.read_results(case("logic_tb_pass.log"), SEQUENCER) == (0, 44610)


def test_failing_testbench_output():
    assert logic.read_results(case("logic_tb_ready_early.log"), SEQUENCER) == (832, 44670)


def test_passing_reset_output():
    assert logic.read_results(case("logic_reset_pass.log"), RESET) == (0, 12360)


def test_each_testbench_reads_its_own_figure():
    # the two logs share no result name, so neither parses as the other
    with pytest.raises(logic.BenchError):
        logic.read_results(case("logic_tb_pass.log"), RESET)
    with pytest.raises(logic.BenchError):
        logic.read_results(case("logic_reset_pass.log"), SEQUENCER)


# refused outputs
FAILING = case("logic_tb_ready_early.log")


@pytest.mark.parametrize("old, new", [
    ("failures = 832\n", ""),
    ("failures = 832", "failures = 832x"),
    ("failures = 832", "failures = -832"),
    ("failures = 832", "failures ="),
    ("checks = 44670", "checks = 4.5e4"),
    ("failures = 832\n", "failures = 832\nfailures = 0\n"),
    ("uncovered = 0\n", ""),
], ids=["missing", "suffix", "negative", "empty", "float", "twice", "no_coverage"])
def test_garbled_or_missing_lines_fail(old, new):
    assert old in FAILING
    with pytest.raises(logic.BenchError):
        logic.read_results(FAILING.replace(old, new), SEQUENCER)


def test_empty_output_fails():
    with pytest.raises(logic.BenchError, match="no result line"):
        logic.read_results("", SEQUENCER)


@pytest.mark.parametrize("checks", [0, SEQUENCER.least - 1])
def test_too_few_checks_fail(checks):
    with pytest.raises(logic.BenchError, match="checks"):
        logic.read_results(FAILING.replace("checks = 44670", f"checks = {checks}"), SEQUENCER)


def test_zero_bit_cycles_fail():
    with pytest.raises(logic.BenchError, match="bit_cycles"):
        logic.read_results("bit_cycles = 0\nunknown_after_reset = 0\n", RESET)


def test_uncovered_stimulus_fails():
    with pytest.raises(logic.BenchError, match="uncovered"):
        logic.read_results(FAILING.replace("uncovered = 0", "uncovered = 2"), SEQUENCER)


def test_more_failures_than_checks_fail():
    with pytest.raises(logic.BenchError, match="exceeds"):
        logic.read_results("bit_cycles = 12360\nunknown_after_reset = 12361\n", RESET)


# the bench itself, with stand-ins for Icarus
def stand_in(folder, name, script):
    path = folder / name
    path.write_text("#!/bin/sh\n" + script + "\n")
    path.chmod(0o755)


def run_bench(folder, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(folder))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder / "run"))
    status = logic.main()
    return status, capsys.readouterr()


def test_missing_simulator_prints_no_figure(tmp_path, monkeypatch, capsys):
    status, output = run_bench(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert "=" not in output.out
    assert "iverilog" in output.err


@pytest.mark.parametrize("iverilog, vvp", [
    ("echo 'syntax error'; exit 1", "exit 0"),
    ("exit 0", "echo 'checks = 44670'; kill -SEGV $$"),
    ("exit 0", "echo 'failures = 0'"),
    ("exit 0", "exec /bin/sleep 5"),
], ids=["compile_error", "crash", "no_check_count", "hung"])
def test_broken_simulation_prints_no_figure(tmp_path, monkeypatch, capsys, iverilog, vvp):
    stand_in(tmp_path, "iverilog", iverilog)
    stand_in(tmp_path, "vvp", vvp)
    monkeypatch.setattr(logic, "RUN_SECONDS", 1)
    status, output = run_bench(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert output.out == ""
