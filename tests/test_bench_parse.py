import re
from pathlib import Path

import pytest

from iliref import spice
from iliref.bench_drift import box_ppm_per_c, ends_mv
from iliref.bench_drift_codes import CODES, codes_from_environment

CASES = Path(__file__).parent / "cases"


def log(name):
    return (CASES / name).read_text()


# LOG PARSER
def test_good_log():
    assert spice.parse_reads(log("ngspice_good.log"), 3) == [0.4417681, 0.3984613, 0.4189927]


def test_good_log_with_wrong_count():
    with pytest.raises(spice.LogError):
        spice.parse_reads(log("ngspice_good.log"), 4)
    with pytest.raises(spice.LogError):
        spice.parse_reads(log("ngspice_good.log"), 2)


@pytest.mark.parametrize("name", ["ngspice_missing.log", "ngspice_garbled.log", "ngspice_truncated.log"])
def test_unreadable_log(name):
    with pytest.raises(spice.LogError):
        spice.parse_reads(log(name), 3)


@pytest.mark.parametrize("name", ["ngspice_error.log", "ngspice_unknown_subckt.log", "ngspice_unsettled.log"])
def test_failed_simulation(name):
    with pytest.raises(spice.SimulationError):
        spice.parse_reads(log(name), 3)


def test_unfinished_run():
    text = log("ngspice_good.log").replace("reads_done = 3", "")
    with pytest.raises(spice.LogError):
        spice.parse_reads(text, 3)


def test_printed_twice():
    text = log("ngspice_good.log").replace("reads_done", "read_2 = 0.4\nreads_done")
    with pytest.raises(spice.LogError):
        spice.parse_reads(text, 3)


# DECK
def test_trim_levels_msb_last():
    assert spice.trim_levels(0, 1.2) == [0.0] * 5
    assert spice.trim_levels(1, 1.2) == [1.2, 0.0, 0.0, 0.0, 0.0]
    assert spice.trim_levels(16, 1.2) == [0.0, 0.0, 0.0, 0.0, 1.2]
    assert spice.trim_levels(22, 1.05) == [0.0, 1.05, 1.05, 0.0, 1.05]
    assert spice.trim_levels(31, 1.2) == [1.2] * 5
    for code in (-1, 32):
        with pytest.raises(ValueError):
            spice.trim_levels(code, 1.2)


def test_deck_reads():
    reads = [spice.Read(8, 27, 1.2), spice.Read(24, -40, 1.05)]
    deck = spice.read_deck(reads, ["header.spice", "cells.spice"], "reads")
    assert deck.count("\ntran ") == 2
    assert "option temp=27\n" in deck and "option temp=-40\n" in deck
    first, second = deck.split("* READ 1")
    assert "alter @vtrim3[pwl] = [ 0 0 10u 1.2 ]" in first
    assert "alter @vtrim4[pwl] = [ 0 0 10u 0 ]" in first
    assert "alter @vsupply[pwl] = [ 0 0 10u 1.05 ]" in second
    assert "alter @vtrim4[pwl] = [ 0 0 10u 1.05 ]" in second
    assert "alter @vtrim3[pwl] = [ 0 0 10u 1.05 ]" in second
    assert "alter @vtrim0[pwl] = [ 0 0 10u 0 ]" in second
    assert re.search(r"^set num_threads=1$", deck, re.MULTILINE)


def test_decks_share_one_circuit():
    # A mismatch sample draws the same devices only if the circuit text is equal.
    one = spice.read_deck([spice.Read(8, 27, 1.2)], ["h", "n"], "reads")
    other = spice.read_deck([spice.Read(31, 105, 1.32), spice.Read(0, 27, 1.2)], ["h", "n"], "reads")
    assert one.split(".control")[0] == other.split(".control")[0]


# ENVIRONMENT
def environment(tmp_path, netlist_text):
    (tmp_path / "header.spice").write_text(".temp 27\n")
    (tmp_path / "cells.spice").write_text(netlist_text)
    return {
        "SIGNOFF_DIR": str(tmp_path / "run"),
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
        "SIGNOFF_VDD": "1.05",
        "SIGNOFF_TEMP": "-40",
    }


def test_top_cell_from_netlist(tmp_path):
    bench = spice.Bench.from_environment(environment(tmp_path, ".subckt iliref VDD VSS VREF\n.ends\n"))
    assert bench.vdd == 1.05 and bench.temp_c == -40
    assert bench.includes(tmp_path / "empty_root") == [bench.header, bench.netlist]


def test_top_cell_from_project(tmp_path):
    bench = spice.Bench.from_environment(environment(tmp_path, ".subckt iliref_core A B\n.ends\n"))
    with pytest.raises(spice.BenchError):
        bench.includes(tmp_path)
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "iliref.sp").write_text(".subckt iliref VDD VSS VREF\n.ends\n")
    assert bench.includes(tmp_path)[-1] == (tmp_path / "cells" / "iliref.sp").resolve()


def test_environment_incomplete(tmp_path):
    environ = environment(tmp_path, "")
    del environ["SIGNOFF_NETLIST"]
    with pytest.raises(spice.BenchError):
        spice.Bench.from_environment(environ)
    environ = environment(tmp_path, "")
    environ["SIGNOFF_HEADER"] = ".temp 27"
    with pytest.raises(spice.BenchError):
        spice.Bench.from_environment(environ)


