# ============================================================================
# test_sequencer_schedule.py : cycle schedule against the sequencer in Icarus
# ============================================================================
import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PS = 1000

spec = importlib.util.spec_from_file_location("make_cycle", ROOT / "benches" / "make_cycle.py")
make_cycle = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_cycle)

# bit of the wrapper's output vector for each pin the schedule times
OUTPUT_BITS = {"nv_reset": 6, "nv_set": 5, "nv_restore": 7, "pwr_en": 8}


# ----------------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------------
def bench_text(program):
    """The bench's reset, requests and host address as the wrapper sees them,
    each change at its source's 50% point, and every output change printed."""
    inputs = make_cycle.SEQUENCER_IN
    lines = ["`timescale 1ps / 1ps", "module schedule_tb;",
             f"  logic [{len(inputs) - 1}:0] bench = '0;", "  logic [10:0] macro;",
             "  sequencer_cosim dut (.bench, .macro);",
             '  always @(macro) $display("%0t %b", $time, macro);']
    for position, name in enumerate(inputs):
        bit = len(inputs) - 1 - position
        now = 0
        steps = []
        for time, level in program.waves[name].changes[1:]:
            at = round((time + make_cycle.EDGE / 2) * PS)
            steps.append(f"#{at - now} bench[{bit}] = 1'b{level};")
            now = at
        if steps:
            lines.append("  initial begin " + " ".join(steps) + " end")
    lines += [f"  initial #{round(program.time * PS)} $finish;", "endmodule", ""]
    return "\n".join(lines)


def output_edges(text):
    """(pin, rising) -> list of ns at which the wrapper's output moved."""
    edges, previous = {}, None
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 2 or not fields[0].isdigit():
            continue
        time, bits = int(fields[0]) / PS, fields[1][::-1]
        if previous is not None and "x" not in previous + bits:
            for pin, bit in OUTPUT_BITS.items():
                level = bits[bit] if pin != "pwr_en" else str(1 - int(bits[bit]))
                was = previous[bit] if pin != "pwr_en" else str(1 - int(previous[bit]))
                if level != was:
                    edges.setdefault((pin, level == "1"), []).append(time)
        previous = bits
    return edges


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog and vvp are needed (make tools)")
    folder = tmp_path_factory.mktemp("schedule")
    program = make_cycle.sequenced_program(make_cycle.CHECKER)
    (folder / "schedule_tb.sv").write_text(bench_text(program))
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "tb.vvp"),
                    str(ROOT / "benches" / "sequencer_cosim.sv"),
                    str(ROOT / "rtl" / "nvsram_sequencer.sv"), str(folder / "schedule_tb.sv")],
                   check=True, capture_output=True, text=True, timeout=120)
    result = subprocess.run(["vvp", "-n", str(folder / "tb.vvp")], check=True,
                            capture_output=True, text=True, timeout=120)
    return program, output_edges(result.stdout)


# ----------------------------------------------------------------------------
# tests
# ----------------------------------------------------------------------------
def test_every_scheduled_edge_is_the_sequencers(simulated):
    program, edges = simulated
    counts = {}
    for edge in program.edges:
        key = (edge["pin"], edge["rise"])
        counts[key] = counts.get(key, 0) + 1
        seen = edges.get(key, [])
        assert len(seen) >= counts[key], f"{edge['meas']}: the sequencer made no such edge"
        assert seen[counts[key] - 1] + make_cycle.OUTPUT_DELAY == pytest.approx(edge["ns"], abs=1e-6), \
            edge["meas"]


def test_pulse_widths_are_the_specifications(simulated):
    _, edges = simulated
    resets = [fall - rise for rise, fall in zip(edges[("nv_reset", True)], edges[("nv_reset", False)])]
    sets = [fall - rise for rise, fall in zip(edges[("nv_set", True)], edges[("nv_set", False)])]
    # the power-off store and the restore's own store, 16 words each
    assert resets == [make_cycle.RESET_NS] * 32
    assert sets == [make_cycle.SET_NS] * 32


def test_restore_timing(simulated):
    program, edges = simulated
    restore_rise = edges[("nv_restore", True)][0]
    pwr_en_rise = edges[("pwr_en", True)][0]
    assert pwr_en_rise - restore_rise == make_cycle.SEQUENCER_LEAD
    assert edges[("nv_restore", False)][0] - pwr_en_rise == make_cycle.RESTORE_HOLD
    assert pwr_en_rise == program.pwr_en_rise
    assert edges[("nv_restore", False)][0] == program.restore_end


def test_header_stays_on_until_the_power_off_store_ends(simulated):
    program, edges = simulated
    assert edges[("pwr_en", False)] == [program.store_end]


def test_schedule_with_swapped_widths_fails(simulated, monkeypatch):
    # a schedule typed with the SET and RESET widths swapped must disagree
    program, edges = simulated
    monkeypatch.setattr(make_cycle, "RESET_NS", make_cycle.SET_NS)
    monkeypatch.setattr(make_cycle, "SET_NS", 12.0)
    wrong = make_cycle.sequenced_program(make_cycle.CHECKER)
    falls = [edge["ns"] for edge in wrong.edges if edge["pin"] == "nv_reset" and not edge["rise"]]
    assert falls[0] != edges[("nv_reset", False)][0] + make_cycle.OUTPUT_DELAY
