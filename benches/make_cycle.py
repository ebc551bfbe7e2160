#!/usr/bin/env python3
# ============================================================================
# make_cycle.py : types out the macro benches and their schedules
# ============================================================================
"""Writes benches/cycle_checker.sp and cycle_inverse.sp (the whole power
cycle, with store, power-off and restore from the sequencer's RTL through
d_cosim), benches/read.sp and the schedules that nvsram.cycle reads after
each power-cycle run."""

import json
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
BITS = 16
WORDS = 16

# schedule, ns
START = 20.0
CYCLE = 10.0          # 100 MHz, clk high for the second half
ADDRESS_AFTER = 1.0   # inputs move 1 ns after clk falls
RESET_NS = 12.0
SET_NS = 25.0
OFF_LEAD = 100.0      # pwr_en low before VDD falls
VDD_EDGE = 50.0
VDD_OFF = 200.0
RESTORE_WAIT = 100.0  # VDD up with pwr_en low before the restore
RESTORE_HOLD = 1200.0 # nv_restore falls this long after pwr_en
EDGE = 0.1
LARGEST_STEP = 1.0

# sequencer, ns: its clock rises half-way between the bench's edges, which
# fall on whole nanoseconds, and its outputs move on the rising edge
SAMPLE_AFTER = 0.5    # a request is taken at the next rising edge
REQUEST_NS = 10.0     # width of the bench's store and restore requests
STORE_ARM = 1.0       # sequencer periods from nv_store's rise to the first word's address
ADDRESS_SETUP = 2.0   # sequencer periods from a word's address to its pulse
PULSE_GAP = 2.0
RESET_HOLD = 50.0     # the sequencer's reset is released this long after VDD is up
SEQUENCER_LEAD = 51.0 # its nv_restore before pwr_en, a period over the 50 ns minimum
OUTPUT_DELAY = 1.0    # d_cosim's output delay, one sequencer period
EDGE_LAG = 0.5        # a pin's edge may trail its output by this much (bridge and buffer)

CHECKER = [0xAAAA if word % 2 == 0 else 0x5555 for word in range(WORDS)]
INVERSE = [0xFFFF ^ value for value in CHECKER]


class Wave:
    """A logic input as a list of (ns, level) changes, written as a PWL source."""

    def __init__(self, level=0):
        self.changes = [(0.0, level)]

    def set(self, time, level):
        if level != self.changes[-1][1]:
            if time <= self.changes[-1][0] + EDGE:
                raise ValueError(f"edges too close at {time} ns")
            self.changes.append((time, level))

    def pwl(self, name, node):
        points = ["0 {%g*vdd}" % self.changes[0][1]]
        for time, level in self.changes[1:]:
            before = 1 - level
            points.append("%gn {%g*vdd} %gn {%g*vdd}" % (time, before, time + EDGE, level))
        body, line = [], f"v{name} {node} 0 pwl("
        for point in points:
            if len(line) + len(point) > 100:
                body.append(line)
                line = "+ "
            line += point + " "
        body.append(line.rstrip() + ")")
        return body