# BOX METHOD
def test_box_method():
    temps = (-40, 27, 105)
    expected = 1e6 * 2.45 / (420.0 * 145)
    assert box_ppm_per_c(temps, [419.0, 420.0, 421.45]) == pytest.approx(expected)
    assert box_ppm_per_c(temps, [421.45, 420.0, 419.0]) == pytest.approx(expected)
    assert box_ppm_per_c(temps, [420.0, 421.45, 419.0]) == pytest.approx(1e6 * 2.45 / (421.45 * 145))


def test_box_method_span():
    assert box_ppm_per_c((-40, 27, 85), [419.0, 420.0, 420.5]) == pytest.approx(1e6 * 1.5 / (420.0 * 125))


def test_box_method_needs_room_temperature():
    with pytest.raises(ValueError):
        box_ppm_per_c((-40, 105), [419.0, 421.0])


def test_ends_hot_less_cold_in_either_order():
    assert ends_mv((-40, 27, 105), [419.0, 420.0, 421.5]) == pytest.approx(2.5)
    assert ends_mv((105, 27, -40), [419.0, 420.0, 421.5]) == pytest.approx(-2.5)
    with pytest.raises(ValueError):
        ends_mv((-40, 105), [419.0])


# DRIFT AT FIXED CODES
def test_drift_codes_from_environment():
    assert codes_from_environment({}) == CODES
    assert codes_from_environment({"DRIFT_CODES": "25"}) == (25,)
    assert codes_from_environment({"DRIFT_CODES": "0,31"}) == (0, 31)


@pytest.mark.parametrize("text", ["4;15", "four", "32", "-1", "4,"])
def test_drift_codes_garbled(text):
    with pytest.raises(spice.BenchError):
        codes_from_environment({"DRIFT_CODES": text})


# RETRY ON A SIMULATOR STOP
class ScriptedRunner:
    def __init__(self, logs):
        self.logs = list(logs)
        self.decks = []

    def __call__(self, deck_text, work_dir, name):
        self.decks.append((name, deck_text))
        entry = self.logs.pop(0)
        if isinstance(entry, Exception):
            raise entry
        return entry


def stub_bench(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt iliref VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    return spice.Bench(tmp_path, header, netlist, "tt", 1.2, 27.0)


def three_reads():
    return [spice.Read(code, 27.0, 1.2) for code in (0, 31, 16)]


def test_stall_is_run_again_on_a_finer_step(tmp_path):
    runner = ScriptedRunner([log("ngspice_error.log"), log("ngspice_good.log")])
    values = spice.measure(stub_bench(tmp_path), three_reads(), "b", runner=runner)
    assert values == pytest.approx([441.7681, 398.4613, 418.9927])
    assert [name for name, _ in runner.decks] == ["b", "b_retry"]
    assert f"tran {spice.READ_STEP} " in runner.decks[0][1]
    assert f"tran {spice.RETRY_STEP} " in runner.decks[1][1]


def test_second_stall_is_an_error(tmp_path):
    runner = ScriptedRunner([log("ngspice_error.log"), log("ngspice_error.log")])
    with pytest.raises(spice.SimulationError):
        spice.measure(stub_bench(tmp_path), three_reads(), "b", runner=runner)
    assert len(runner.decks) == 2


def test_other_failure_is_not_run_again(tmp_path):
    runner = ScriptedRunner([log("ngspice_unsettled.log")])
    with pytest.raises(spice.SimulationError):
        spice.measure(stub_bench(tmp_path), three_reads(), "b", runner=runner)
    assert len(runner.decks) == 1


def test_stall_with_an_error_exit_is_run_again(tmp_path):
    stopped = spice.SimulationError("ngspice exited with 1", log("ngspice_error.log"))
    runner = ScriptedRunner([stopped, log("ngspice_good.log")])
    values = spice.measure(stub_bench(tmp_path), three_reads(), "b", runner=runner)
    assert values == pytest.approx([441.7681, 398.4613, 418.9927])
    assert [name for name, _ in runner.decks] == ["b", "b_retry"]


def test_error_exit_without_a_stall_is_not_run_again(tmp_path):
    failed = spice.SimulationError("ngspice exited with 1", log("ngspice_unknown_subckt.log"))
    runner = ScriptedRunner([failed, log("ngspice_good.log")])
    with pytest.raises(spice.SimulationError):
        spice.measure(stub_bench(tmp_path), three_reads(), "b", runner=runner)
    assert len(runner.decks) == 1


def test_bench_elements_follow_the_macro():
    deck = spice.read_deck([spice.Read(8, 27, 1.2)], ["h", "n"], "reads", after_macro=("ISHEET 0 SHEET DC 1e-05",))
    lines = deck.splitlines()
    assert lines.index("ISHEET 0 SHEET DC 1e-05") == lines.index("Xdut VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 iliref") + 1
    assert "ISHEET" not in spice.read_deck([spice.Read(8, 27, 1.2)], ["h", "n"], "reads")
