# Logic bench tests: results file, missing tools, reset test on the RTL

import json
import os
import subprocess

import pytest

from nerquad import icarus, logic
from nerquad.logic import ResultError, read_results


def write_lines(path, records):
    path.write_text("".join(json.dumps(record) + "\n" for record in records))
    return path


def case(name, failures=(), checks=10):
    return {"case": name, "checks": checks, "failures": list(failures), "notes": {}, "finished": True}


def reset(unknown=0):
    return {"case": "reset", "unknown_outputs": unknown, "failures": [], "samples": 100, "finished": True}


# Results file

def test_results_give_each_case_and_its_failures(tmp_path):
    print("two cases with 0 and 2 failures and a reset test with 3 unknown bits")
    path = write_lines(tmp_path / "results.jsonl", [reset(3), case("a"), case("b", ["x", "y"])])
    records = read_results(path, ("reset", "a", "b"))
    assert [len(records[name]["failures"]) for name in ("a", "b")] == [0, 2]
    assert records["reset"]["unknown_outputs"] == 3


def test_a_missing_case_fails(tmp_path):
    print("case b never wrote its line")
    path = write_lines(tmp_path / "results.jsonl", [reset(), case("a")])
    with pytest.raises(ResultError, match="no result for b"):
        read_results(path, ("reset", "a", "b"))


def test_an_unfinished_case_fails(tmp_path):
    print("case a wrote a line without finishing")
    unfinished = case("a")
    unfinished["finished"] = False
    path = write_lines(tmp_path / "results.jsonl", [reset(), unfinished])
    with pytest.raises(ResultError, match="did not finish"):
        read_results(path, ("reset", "a"))


def test_a_case_stopped_after_a_failure_reads(tmp_path):
    print("case a stopped at 15.7 us on its one failure")
    stopped = case("a", ["a: the search closed the loop in band 7, not 3"])
    stopped["stopped"] = 15.7
    path = write_lines(tmp_path / "results.jsonl", [reset(), stopped])
    assert read_results(path, ("reset", "a"))["a"]["stopped"] == 15.7


def test_a_case_stopped_without_a_failure_fails(tmp_path):
    print("case a stopped at 15.7 us with no failure")
    stopped = case("a")
    stopped["stopped"] = 15.7
    path = write_lines(tmp_path / "results.jsonl", [reset(), stopped])
    with pytest.raises(ResultError, match="stopped early without a failure"):
        read_results(path, ("reset", "a"))


def test_a_case_written_twice_fails(tmp_path):
    print("case a appears twice, once clean and once failed")
    path = write_lines(tmp_path / "results.jsonl", [reset(), case("a", ["x"]), case("a")])
    with pytest.raises(ResultError, match="twice"):
        read_results(path, ("reset", "a"))


def test_an_unexpected_case_fails(tmp_path):
    path = write_lines(tmp_path / "results.jsonl", [reset(), case("a"), case("z")])
    with pytest.raises(ResultError, match="unexpected"):
        read_results(path, ("reset", "a"))


def test_a_garbled_line_fails(tmp_path):
    print("a line cut short")
    path = tmp_path / "results.jsonl"
    path.write_text(json.dumps(reset()) + "\n" + '{"case": "a", "checks": 1, "fail')
    with pytest.raises(ResultError, match="line 2"):
        read_results(path, ("reset", "a"))


@pytest.mark.parametrize("unknown", [-1, None, "0", 1.5])
def test_a_bad_unknown_count_fails(tmp_path, unknown):
    path = write_lines(tmp_path / "results.jsonl", [reset(unknown)])
    with pytest.raises(ResultError, match="unknown_outputs"):
        read_results(path, ("reset",))


def test_a_missing_results_file_fails(tmp_path):
    with pytest.raises(ResultError, match="no results file"):
        read_results(tmp_path / "none.jsonl", ("reset",))


# Tools and inputs