class Program:
    """The bench's schedule. With a sequencer, the macro's store, restore and
    header pins come from it and the bench drives its requests, its reset and
    the host address instead."""

    def __init__(self, sequenced=False):
        self.time = START
        self.sequenced = sequenced
        pins = [f"a{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(BITS)]
        if sequenced:
            names = ["clk", "we"] + pins + ["rst_n", "store_req", "restore_req"]
        else:
            names = ["clk", "we", "nv_store", "nv_set", "nv_reset", "nv_restore"] + pins
        self.waves = {name: Wave() for name in names}
        if not sequenced:
            self.waves["pwr_en"] = Wave(1)
        self.reads, self.stores, self.edges = [], [], []
        self.supply = [(0.0, 1)]

    def address(self, word):
        for bit in range(4):
            self.waves[f"a{bit}"].set(self.time + ADDRESS_AFTER, (word >> bit) & 1)

    def access(self, word, write=None):
        self.address(word)
        self.waves["we"].set(self.time + ADDRESS_AFTER, int(write is not None))
        if write is not None:
            for bit in range(BITS):
                self.waves[f"d{bit}"].set(self.time + ADDRESS_AFTER, (write >> bit) & 1)
        self.waves["clk"].set(self.time + CYCLE / 2, 1)
        self.waves["clk"].set(self.time + CYCLE, 0)
        self.time += CYCLE

    def write(self, word, value):
        self.access(word, value)

    def read(self, word, expect, restore=False):
        self.access(word)
        self.reads.append({"t_ns": self.time + 0.9, "word": word, "expect": expect, "restore": restore})

    # ------------------------------------------------------------------------
    # with the sequencer
    # ------------------------------------------------------------------------
    def request(self, name, time):
        """A request pulse from the bench, and the sequencer's clock edge that takes it."""
        if time != int(time):
            raise ValueError(f"{name} at {time} ns would meet the sequencer's clock edge")
        self.waves[name].set(time, 1)
        self.waves[name].set(time + REQUEST_NS, 0)
        return time + SAMPLE_AFTER

    def edge(self, name, pin, rising, clock):
        self.edges.append({"meas": name, "pin": pin, "rise": rising, "ns": clock + OUTPUT_DELAY})

    def sequenced_store(self, start, judged):
        """The sequencer's store from its clock edge `start`, where nv_store
        rises: after STORE_ARM periods, per word, the address, ADDRESS_SETUP
        periods, the pulse, PULSE_GAP periods; RESET of every word, then SET of
        every word. Returns the end of the store, where nv_store falls. The
        windows of store_pj and the pulse edges at the pins are kept for the
        store that is judged."""
        time = start + STORE_ARM
        windows = {word: [] for word in range(WORDS)}
        for pin, length in (("nv_reset", RESET_NS), ("nv_set", SET_NS)):
            slot = ADDRESS_SETUP + length + PULSE_GAP
            for word in range(WORDS):
                windows[word].append([time + OUTPUT_DELAY + 0.5, time + OUTPUT_DELAY + slot - 1])
                if judged:
                    kind = pin[3:]
                    self.edge(f"{kind}_w{word:02d}_rise", pin, True, time + ADDRESS_SETUP)
                    self.edge(f"{kind}_w{word:02d}_fall", pin, False, time + ADDRESS_SETUP + length)
                time += slot
        if judged:
            self.stores += [{"word": word, "windows": windows[word]} for word in range(WORDS)]
        return time

    def sequenced_power_cycle(self):
        """store_req; the sequencer stores every word and drops pwr_en; VDD falls
        with the sequencer held in reset until VDD is back; restore_req; the
        restore and the store that ends it."""
        taken = self.request("store_req", self.time + ADDRESS_AFTER)
        self.store_start = taken
        self.store_end = self.sequenced_store(taken, judged=True)

        fall = self.store_end + OFF_LEAD
        rise = fall + VDD_EDGE + VDD_OFF
        self.supply += [(fall, 1), (fall + VDD_EDGE, 0), (rise, 0), (rise + VDD_EDGE, 1)]
        self.waves["rst_n"].set(math.ceil(fall), 0)
        self.waves["rst_n"].set(math.ceil(rise + VDD_EDGE + RESET_HOLD), 1)
        self.vdd_off = (fall, rise)

        restore = self.request("restore_req", math.ceil(rise + VDD_EDGE + RESTORE_WAIT))
        self.pwr_en_rise = restore + SEQUENCER_LEAD
        self.restore_end = self.pwr_en_rise + RESTORE_HOLD
        self.edge("restore_rise", "nv_restore", True, restore)
        self.edge("pwr_en_rise", "pwr_en", True, self.pwr_en_rise)
        self.edge("restore_fall", "nv_restore", False, self.restore_end)

        done = self.sequenced_store(self.restore_end, judged=False)
        self.time = CYCLE * (done // CYCLE + 1)


def write_and_read(program, pattern):
    for word in range(WORDS):
        program.write(word, pattern[word])
    for word in range(WORDS):
        program.read(word, pattern[word])


def read_back(program, pattern):
    for word in range(WORDS):
        program.read(word, pattern[word], restore=True)
    program.time += 10
    return program


def sequenced_program(pattern):
    """The sequencer's reset is released early in the run; the bench then
    writes and reads the pattern, asks for the store and, once VDD is back,
    for the restore, and reads every word after the restore's own store."""
    program = Program(sequenced=True)
    program.waves["rst_n"].set(START / 4, 1)
    write_and_read(program, pattern)
    program.sequenced_power_cycle()
    return read_back(program, pattern)


def devices(pattern):
    found = []
    for row in range(WORDS):
        for column in range(BITS):
            one = (pattern[row] >> column) & 1
            found.append({"name": f"r{row:02d}c{column:02d}l", "state": "hrs" if one else "lrs"})
            found.append({"name": f"r{row:02d}c{column:02d}r", "state": "lrs" if one else "hrs"})
    return found


def supply_lines(program):
    points = " ".join("%gn {%g*vdd}" % (time, level) for time, level in program.supply)
    return [f"vsupply supply 0 pwl({points})", "rsupply supply vdd 0.5",
            "* the chip's rail decoupling: without it the supply node alone set the",
            "* step as the sense amplifiers fired, and a read stopped on 'timestep too small'",
            "cdecap vdd 0 100p",
            "* the input drivers and output loads have a supply of their own, cut with VDD,",
            "* so that the macro's supply current is its own",
            f"vdriver driver 0 pwl({points})"]


BENCH_INPUTS = ["clk", "we"] + [f"d{bit}" for bit in range(BITS)]
SEQUENCER_IN = ["a3", "a2", "a1", "a0", "restore_req", "store_req", "rst_n"]
SEQUENCER_OUT = ["off_ready", "busy", "header_off", "nv_restore", "nv_reset", "nv_set", "nv_store",
                 "a3", "a2", "a1", "a0"]
SEQUENCER_PINS = ["nv_restore", "nv_reset", "nv_set", "nv_store", "a3", "a2", "a1", "a0"]


def stimulus(program):
    if not program.sequenced:
        lines = ["* inputs, each through a kit buffer"]
        for name, wave in program.waves.items():
            lines += wave.pwl(f"_{name}", f"{name}_in")
        lines.append("")
        for name in program.waves:
            lines.append(f"xb_{name} {name} {name}_in driver 0 sg13g2_buf_2")
    else:
        lines = ["* bench sources: the macro's clock, write enable and data, and the",
                 "* sequencer's reset, requests and host address"]
        for name, wave in program.waves.items():
            lines += wave.pwl(f"_{name}", f"{name}_in")
        digital_in = " ".join(f"{name}_bit" for name in SEQUENCER_IN)
        digital_out = " ".join(f"{name}_seq" for name in SEQUENCER_OUT)
        lines += ["", "* sequencer, in Icarus: one input and one output vector, most significant bit",
                  "* first. The bridges would add 1 ns by default. d_cosim cannot go back, so its",
                  "* outputs take one sequencer period, no less than the largest step: an edge",
                  "* then never cuts the step under way, and the co-simulation never runs ahead",
                  "* of a step that is rejected.",
                  f"abench [{' '.join(f'{name}_in' for name in SEQUENCER_IN)}] [{digital_in}] bench_bits",
                  ".model bench_bits adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
                  f"asequencer [{digital_in}] [{digital_out}] sequencer",
                  '.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer_cosim.vvp"]',
                  f"+ delay={OUTPUT_DELAY:g}n",
                  "",
                  "* sequencer outputs as 100 ps edges. pwr_en leaves the wrapper inverted, since",
                  "* d_cosim holds every output at 0 for the operating point and the run starts",
                  "* with the header on.",
                  f"apins [{' '.join(f'{name}_seq' for name in SEQUENCER_PINS)}]"
                  f" [{' '.join(f'{name}_out' for name in SEQUENCER_PINS)}] pin_levels",
                  "aheader [header_off_seq] [pwr_en_out] header_levels",
                  ".model pin_levels dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}",
                  "+ t_rise=100p t_fall=100p",
                  ".model header_levels dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2}",
                  "+ t_rise=100p t_fall=100p",
                  "", "* macro inputs, each through a kit buffer"]
        for name in BENCH_INPUTS:
            lines.append(f"xb_{name} {name} {name}_in driver 0 sg13g2_buf_2")
        for name in SEQUENCER_PINS[::-1] + ["pwr_en"]:
            lines.append(f"xb_{name} {name} {name}_out driver 0 sg13g2_buf_2")
    lines += ["", "* output loads"]
    lines += [f"xl_q{bit} load{bit} q{bit} driver 0 sg13g2_buf_2" for bit in range(BITS)]
    return lines


def latch_node(row, column, side):
    return f"v(xdut.xarray.xt{row // 4}_{column // 4}.xc{row % 4}_{column % 4}_{side})"


def macro(r0):
    """The macro, with every latch started at 0: an operating point alone leaves all 256 latches
    metastable, drawing crowbar current until the first edge upsets them together."""
    ports = (["vdd", "0", "clk", "we"] + [f"a{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(BITS)]
             + [f"q{bit}" for bit in range(BITS)] + ["nv_store", "nv_set", "nv_reset", "nv_restore", "pwr_en"])
    lines = ["* macro", "xdut " + " ".join(ports) + f" nvsram r0={r0:g}", "", "* latches start at 0"]
    nodes = [f"{latch_node(row, column, 'q')}=0" for row in range(WORDS) for column in range(BITS)]
    lines += [".ic " + " ".join(nodes[index:index + 4]) for index in range(0, len(nodes), 4)]
    return lines


def header(title, text):
    return [f"* {title}", "* " + "=" * 76, *[f"* {line}" for line in text],
            "* Generated by benches/make_cycle.py; edit the script, not this file.", "",
            ".include ../devices/rnvm.spice", ".include ../cells/nvsram.spice",
            ".include ../cells/rnv8t_array.spice", ".param vdd=1.2", "",
            "* The whole macro is 13,000 equations of PSP devices: KLU and a looser reltol",
            "* take a read from 225 s to 100 s for a 3% change in access time.",
            ".option reltol=1e-3 klu", ""]


def state(row, column, side):
    return f"v(xdut.xarray.xm{row}_{column}{side}.s)"


def device_measures(stored, restored):
    measures = []
    for row in range(WORDS):
        for column in range(BITS):
            for side in "lr":
                measures.append(f"meas tran store_r{row:02d}c{column:02d}{side} find {state(row, column, side)} at={stored:g}n")
                measures.append(f"meas tran restore_r{row:02d}c{column:02d}{side} find {state(row, column, side)} at={restored:g}n")
    return measures


def written(kept, probes):
    return ["set wr_singlescale", "set wr_vecnames",
            "wrdata cycle.txt " + " ".join(kept[:20]),
            "wrdata restore.txt v(xdut.vdda) " + " ".join(probes), "quit", ".endc", ""]


def start_measures(moment):
    """VDDA and both nodes of every latch as pwr_en rises at the pins."""
    pairs = []
    measures = [f"meas tran start_vdda find v(xdut.vdda) at={moment:g}n"]
    for row in range(WORDS):
        for column in range(BITS):
            pair = []
            for side in ("q", "qb"):
                name = f"start_r{row:02d}c{column:02d}{side}"
                pair.append(name)
                measures.append(f"meas tran {name} find {latch_node(row, column, side)} at={moment:g}n")
            pairs.append(pair)
    return pairs, measures


def schedule_of(program, pattern, shift):
    """What nvsram.cycle reads; shift moves the header's edges to the pins."""
    return {
        "data": "cycle.txt", "log": "run.log",
        "q": [f"v(q{bit})" for bit in range(BITS)], "vdd": "v(vdd)", "vdda": "v(xdut.vdda)",
        "supply_current": "i(vsupply)", "reads": program.reads, "stores": program.stores,
        "pwr_en_rise_ns": program.pwr_en_rise + shift, "restore_end_ns": program.restore_end + shift,
        "devices": devices(pattern),
    }


def cycle_deck(name, pattern, r0):
    program = sequenced_program(pattern)
    words = "checkerboard" if pattern == CHECKER else "inverse checkerboard"
    lines = header(f"{name}.sp : whole power cycle of the macro, {words}",
                   [f"Every memristor starts at {r0 / 1e3:g} kOhm. Write and read the pattern; the",
                    "sequencer stores all 16 words and drops pwr_en; VDD is cut for 200 ns and",
                    "brought back with the sequencer in reset; the sequencer restores by the header",
                    "ramp and stores every word again; every word is read."])
    lines += ["* 1 TOhm from every node to ground, 1.3 pA at most: without it cycle_inverse",
              "* stopped at ss_cold in the store's SET phase, Newton failing at any step",
              ".option rshunt=1e12", ""]
    lines += supply_lines(program) + [""] + stimulus(program) + [""] + macro(r0) + [""]

    # the states after the restore are read before its store's first pulse
    stored = program.store_end + OUTPUT_DELAY - 0.5
    restored = program.restore_end + OUTPUT_DELAY + 1
    measures = device_measures(stored, restored)
    starts, start_lines = start_measures(program.pwr_en_rise + OUTPUT_DELAY)
    counts = {}
    edges = []
    for edge in program.edges:
        key = (edge["pin"], edge["rise"])
        counts[key] = counts.get(key, 0) + 1
        direction = "rise" if edge["rise"] else "fall"
        edges.append(f"meas tran {edge['meas']} when v({edge['pin']})=$&pin_threshold"
                     f" {direction}={counts[key]}")

    kept = ([f"v(q{bit})" for bit in range(BITS)] + ["v(vdd)", "v(xdut.vdda)", "i(vsupply)", "v(pwr_en)"]
            + ["v(nv_reset)", "v(nv_set)", "v(nv_restore)"]
            + [state(row, column, side) for row in range(WORDS) for column in range(BITS) for side in "lr"])
    probes = [latch_node(0, 0, "q"), latch_node(0, 0, "qb"), latch_node(0, 1, "q"),
              latch_node(0, 1, "qb"), "v(xdut.bl0)"]
    lines += ["", ".save " + " ".join(kept[:23] + probes)]
    lines += [".save " + " ".join(kept[index:index + 8]) for index in range(23, len(kept), 8)]
    latches = [latch_node(row, column, side) for row in range(WORDS) for column in range(BITS)
               for side in ("q", "qb")]
    lines += ["* both nodes of every latch, for the charge left as pwr_en rises"]
    lines += [".save " + " ".join(latches[index:index + 8]) for index in range(0, len(latches), 8)]
    lines += ["", "* the pins' edges are timed at half of the corner's VDD", ".csparam pin_threshold={vdd/2}"]
    lines += ["", "* largest step 1 ns: Newton failed at VDD rise with 2 ns on the schematic tile,",
              "* and a latch decides in the restore",
              f".tran {LARGEST_STEP / 10:g}n {program.time:g}n 0 {LARGEST_STEP:g}n", "",
              "* quit ends the batch run here: without it ngspice -b runs the .tran again",
              ".control",
              "* An XSPICE device makes ngspice lower trtol from 7 to 1 for the whole circuit.",
              "* The bridges and the co-simulation hold no analog state, so the default stays.",
              "set xtrtol=7", "run", "",
              *measures, "", "* charge left on VDDA and the latches as pwr_en rises", *start_lines, "",
              "* the sequencer's edges at the macro's pins", *edges, "",
              *written(kept, probes)]
    schedule = schedule_of(program, pattern, OUTPUT_DELAY)
    schedule.update({
        "start_pairs": starts, "start_vdda": "start_vdda",
        "edges": [{"meas": edge["meas"], "ns": edge["ns"]} for edge in program.edges],
        "edge_lag_ns": EDGE_LAG,
        "pulses": {
            "reset_ns": [[f"reset_w{word:02d}_rise", f"reset_w{word:02d}_fall"] for word in range(WORDS)],
            "set_ns": [[f"set_w{word:02d}_rise", f"set_w{word:02d}_fall"] for word in range(WORDS)],
            "restore_lead_ns": [["restore_rise", "pwr_en_rise"]],
            "restore_ns": [["pwr_en_rise", "restore_fall"]],
        },
    })
    return lines, schedule


def read_deck():
    program = Program()
    far = WORDS - 1
    program.write(far, 0x5555)
    program.write(far - 1, 0xAAAA)
    program.read(far, 0x5555)
    timed = []
    for word, value in ((far - 1, 0xAAAA), (far, 0x5555)):
        timed.append((program.time + CYCLE / 2, word))
        program.read(word, value)
    lines = header("read.sp : read access of the far word",
                   ["Writes 0x5555 to word 15 and 0xAAAA to word 14, then reads 15, 14, 15, so",
                    "that every output toggles in the last two reads. Access runs from the",
                    "selected wordline's 50% rise to the slowest output's 50% crossing."])
    lines += supply_lines(program) + [""] + stimulus(program) + [""] + macro(10e3) + [""]
    names = []
    for index, (clock, word) in enumerate(timed):
        lines.append(f".meas tran wl_{index} when v(xdut.wl{word})={{vdd/2}} rise=1 td={clock:g}n")
        for bit in range(BITS):
            lines.append(f".meas tran q{bit}_{index} when v(q{bit})={{vdd/2}} cross=1 td={clock:g}n")
            names.append(f"q{bit}_{index}-wl_{index}")
    worst = names[0]
    for name in names[1:]:
        worst = f"max({worst},{name})"
    lines += [f".meas tran access_ns param='1e9*{worst}'", ""]

    lines.append("* bitline split when sae fires, the least of every column and both reads")
    splits = []
    for index, (clock, word) in enumerate(timed):
        lines.append(f".meas tran sae_{index} when v(xdut.sae)={{vdd/2}} rise=1 td={clock:g}n")
        for bit in range(BITS):
            lines.append(f".meas tran split{bit}_{index} find par('abs(v(xdut.bl{bit})-v(xdut.blb{bit}))')"
                         f" when v(xdut.sae)={{vdd/2}} rise=1 td={clock:g}n")
            splits.append(f"split{bit}_{index}")
    least = splits[0]
    for name in splits[1:]:
        least = f"min({least},{name})"
    lines += [f".meas tran sae_split_mv param='1e3*{least}'",
              ".meas tran sae_delay_ns param='1e9*max(sae_0-wl_0,sae_1-wl_1)'", ""]
    bitlines = [f"v(xdut.bl{bit}) v(xdut.blb{bit})" for bit in range(BITS)]
    lines += [".save " + " ".join([f"v(q{bit})" for bit in range(BITS)] + [f"v(xdut.wl{far})", f"v(xdut.wl{far - 1})"]),
              ".save v(xdut.sae) " + " ".join(bitlines[:8]), ".save " + " ".join(bitlines[8:]),
              f".tran 0.05n {program.time:g}n 0 0.5n", ""]
    return lines


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE
    out.mkdir(parents=True, exist_ok=True)
    decks = [cycle_deck("cycle_checker", CHECKER, 10e3), cycle_deck("cycle_inverse", INVERSE, 100e3)]
    for name, (lines, schedule) in zip(["cycle_checker", "cycle_inverse"], decks):
        (out / f"{name}.sp").write_text("\n".join(lines))
        (out / f"{name}.schedule.json").write_text(json.dumps(schedule, indent=1) + "\n")
    (out / "read.sp").write_text("\n".join(read_deck()))


if __name__ == "__main__":
    main()