def test_missing_icarus_fails(tmp_path, monkeypatch):
    print("PATH without iverilog")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(icarus.SimulationError, match="iverilog"):
        icarus.build(tmp_path / "sim")


def test_missing_plant_case_stops_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "CASE", tmp_path / "plant_tt.json")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main() != 0
    output = capsys.readouterr()
    assert "failures =" not in output.out
    assert "no plant case" in output.err


# Reset test and cases on the RTL

def changed_rtl(folder, name, old, new):
    """Copies of the RTL with one line of one file changed."""
    sources = []
    for source in icarus.RTL:
        copy = folder / source.name
        text = source.read_text()
        if source.name == name:
            assert old in text
            text = text.replace(old, new, 1)
        copy.write_text(text)
        sources.append(copy)
    return sources


def run_reset(folder, sources):
    results = folder / "results.jsonl"
    runner = icarus.build(folder / "sim", sources)
    icarus.run(runner, folder / "sim", "reset", {"NERQUAD_RESULTS": str(results)})
    return read_results(results, ("reset",))["reset"]


def test_reset_test_passes_the_logic(tmp_path):
    print("the logic as written: no unknown output bit after reset")
    record = run_reset(tmp_path, icarus.RTL)
    assert record["unknown_outputs"] == 0
    assert record["failures"] == []


def test_reset_test_finds_a_band_register_without_reset(tmp_path):
    print("the band register's reset removed: its three bits are unknown in reset")
    sources = changed_rtl(tmp_path, "sequencer.sv", "      band      <= '0;\n", "")
    record = run_reset(tmp_path, sources)
    assert record["unknown_outputs"] >= 3
    assert any(message.startswith("band is") for message in record["failures"])


def run_case(folder, sources, name):
    results = folder / "results.jsonl"
    runner = icarus.build(folder / "sim", sources)
    environment = {"NERQUAD_CASE": str(logic.CASE), "NERQUAD_RESULTS": str(results),
                   "COCOTB_TEST_FILTER": rf"\.{name}$"}
    assert icarus.run(runner, folder / "sim", "cases", environment) == (1, 0)
    return read_results(results, (name,))[name]


def test_registers_case_runs_to_its_end(tmp_path):
    print("the logic as written: every register check runs and passes")
    record = run_case(tmp_path, icarus.RTL, "registers")
    assert record["failures"] == []
    assert record["stopped"] is None
    assert record["checks"] == 44


def test_a_failed_check_stops_the_case(tmp_path):
    print("LOCK_COUNT resets to 65: the case stops at the read after its first failed check")
    sources = changed_rtl(tmp_path, "registers.sv", "lock_count  <= 8'd64;", "lock_count  <= 8'd65;")
    record = run_case(tmp_path, sources, "registers")
    assert record["failures"] == ["register 0x3 reads 0x41 after reset, not 0x40"]
    assert record["stopped"] is not None
    assert record["checks"] == 4


def test_a_failed_rule_stops_the_case_within_its_wait(tmp_path):
    print("the lock pin tied high: the case stops on the first sample, inside the reset's wait")
    sources = changed_rtl(tmp_path, "nerquad_logic.sv", "assign lock = held && ref_ok && !reference_lost;",
                          "assign lock = 1'b1;")
    record = run_case(tmp_path, sources, "registers")
    assert record["failures"][0].startswith("lock with cal high at 0.0")
    assert 0 < record["stopped"] < 0.1


# Synthesis

def test_logic_synthesises_without_latches(tmp_path):
    print("Yosys reads the RTL with slang and maps it with no latch and no problem")
    script = f"read_slang {' '.join(str(path) for path in icarus.RTL)}; synth -top {icarus.TOP}; check -assert; stat"
    # Yosys's abc hangs on its pipe when TERM is unset or dumb, so the run sets it and fails on a hang
    result = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, timeout=300,
                            env=dict(os.environ, TMPDIR=str(tmp_path), TERM="xterm"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "$_DLATCH" not in result.stdout
    assert "_DFF" in result.stdout