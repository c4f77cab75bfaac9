"""Known-answer checks of the lane logic's blocks in Icarus, and of the reset test's parser."""

import math
import pathlib
import random
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from lane.measure import prbs7  # noqa: E402
from lane import stepper  # noqa: E402
import reset_test  # noqa: E402


def simulate(folder, testbench, modules, stimulus=None):
    """Compile testbench with the named rtl/ modules, run it, and return its printed lines."""
    (folder / "tb.sv").write_text(testbench)
    if stimulus is not None:
        (folder / "stimulus.hex").write_text("\n".join(stimulus) + "\n")
    sources = [str(RTL / f"{module}.sv") for module in modules]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wno-sensitivity-entire-vector", "-s", "tb",
                               "-o", str(folder / "tb.vvp"), str(folder / "tb.sv"), *sources],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(folder / "tb.vvp")], capture_output=True, text=True,
                         cwd=folder)
    assert ran.returncode == 0, ran.stderr
    assert not ran.stderr.strip(), ran.stderr
    lines = ran.stdout.splitlines()
    assert not any(set(line.lower()) & set("xz") for line in lines), "unknown value in the printout"
    return lines


def prbs31(count, state=(1 << 31) - 1):
    """PRBS31 (x^31 + x^28 + 1) with the newest bit in bit 0, each new bit bit 30 XOR bit 27."""
    bits = []
    for _ in range(count):
        bit = ((state >> 30) ^ (state >> 27)) & 1
        state = ((state << 1) | bit) & ((1 << 31) - 1)
        bits.append(bit)
    return bits


def prbs7_bits(count, state):
    return [int(bit) for bit in prbs7(count, state)]


def words_of(bits):
    """16-bit words with bit 0 first in time."""
    return [sum(bit << i for i, bit in enumerate(bits[k:k + 16])) for k in range(0, len(bits) - 15, 16)]


# pattern generator

PRBS_GEN_TB = """
module tb;
  logic clk = 0, rst_n = 1, word_enable = 1, enable = 0, long_pattern = LONG;
  logic [15:0] word;
  prbs_gen dut (.*);
  always #500 clk = ~clk;
  initial begin
    #10 rst_n = 0;
    #1200 rst_n = 1;
    @(negedge clk) enable = 1;
    repeat (40) begin
      @(posedge clk) #1 $display("%h", word);
    end
    $finish(0);
  end
endmodule
"""


@pytest.mark.parametrize("long_pattern", [0, 1])
def test_prbs_gen_sequences(tmp_path, long_pattern):
    lines = simulate(tmp_path, PRBS_GEN_TB.replace("LONG", str(long_pattern)), ["prbs_gen"])
    bits = []
    for line in lines:
        word = int(line, 16)
        bits += [(word >> i) & 1 for i in range(16)]
    expected = prbs31(len(bits)) if long_pattern else prbs7_bits(len(bits), 0x7F)
    assert bits == expected


def test_prbs31_reference_against_known_start():
    # From all ones, bits 30 and 27 stay equal for the first 27 bits, so they come out zero, and
    # the 28th is 1 XOR 0 once the first zero has reached bit 27.
    bits = prbs31(40)
    assert bits[:28] == [0] * 28
    assert bits[28] == 1


# pattern checker

PRBS_CHECK_TB = """
module tb;
  logic clk = 0, rst_n = 1, word_enable = 1, enable = 0, long_pattern = 0, valid = 0, clear = 0;
  logic [15:0] word = 0;
  logic locked;
  logic [15:0] errors;
  logic [18:0] stimulus [0:4095];
  int count;
  prbs_check dut (.*);
  always #500 clk = ~clk;
  initial begin
    $readmemh("stimulus.hex", stimulus, 0, COUNT - 1);
    count = COUNT;
    #10 rst_n = 0;
    #1200 rst_n = 1;
    for (int n = 0; n < count; n++) begin
      @(negedge clk) {enable, long_pattern, clear, word} = stimulus[n];
      valid = 1;
      @(posedge clk) #1 $display("%0d %0d %0d", n, locked, errors);
    end
    $finish(0);
  end
endmodule
"""


def check_run(folder, words, long_pattern=0, enable=1, clear_at=()):
    stimulus = [f"{(enable << 18) | (long_pattern << 17) | ((n in clear_at) << 16) | word:05x}"
                for n, word in enumerate(words)]
    lines = simulate(folder, PRBS_CHECK_TB.replace("COUNT", str(len(words))), ["prbs_check"], stimulus)
    rows = [tuple(int(value) for value in line.split()) for line in lines]
    assert [row[0] for row in rows] == list(range(len(words)))
    return [row[1] for row in rows], [row[2] for row in rows]


@pytest.mark.parametrize("long_pattern", [0, 1])
def test_prbs_check_locks_and_counts_each_error_once(tmp_path, long_pattern):
    bits = prbs31(16 * 64, state=0x1234567) if long_pattern else prbs7_bits(16 * 64, 0x15)
    planted = [16 * 20 + 3, 16 * 33 + 15, 16 * 34, 16 * 50 + 7]
    for position in planted:
        bits[position] ^= 1
    locked, errors = check_run(tmp_path, words_of(bits), long_pattern)

    # a full history, then four clean words
    first_lock = locked.index(1)
    assert 4 <= first_lock <= 6
    assert all(locked[first_lock:])
    assert errors[19] == 0
    assert errors[20] == 1
    assert errors[34] == 3
    assert errors[-1] == len(planted)


def test_prbs_check_clear_and_saturation_free_count(tmp_path):
    bits = prbs7_bits(16 * 40, 0x7F)
    for position in (16 * 15, 16 * 30 + 1):
        bits[position] ^= 1
    locked, errors = check_run(tmp_path, words_of(bits), clear_at=(20,))
    assert errors[19] == 1
    assert errors[20] == 0
    assert errors[-1] == 1


def test_prbs_check_refuses_dead_and_wrong_patterns(tmp_path):
    (tmp_path / "dead").mkdir()
    locked, errors = check_run(tmp_path / "dead", [0] * 40)
    assert not any(locked)
    (tmp_path / "wrong").mkdir()
    locked, errors = check_run(tmp_path / "wrong", words_of(prbs31(16 * 40, 0x5A5A5A5)), long_pattern=0)
    assert not any(locked)
    assert errors[-1] == 0


def test_prbs_check_loses_lock_on_a_slip(tmp_path):
    bits = prbs7_bits(16 * 60, 0x7F)
    del bits[16 * 30]                       # one bit slip
    bits = bits[:16 * 59]
    locked, _ = check_run(tmp_path, words_of(bits))
    assert locked[29]
    assert not all(locked[30:40])
    assert locked[-1]                       # and locks again on the new alignment


# word order of the last 2:1 stage

DESER2_TB = """
module tb;
  logic ck2 = 0, rst_n = 1;
  logic [3:0] ev = 0, od = 0, er = 0;
  logic word_clk, word_enable;
  logic [15:0] dec;
  logic [7:0] err;
  logic [11:0] streams [0:4095];
  int cycle = 0;
  deser2 dut (.*);
  always #250 ck2 = ~ck2;
  initial begin
    $readmemh("stimulus.hex", streams, 0, CYCLES - 1);
    #10 rst_n = 0;
    #1040 rst_n = 1;
    #(CYCLES * 500) $finish(0);
  end
  always @(posedge ck2) if (rst_n) begin
    #40 {ev, od, er} <= streams[cycle];
    cycle <= cycle + 1;
  end
  always @(posedge word_clk) #100 $display("word %h %h", dec, err);
  always @(posedge ck2) if (rst_n) $display("enable %0d %0d", word_enable, word_clk);
endmodule
"""


def run_deser2(folder, streams):
    stimulus = [f"{(ev << 8) | (od << 4) | er:03x}" for ev, od, er in streams]
    lines = simulate(folder, DESER2_TB.replace("CYCLES", str(len(streams))), ["deser2"], stimulus)
    words, enables = [], []
    for line in lines:
        fields = line.split()
        if fields[0] == "enable":
            enables.append((int(fields[1]), int(fields[2])))
        elif fields[0] == "word":
            words.append((int(fields[1], 16), int(fields[2], 16)))
        else:
            raise AssertionError(line)

    # word_enable is high in the ck2 cycles that end with word_clk rising, and only in those
    assert len(enables) > 20
    assert all(enable != clock for enable, clock in enables)
    assert all(before != after for (before, _), (after, _) in zip(enables, enables[1:]))
    return words


def test_deser2_word_order(tmp_path):
    rng = random.Random(2)
    periods = 200
    serial = [rng.randint(0, 1) for _ in range(8 * periods)]
    errors = [rng.randint(0, 1) for _ in range(4 * periods)]
    # the lane's order in one ck2 period: od[0], ev[0], od[1], ev[1], ..., od[3], ev[3]
    streams = []
    for p in range(periods):
        ev = sum(serial[8 * p + 2 * k + 1] << k for k in range(4))
        od = sum(serial[8 * p + 2 * k] << k for k in range(4))
        er = sum(errors[4 * p + k] << k for k in range(4))
        streams.append((ev, od, er))
    words = run_deser2(tmp_path, streams)

    # one alignment of the serial stream must hold for every word after reset
    checked = words[4:-4]
    candidates = [start for start in range(len(serial) - 16 * len(checked))
                  if all(dec == sum(serial[start + 16 * m + i] << i for i in range(16))
                         for m, (dec, _) in enumerate(checked))]
    assert len(candidates) == 1
    start = candidates[0]
    assert start % 8 == 1                         # bit 0 is ev[0], bit 1 the od[1] after it
    for m, (_, err) in enumerate(checked):
        for i in range(8):
            position = start + 16 * m + 2 * i
            assert (err >> i) & 1 == errors[4 * (position // 8) + (position % 8) // 2]


# interpolator decoder and code stepper

PI_DECODER_TB = """
module tb;
  logic [1:0] label;
  logic [4:0] weight;
  logic [1:0] pi_q;
  logic [15:0] pi_w;
  pi_decoder dut (.*);
  initial begin
    for (int q = 0; q < 4; q++)
      for (int w = 0; w <= 16; w++) begin
        {label, weight} = {2'(q), 5'(w)};
        #1 $display("%0d %0d %b %b", q, w, pi_q, pi_w);
      end
  end
endmodule
"""


def test_pi_decoder_every_state(tmp_path):
    lines = simulate(tmp_path, PI_DECODER_TB, ["pi_decoder"])
    assert len(lines) == 68
    seen = set()
    for line in lines:
        quadrant, weight, label, units = line.split()
        state = (int(quadrant), int(weight))
        levels = [int(label[1]), int(label[0])] + [int(bit) for bit in reversed(units)]
        assert levels == stepper.bus_levels(state), line
        seen.add(state)
    assert seen == {(quadrant, weight) for quadrant in range(4) for weight in range(17)}
    # the two labels of a boundary code differ in the label alone
    assert lines[16].split()[3] == "1" * 16 and lines[17].split()[3] == "0" * 16


STEPPER_TB = """
module tb;
  logic ck2 = 0, rst_n = 1, word_enable = 1;
  logic [21:0] phase = 0;
  logic signed [27:0] slope = 0;
  logic [3:0][5:0] codes;
  logic [5:0] code;
  logic [1:0] pi_q;
  logic [15:0] pi_w;
  logic [49:0] targets [0:4095];
  int edges = 0, word_index = 0;
  stepper dut (.*);
  always #250 ck2 = ~ck2;
  initial begin
    $readmemh("targets.hex", targets, 0, WORDS - 1);
    #10 rst_n = 0;
    #1040 rst_n = 1;
    #(WORDS * 1000 + 2000) $finish(0);
  end
  always @(ck2) if (rst_n) begin
    logic boundary;
    int used;
    boundary = ck2 && word_enable;
    used = word_index - 1;
    if (ck2)
      word_enable <= ~word_enable;
    if (boundary) begin
      if (word_index < WORDS)
        {phase, slope} <= targets[word_index];
      word_index <= word_index + 1;
    end
    #100;
    if (boundary)
      $display("plan %0d %0d %0d %0d %0d %0d", edges, used, codes[0], codes[1], codes[2], codes[3]);
    $display("bus %0d %0d %b %0d", edges, pi_q, pi_w, code);
    edges++;
  end
endmodule
"""

CODE = 1 << 16          # Q6.16 phase
CODES_A_WORD = 1 << 20  # Q8.20 slope


def word_targets(phase, slope):
    """The four target codes the stepper plans a word toward, as rtl/stepper.sv rounds them."""
    return [(((phase + ((slope * (4 * q + 1)) >> 8) + 0x8000) & 0x3FFFFF) >> 16) & 63 for q in range(4)]


def run_stepper(folder, words):
    """Drive rtl/stepper.sv with (phase, slope) a word; return the plans and the bus after every ck2 edge."""
    (folder / "targets.hex").write_text("\n".join(f"{((phase & 0x3FFFFF) << 28) | (slope & 0xFFFFFFF):013x}"
                                                  for phase, slope in words) + "\n")
    lines = simulate(folder, STEPPER_TB.replace("WORDS", str(len(words))), ["stepper", "pi_decoder"])
    plans, bus = [], {}
    for line in lines:
        fields = line.split()
        if fields[0] == "plan":
            plans.append((int(fields[1]), int(fields[2]), [int(value) for value in fields[3:]]))
        elif fields[0] == "bus":
            units = [int(bit) for bit in reversed(fields[3])]
            bus[int(fields[1])] = (int(fields[2]), units, int(fields[4]))
        else:
            raise AssertionError(line)
    assert len(plans) == len(words) + 2
    return plans, bus


def check_stepper(plans, bus, words):
    """Every plan and every bus state against lane/stepper.py; returns the reference states in bus order."""
    state = (0, 0)
    states = []
    for number, (edge, used, codes) in enumerate(plans):
        assert used == number - 1
        # past the last word the testbench holds it
        phase, slope = words[min(used, len(words) - 1)] if used >= 0 else (0, 0)
        planned = stepper.plan(state, word_targets(phase, slope))
        assert codes == [stepper.phase_code(each) for each in planned], (number, state, planned)
        # the plan goes out at the four edges after the boundary that loads it, the falling one first
        for offset, expected in enumerate(planned, start=1):
            if edge + offset in bus:
                quadrant, units, code = bus[edge + offset]
                levels = stepper.bus_levels(expected)
                assert [quadrant & 1, quadrant >> 1] + units == levels, (number, offset, expected)
                assert code == stepper.phase_code(expected)
        states += planned
        state = planned[-1]
    # before the first plan's states the bus holds code 0
    assert bus[plans[0][0]] == (0, [0] * 16, 0)
    return states


def boundary_words():
    """Arrive at each boundary from both sides, reverse across it with single codes, straddle it inside a
    word with a small slope, and leave it by a full step either way."""
    words = []
    for boundary in (16, 32, 48, 0):
        for side in (-1, 1):
            for target in [boundary + 10 * side] * 3 + [boundary] * 2 + [boundary - 1, boundary + 1] * 3 \
                    + [boundary, boundary - 2, boundary + 2, boundary, boundary + 6, boundary, boundary - 6]:
                words.append(((target % 64) * CODE, 0))
            for slope in (2, -2, 5, -5):
                words.append((((boundary - slope // 2) % 64) * CODE + CODE // 3, slope * CODES_A_WORD))
                words.append(((boundary % 64) * CODE, 0))
    return words


def reach_words(slope_codes, count, start):
    """A target that runs at slope_codes a word, from start."""
    return [(int((start + slope_codes * n) * CODE) % (64 * CODE), int(slope_codes * CODES_A_WORD))
            for n in range(count)]


def test_stepper_at_every_boundary(tmp_path):
    words = boundary_words()
    plans, bus = run_stepper(tmp_path, words)
    states = check_stepper(plans, bus, words)

    # each boundary is crossed both ways and reversed at with a label-only move
    moves = list(zip(states, states[1:]))
    for boundary in range(4):
        up, down = (boundary - 1) % 4, boundary
        assert ((up, 16), (boundary, 0)) in moves
        assert ((down, 0), ((down - 1) % 4, 16)) in moves
        assert any(old[0] == (boundary - 1) % 4 and old[1] < 16 and new == (boundary, 0) for old, new in moves)
        assert any(old[0] == boundary and old[1] > 0 and new == ((boundary - 1) % 4, 16) for old, new in moves)


def test_stepper_at_full_reach(tmp_path):
    words = reach_words(21, 48, 3) + reach_words(-21, 48, 0) + reach_words(21, 8, 40)
    plans, bus = run_stepper(tmp_path, words)
    states = check_stepper(plans, bus, words)

    # at 21 codes a word the bus keeps up with the target in both directions
    up = [stepper.phase_code(state) for state in states[4 * 8:4 * 48]]
    moved = sum((after - before + 32) % 64 - 32 for before, after in zip(up, up[1:]))
    assert abs(moved - 21 * (len(up) - 1) / 4) <= 8
    down = [stepper.phase_code(state) for state in states[4 * 56:4 * 96]]
    moved = sum((after - before + 32) % 64 - 32 for before, after in zip(down, down[1:]))
    assert abs(moved + 21 * (len(down) - 1) / 4) <= 8


def test_stepper_random_targets(tmp_path):
    rng = random.Random(11)
    words = [(rng.randrange(64 * CODE), rng.randrange(-21 * CODES_A_WORD, 21 * CODES_A_WORD + 1))
             for _ in range(300)]
    plans, bus = run_stepper(tmp_path, words)
    check_stepper(plans, bus, words)


def test_stepper_reference_catches_a_wrong_label(tmp_path):
    # a bus that relabels 48 as (3, 0) when it is reached going down must not pass the check
    words = [(52 * CODE, 0), (52 * CODE, 0), (48 * CODE, 0), (48 * CODE, 0)]
    plans, bus = run_stepper(tmp_path, words)
    check_stepper(plans, bus, words)
    edge = next(edge for edge, (quadrant, units, code) in sorted(bus.items()) if code == 48)
    quadrant, units, code = bus[edge]
    assert (quadrant, sum(units)) == (2, 16)
    bus[edge] = (3, [0] * 16, 48)
    with pytest.raises(AssertionError):
        check_stepper(plans, bus, words)


# sequencer

SEQUENCER_TB = """
module tb;
  logic clk = 0, rst_n = 1, word_enable = 1;
  logic restart = 0, idle_request = 0, level_settled = 0, level_at_rail = 0, estimator_locked = 0;
  logic [15:0] dec = 0;
  logic [5:0] h0_code = 32;
  logic [2:0] state;
  logic adapt_start, estimator_start, estimator_idle, follow, observe_levels, observe_timing;
  logic windows, tracking, flag_no_transitions, flag_level_rail, flag_no_lock;
  logic [26:0] stimulus [0:65535];
  sequencer #(.IDLE_WORDS(IDLE_LIMIT)) dut (.*);
  always #500 clk = ~clk;
  initial begin
    $readmemh("stimulus.hex", stimulus, 0, COUNT - 1);
    #10 rst_n = 0;
    #1200 rst_n = 1;
    for (int n = 0; n < COUNT; n++) begin
      {dec, h0_code, level_settled, level_at_rail, estimator_locked, idle_request, restart} = stimulus[n];
      @(posedge clk) #1 $display("%0d %0d %b%b%b%b%b%b%b%b %b%b%b", n, state, adapt_start, estimator_start,
        estimator_idle, follow, observe_levels, observe_timing, windows, tracking,
        flag_no_transitions, flag_level_rail, flag_no_lock);
    end
    $finish(0);
  end
endmodule
"""

STATES = ["reset", "settle", "level", "timing", "track", "idle", "wake"]


def sequence(folder, words, idle_limit=65535):
    """Run the sequencer over per-word inputs (dicts) and return per-word outputs after each edge."""
    stimulus = []
    for word in words:
        value = (word.get("dec", 0) << 11) | (word.get("h0", 32) << 5) | (word.get("settled", 0) << 4) \
            | (word.get("rail", 0) << 3) | (word.get("locked", 0) << 2) | (word.get("idle", 0) << 1) \
            | word.get("restart", 0)
        stimulus.append(f"{value:07x}")
    testbench = SEQUENCER_TB.replace("COUNT", str(len(words))).replace("IDLE_LIMIT", str(idle_limit))
    lines = simulate(folder, testbench, ["sequencer"], stimulus)
    rows = []
    for line in lines:
        index, state, controls, flags = line.split()
        rows.append(dict(state=STATES[int(state)], adapt_start=controls[0] == "1",
                         estimator_start=controls[1] == "1", idle=controls[2] == "1",
                         follow=controls[3] == "1", windows=controls[6] == "1",
                         tracking=controls[7] == "1", no_transitions=flags[0] == "1",
                         level_rail=flags[1] == "1", no_lock=flags[2] == "1"))
    assert len(rows) == len(words)
    return rows


def live_words(count, rng, **fields):
    return [dict(dec=rng.randrange(1 << 16), **fields) for _ in range(count)]


def first(rows, key, value=True):
    return next(n for n, row in enumerate(rows) if row[key] == value)


def test_sequencer_bring_up_idle_and_wake(tmp_path):
    rng = random.Random(3)
    words = live_words(100, rng) + live_words(100, rng, settled=1) + live_words(50, rng, settled=1) \
        + live_words(200, rng, settled=1, locked=1) + [dict(settled=1, locked=1, idle=1)] * 100 \
        + live_words(10, rng, settled=1) + live_words(100, rng, settled=1, locked=1)
    rows = sequence(tmp_path, words)
    states = [row["state"] for row in rows]

    assert states[0] == "settle"
    level_start = states.index("level")
    assert 16 <= level_start <= 18
    assert rows[level_start]["adapt_start"]
    timing_start = states.index("timing")
    assert timing_start == 100                    # settled from word 100, after 64 words of level
    assert rows[timing_start]["estimator_start"] and rows[timing_start]["follow"]
    assert states.index("track") == 250
    assert rows[260]["windows"] and rows[260]["tracking"]
    assert states[450] == "idle" and rows[450]["idle"] and not rows[450]["windows"]
    wake_start = states.index("wake")
    assert wake_start == 550
    assert states.index("track", wake_start) == wake_start + 33
    assert sum(row["estimator_start"] for row in rows) == 1
    assert not any(row["no_transitions"] or row["level_rail"] or row["no_lock"] for row in rows)


@pytest.mark.parametrize("dead", ["even", "odd"])
def test_sequencer_no_transitions_in_either_stream(tmp_path, dead):
    rng = random.Random(4)
    mask = 0x5555 if dead == "even" else 0xAAAA
    live = live_words(300, rng, settled=1)
    for word in live[40:]:
        word["dec"] &= ~mask                      # the dead stream reads steady zeros
    rows = sequence(tmp_path, live)
    # the stream still moves in word 40, whose first bit follows the last of word 39
    last_bit = 14 if dead == "even" else 15
    quiet_from = 41 if (live[39]["dec"] >> last_bit) & 1 else 40
    assert first(rows, "no_transitions") == quiet_from + 255
    assert not rows[quiet_from + 254]["no_transitions"]


def test_sequencer_target_level_at_zero_and_rail(tmp_path):
    rng = random.Random(5)
    words = live_words(80, rng, settled=1) + live_words(20, rng, settled=1, h0=1) \
        + live_words(20, rng, settled=1, h0=0, rail=1) + live_words(20, rng, settled=1, h0=63, rail=1) \
        + live_words(20, rng, settled=1)
    rows = sequence(tmp_path, words)
    assert not any(row["no_transitions"] or row["level_rail"] for row in rows[:100])
    assert all(row["no_transitions"] and row["level_rail"] for row in rows[100:120])
    assert all(row["level_rail"] and not row["no_transitions"] for row in rows[120:140])
    assert not any(row["level_rail"] or row["no_transitions"] for row in rows[140:])


def timing_entry(folder, rng):
    rows = sequence(folder, live_words(200, rng, settled=1))
    return [row["state"] for row in rows].index("timing")


def test_sequencer_no_lock_time_out(tmp_path):
    rng = random.Random(6)
    (tmp_path / "entry").mkdir()
    entry = timing_entry(tmp_path / "entry", rng)
    rows = sequence(tmp_path, live_words(entry + 8300, rng, settled=1))
    starts = [n for n, row in enumerate(rows) if row["estimator_start"]]
    # the estimator starts in the word after entry, and the time-out flags without restarting it
    assert starts == [entry]
    assert first(rows, "no_lock") == entry + 4097
    assert rows[-1]["state"] == "timing" and rows[-1]["no_lock"]


@pytest.mark.parametrize("h0, tracks", [(7, False), (8, True)])
def test_sequencer_takes_no_lock_under_the_smallest_eye(tmp_path, h0, tracks):
    # the estimator reports lock throughout, and the target level sits just under or at 8 codes
    rng = random.Random(12)
    (tmp_path / "entry").mkdir()
    entry = timing_entry(tmp_path / "entry", rng)
    words = live_words(entry, rng, settled=1) + live_words(300, rng, settled=1, locked=1, h0=h0) \
        + live_words(100, rng, settled=1, locked=1, h0=2)
    rows = sequence(tmp_path, words)
    states = [row["state"] for row in rows]
    assert ("track" in states[:entry + 300]) == tracks
    assert states[-1] == "timing"


@pytest.mark.parametrize("late", [0, 1])
def test_sequencer_lock_at_the_time_out(tmp_path, late):
    rng = random.Random(8)
    (tmp_path / "entry").mkdir()
    entry = timing_entry(tmp_path / "entry", rng)
    lock_word = entry + 4097 + late
    words = live_words(lock_word, rng, settled=1) + live_words(20, rng, settled=1, locked=1)
    rows = sequence(tmp_path, words)
    assert rows[-1]["state"] == "track"
    assert any(row["no_lock"] for row in rows) == bool(late)


def test_sequencer_level_time_out(tmp_path):
    rng = random.Random(9)
    rows = sequence(tmp_path, live_words(700, rng))
    states = [row["state"] for row in rows]
    level_start = states.index("level")
    assert states.index("timing") == level_start + 513


def test_sequencer_wake_time_out_and_dead_input_wait(tmp_path):
    rng = random.Random(10)
    words = live_words(100, rng, settled=1, locked=1) + [dict(settled=1, idle=1)] * 20 \
        + live_words(4200, rng, settled=1)
    rows = sequence(tmp_path, words)
    states = [row["state"] for row in rows]
    wake_start = states.index("wake")
    assert states[wake_start + 4096] == "wake" and states[wake_start + 4097] == "timing"
    assert not rows[wake_start + 4097]["estimator_start"] and rows[wake_start + 4097]["no_lock"]
    assert not any(row["estimator_start"] for row in rows[wake_start:])

    (tmp_path / "dead").mkdir()
    rows = sequence(tmp_path / "dead", [dict(dec=0x5555)] * 600)
    assert all(row["state"] == "settle" for row in rows)
    assert first(rows, "no_transitions") == 256


@pytest.mark.parametrize("idle_words, fresh", [(100, False), (101, True)])
def test_sequencer_idle_time_out(tmp_path, idle_words, fresh):
    rng = random.Random(11)
    words = live_words(150, rng, settled=1, locked=1) + [dict(settled=1, idle=1)] * idle_words \
        + live_words(50, rng, settled=1)
    rows = sequence(tmp_path, words, idle_limit=100)
    states = [row["state"] for row in rows]
    after = states.index("idle") + idle_words
    assert states[after - 1] == "idle"
    assert states[after] == ("timing" if fresh else "wake")
    assert rows[after]["estimator_start"] == fresh


# cursor windows

ADAPT_TB = """
module tb;
  logic clk = 0, rst_n = 1, word_enable = 1, start = 0, windows = 0, eye_checks = 0, obs_valid = 0;
  logic [1:0] filter_depth = @DEPTH@;
  logic [15:0] dec = 0;
  logic [7:0] err = 0, matched;
  logic signed [8:0] level_offset;
  logic [13:0]       level_fine;
  logic [5:0] thr_code, h0_code, post_code, pre_code;
  logic predict_only, eye_word, at_rail, settled;
  logic [27:0] stimulus [0:65535];
  adapt #(.DECISION_DELAY(@DELAY@)) dut (.*);
  always #500 clk = ~clk;
  initial begin
    $readmemh("stimulus.hex", stimulus, 0, COUNT - 1);
    #10 rst_n = 0;
    #1200 rst_n = 1;
    for (int n = 0; n < COUNT; n++) begin
      {eye_checks, start, windows, obs_valid, dec, err} = stimulus[n];
      @(posedge clk) #1 $display("%0d %0d %0d %0d %0d %b %b %b %b %0d %0d", n, thr_code, h0_code, post_code, pre_code,
        predict_only, at_rail, settled, eye_word, matched, level_offset);
    end
    $finish(0);
  end
endmodule
"""


def adapt_run(folder, words, delay=2, depth=0):
    stimulus = [f"{(w.get('eye', 0) << 27) | (w.get('start', 0) << 26) | (w.get('windows', 0) << 25) | (w.get('valid', 1) << 24) | (w['dec'] << 8) | w['err']:07x}"
                for w in words]
    testbench = ADAPT_TB.replace("COUNT", str(len(words))).replace("@DELAY@", str(delay)).replace("@DEPTH@", str(depth))
    lines = simulate(folder, testbench, ["adapt"], stimulus)
    keys = ["n", "thr", "h0", "post", "pre", "predict_only", "at_rail", "settled", "eye_word", "matched", "offset"]
    return [dict(zip(keys, map(int, line.split()))) for line in lines]


# Even samples all +1; the post pattern (d[n-1] = +1) always reads above its threshold and the
# pre pattern (d[n+1] = +1) always below, so the post level climbs, the pre level falls, and the
# target level, with as many votes each way, holds.
SPLIT_DEC = sum(1 << (2 * i) for i in range(8)) | sum(1 << (2 * i + 1) for i in (1, 3, 5, 7))
SPLIT_ERR = sum(1 << i for i in (0, 2, 4, 6))


@pytest.mark.parametrize("delay", [1, 2, 3])
def test_adapt_window_schedule(tmp_path, delay):
    words = [dict(start=1, dec=SPLIT_DEC, err=SPLIT_ERR)] + [dict(dec=SPLIT_DEC, err=SPLIT_ERR)] * 20 \
        + [dict(windows=1, dec=SPLIT_DEC, err=SPLIT_ERR)] * 300
    rows = adapt_run(tmp_path, words, delay)
    opened = 21                                   # the first word with windows set

    assert all(row["h0"] == 32 for row in rows)
    assert not rows[15]["settled"] and rows[16]["settled"]       # one block of 16 words
    for row in rows[opened:]:
        slot = (row["n"] - opened) % 32
        block = (row["n"] - opened) // 32
        in_window = slot < 2
        if not in_window:
            assert row["thr"] == row["h0"], row
        elif block % 2 == 0:
            assert row["thr"] == row["post"], row
        else:
            assert row["thr"] == row["pre"], row
        seen = row["n"] - delay
        assert row["predict_only"] == int(seen >= opened and (seen - opened) % 32 < 2), row

    # each level moves once a window of its own, in the window's second word
    post = [row["post"] for row in rows]
    pre = [row["pre"] for row in rows]
    assert post[-1] > 32 > pre[-1]
    post_moves = [n for n in range(1, len(rows)) if post[n] != post[n - 1]]
    pre_moves = [n for n in range(1, len(rows)) if pre[n] != pre[n - 1]]
    assert post_moves and pre_moves
    for n in post_moves:
        assert (n - 1 - delay - opened) % 64 == 1
    for n in pre_moves:
        assert (n - 1 - delay - opened) % 64 == 33


@pytest.mark.parametrize("tracking", [False, True])
def test_adapt_eye_windows(tmp_path, tracking):
    # The level settles at code 32 on the split pattern, so eye windows sit at code 16.
    words = [dict(start=1, dec=SPLIT_DEC, err=SPLIT_ERR)] + [dict(dec=SPLIT_DEC, err=SPLIT_ERR)] * 20 \
        + [dict(eye=1, windows=int(tracking), dec=SPLIT_DEC, err=SPLIT_ERR)] * 32 * 40
    rows = adapt_run(tmp_path, words)
    opened = 21
    cursor_slot = [tracking and n >= opened and (n - opened) % 32 < 2 for n in range(len(rows))]
    eye = [row["thr"] == 16 and not cursor_slot[row["n"]] for row in rows]
    windows = 20 if tracking else 80
    # Two windows can run into each other across the middle of a cycle, so runs are split in threes.
    starts, run = [], 0
    for n in range(opened, len(rows)):
        run = run + 1 if eye[n] else 0
        if run % 3 == 1:
            starts.append(n)
    assert len(starts) == windows
    assert sum(eye) == 3 * len(starts)

    # Each eye window is three words. The first lets the threshold settle, and the other two are
    # counted when their decisions come back two words later.
    counted = {row["n"] for row in rows if row["eye_word"]}
    expected = {start + 2 + k for start in starts for k in (1, 2) if start + 2 + k < len(rows)}
    assert counted == expected
    for start in starts[:-1]:
        assert all(rows[start + 2 + k]["predict_only"] for k in range(3))

    # the windows start at random slots, not every 32 words
    assert len({b - a for a, b in zip(starts, starts[1:])}) >= 8

    # the cursor windows keep their place, and the target level does not move in any window
    for row in rows[opened:]:
        if cursor_slot[row["n"]]:
            assert row["thr"] in (row["post"], row["pre"]), row
        elif not eye[row["n"]]:
            assert row["thr"] == row["h0"], row
    assert all(row["h0"] == 32 for row in rows)


def test_adapt_target_level_rises_and_rails(tmp_path):
    ones = sum(1 << (2 * i) for i in range(8))
    words = [dict(start=1, dec=ones, err=0xFF)] + [dict(dec=ones, err=0xFF)] * 200
    rows = adapt_run(tmp_path, words)
    levels = [row["h0"] for row in rows]
    assert levels[0] == 32 and levels[-1] == 63
    assert all(b >= a for a, b in zip(levels, levels[1:]))
    # eight votes a word at a quarter code each: two codes a word in the coarse steps
    assert levels[10] - levels[0] == 20
    assert rows[-1]["at_rail"] and not rows[0]["at_rail"]
    assert not any(row["settled"] for row in rows[:17]) and rows[-1]["settled"]

    (tmp_path / "down").mkdir()
    rows = adapt_run(tmp_path / "down", [dict(start=1, dec=ones, err=0)] + [dict(dec=ones, err=0)] * 40)
    assert rows[-1]["h0"] == 0 and rows[-1]["at_rail"]


# Even samples 3 and 5 of every word are -1, so samples 4 and 6 have d[n-2] = -1, and the odd
# sample just before sample 6 (dec[9]) is also -1, which gives sample 7 d[n-3] = -1. Samples decided
# +1 read high where d[n-2] = +1 and low elsewhere: two votes a word down and four up without the
# filter, four up with d[n-2], and three up with d[n-3] as well.
FILTER_EVEN = [1, 1, 0, 1, 0, 1, 1, 1]
FILTER_ODD = [1, 1, 1, 1, 1, 0, 1, 1]
FILTER_DEC = sum(bit << (2 * i) for i, bit in enumerate(FILTER_EVEN)) \
    | sum(bit << (2 * i + 1) for i, bit in enumerate(FILTER_ODD))
FILTER_ERR = sum(1 << i for i in range(8) if FILTER_EVEN[i - 1])


def filter_reference(depth):
    """Samples of the repeated word with d[n-2] (and d[n-3]) +1, from the bit list."""
    bits = [bit for i in range(8) for bit in (FILTER_EVEN[i], FILTER_ODD[i])]
    mask = 0
    for i in range(8):
        second, third = bits[(2 * i - 2) % 16], bits[(2 * i - 3) % 16]
        if (depth < 1 or second) and (depth < 2 or third):
            mask |= 1 << i
    return mask


@pytest.mark.parametrize("depth, mask, codes_a_word", [(0, 0xFF, 0.5), (1, 0xD7, 1.0), (2, 0x57, 0.75)])
def test_adapt_filter_on_earlier_decisions(tmp_path, depth, mask, codes_a_word):
    assert filter_reference(depth) == mask
    words = [dict(start=1, dec=FILTER_DEC, err=FILTER_ERR)] + [dict(dec=FILTER_DEC, err=FILTER_ERR)] * 24
    rows = adapt_run(tmp_path, words, depth=depth)
    assert all(row["matched"] == mask for row in rows[2:])

    # a quarter code a vote in the coarse steps
    assert rows[20]["h0"] - rows[4]["h0"] == round(16 * codes_a_word)

    # The threshold is the level rounded to a step. The first word after start sees the earlier
    # decisions as -1, so with d[n-2] it has three votes and leaves the level at a quarter past.
    offsets = {row["offset"] for row in rows[6:]}
    expected = {0: {0, 128}, 1: {64}, 2: {-64, 0, 64, 128}}[depth]
    assert offsets == expected


@pytest.mark.parametrize("delay", [1, 2, 3])
def test_adapt_level_offset_sign_and_delay(tmp_path, delay):
    # Four votes each way hold the level at 32. One word of three up and five down takes it half a
    # code down to 31.5, which still rounds to code 32, so the threshold sits half a step above the
    # level, and that is reported with the decisions of the words taken after the change.
    ones = sum(1 << (2 * i) for i in range(8))
    words = [dict(start=1, dec=ones, err=0)] + [dict(dec=ones, err=0xF0)] * 3 + [dict(dec=ones, err=0x07)] \
        + [dict(dec=ones, err=0xF0)] * 6
    rows = adapt_run(tmp_path, words, delay=delay)
    assert all(row["h0"] == 32 for row in rows)
    offsets = [row["offset"] for row in rows]
    assert offsets == [0] * (4 + delay) + [128] * (len(rows) - 4 - delay)


# register port

REGS_TB = """
module tb;
  logic ck2 = 0, rst_n = 1, reg_write = 0;
  logic [7:0] reg_addr = 0;
  logic [15:0] reg_wdata = 0, reg_rdata;
  logic idle_mode, force_mode, pattern_mode, pattern_long, restart, error_clear;
  logic [1:0] check_mode;
  logic [5:0] start_code, force_code;
  logic [11:0] sigma_e;
  logic [9:0] slope_factor;
  logic [11:0] main_slope;
  logic [1:0] filter_depth;
  logic [63:0][6:0] phase_correction;
  logic [2:0] state = 3'd4, flags = 0;
  logic locked = 1, acquiring = 0, prbs_locked = 1, level_settled = 1;
  logic [5:0] h0_code = 23, post_code = 31, pre_code = 17, thr_code = 23, code = 45;
  logic [15:0] prbs_errors = 16'd1234, p11 = 16'h1111, p12 = 16'h2222, p22 = 16'h3333, slope = 16'hff80;
  regs dut (.*);
  always #250 ck2 = ~ck2;

  task automatic write(input logic [7:0] address, input logic [15:0] data);
    @(negedge ck2) begin reg_write = 1; reg_addr = address; reg_wdata = data; end
    @(negedge ck2) reg_write = 0;
  endtask

  task automatic read(input logic [7:0] address);
    @(negedge ck2) reg_addr = address;
    @(negedge ck2) $display("read %h %h", address, reg_rdata);
  endtask

  initial begin
    #10 rst_n = 0;
    #1040 rst_n = 1;
    read(8'h02); read(8'h03); read(8'h45); read(8'h40);
    write(8'h00, 16'h003e); write(8'h01, 16'h2a15); write(8'h02, 16'h0abc); write(8'h03, 16'h0155);
    write(8'h45, 16'h0123); write(8'h7f, 16'h0fff); write(8'h40, 16'h0777);
    for (int a = 0; a < 14; a++) read(8'(a));
    read(8'h45); read(8'h7f); read(8'h40); read(8'h41);
    $display("settings %b %b %0d %b %b %0d %0d %0d %0d %0d %0d", idle_mode, force_mode, check_mode,
      pattern_mode, pattern_long, start_code, force_code, sigma_e, slope_factor, $signed(phase_correction[5]), $signed(phase_correction[63]));
    @(negedge ck2) flags = 3'b101;
    @(negedge ck2) flags = 3'b000;
    read(8'h05);
    write(8'h05, 16'h0001);
    read(8'h05);
    write(8'h05, 16'h0004);
    read(8'h05);
    @(negedge ck2) $display("restart %b", restart);
    @(negedge ck2) begin reg_write = 1; reg_addr = 8'h00; reg_wdata = 16'h0040; end
    @(negedge ck2) begin reg_write = 0; $display("restart %b", restart); end
    @(negedge ck2) $display("restart %b", restart);
    @(negedge ck2) $display("restart %b", restart);
    read(8'h0e);
    write(8'h0e, 16'h0f88);
    read(8'h0e);
    $display("main_slope %0d", $signed(main_slope));
    read(8'h0f);
    write(8'h0f, 16'hfffe);
    read(8'h0f);
    $display("filter_depth %0d", filter_depth);
    $finish(0);
  end
endmodule
"""


def test_regs_write_and_read_back(tmp_path):
    lines = simulate(tmp_path, REGS_TB, ["regs"])
    reads = [line.split()[1:] for line in lines if line.startswith("read")]
    values = [int(value, 16) for _, value in reads]
    # reset values: sigma_e 1.5 steps, slope factor 1.0, a linear phase table
    assert values[:4] == [384, 256, 5 << 6, 0]
    after = dict(zip(range(14), values[4:18]))
    assert after[0x00] == 0x3e
    assert after[0x01] == 0x2a15
    assert after[0x02] == 0xabc and after[0x03] == 0x155
    assert after[0x04] == (4 | 1 << 3 | 1 << 5 | 1 << 6)
    assert after[0x06] == (23 << 8) | 23 and after[0x07] == (17 << 8) | 31
    assert after[0x08] == 1234 and after[0x09] == 45
    assert (after[0x0a], after[0x0b], after[0x0c], after[0x0d]) == (0x1111, 0x3333, 0x2222, 0xff80)
    # The table keeps each phase's difference from its code in 1/16 code, so 0x123 (4.55 codes) for code 5
    # reads back as 4.5625 codes and 0xfff (63.98) for code 63 as 64.0. Entry 0 stays zero.
    assert values[18:22] == [0x124, 0x1000, 0, 1 << 6]

    settings = [line for line in lines if line.startswith("settings")][0].split()[1:]
    assert settings == ["0", "1", "3", "1", "1", "21", "42", str(0xabc), str(0x155), "-7", "16"]

    sticky = values[22:25]
    assert sticky == [0b101, 0b100, 0b000]
    restarts = [line.split()[1] for line in lines if line.startswith("restart")]
    assert restarts == ["0", "1", "1", "0"]

    # main slope resets to zero and reads back sign-extended
    assert values[25:27] == [0, 0xff88]
    assert [line for line in lines if line.startswith("main_slope")] == ["main_slope -120"]

    # the sample filter resets to off and takes two bits
    assert values[27:29] == [0, 2]
    assert [line for line in lines if line.startswith("filter_depth")] == ["filter_depth 2"]


# error-slicer likelihood table

PROBIT_TABLE_TB = """
module tb;
  logic [5:0] index;
  logic [7:0] score, weight;
  probit_table dut (.*);
  initial begin
    for (int i = 0; i < 64; i++) begin
      index = 6'(i);
      #1 $display("%0d %0d %0d", i, score, weight);
    end
  end
endmodule
"""


def probit_reference(index):
    """phi(u)/Phi(u) in Q3.5 and its information lambda(u)(u + lambda(u)) in Q0.8, at the centre of bin index."""
    u = (index - 31.5) / 8
    density = math.exp(-u * u / 2) / math.sqrt(2 * math.pi)
    below = 0.5 * math.erfc(-u / math.sqrt(2))
    score = density / below
    return min(255, score * 32), min(255, score * (u + score) * 256)


def test_probit_table_known_answers(tmp_path):
    lines = simulate(tmp_path, PROBIT_TABLE_TB, ["probit_table"])
    table = {int(index): (int(score), int(weight)) for index, score, weight in map(str.split, lines)}
    assert sorted(table) == list(range(64))

    # u = -3.94, a sign against a prediction 4 sigmas away: score near -u, information near 1
    assert table[0] == (133, 244)
    # u = +1/16: score 0.759 and information 0.623 of a sample on its threshold
    assert table[32] == (24, 159)
    assert table[63] == (0, 0)

    for index, (score, weight) in table.items():
        expected_score, expected_weight = probit_reference(index)
        assert abs(score - expected_score) <= 0.51 and abs(weight - expected_weight) <= 0.51, index
    assert all(table[i][0] >= table[i + 1][0] and table[i][1] >= table[i + 1][1] for i in range(63))


def test_probit_table_is_what_its_generator_writes(tmp_path):
    shutil.copy(RTL / "probit_table.py", tmp_path)
    subprocess.run([sys.executable, str(tmp_path / "probit_table.py")], check=True)
    assert (tmp_path / "probit_table.sv").read_text() == (RTL / "probit_table.sv").read_text()


# reset test parser

def test_reset_parser_counts_unknown_bits():
    lines = ["width 4", "check 0 0101", "check 1 01x1", "check 2 z0X1", "done 3"]
    assert reset_test.count_unknowns(lines) == (3, 12, 3)
    assert reset_test.count_unknowns(["width 2", "check 0 11", "done 1"]) == (0, 2, 1)


@pytest.mark.parametrize("lines", [
    [],
    ["width 4", "check 0 0101"],                                    # no done line
    ["width 4", "check 0 0101", "done 2"],                          # edge count disagrees
    ["width 4", "check 0 010", "done 1"],                           # short bit string
    ["width 4", "check 0 01011", "done 1"],                         # long bit string
    ["width 4", "check 1 0101", "done 1"],                          # skipped edge
    ["width 4", "check 0 01q1", "done 1"],                          # not a logic value
    ["width 4", "check 0 0101", "warning: something", "done 1"],    # stray line
    ["check 0 0101", "done 1"],                                     # no width line
    ["width 0", "done 0"],
])
def test_reset_parser_refuses_garbled_printouts(lines):
    with pytest.raises(ValueError):
        reset_test.count_unknowns(lines)


# rx_logic wiring

# register port access, shared by the rx_logic testbenches
REGISTER_TASKS = """
  task automatic write(input logic [7:0] address, input logic [15:0] data);
    @(negedge ck2) begin reg_write = 1; reg_addr = address; reg_wdata = data; end
    @(negedge ck2) reg_write = 0;
  endtask

  task automatic read(input string name, input logic [7:0] address);
    @(negedge ck2) reg_addr = address;
    @(negedge ck2) $display("%s %0d", name, reg_rdata);
  endtask
"""

RX_LOGIC_TB = ("""
`timescale 1ps / 1ps
module tb;
  logic ck2 = 0, rst_n = 1, idle_req = 0, reg_write = 0;
  logic [3:0] ev = 0, od = 0, er = 0;
  logic [7:0] reg_addr = 0;
  logic [15:0] reg_wdata = 0;
  logic [1:0] pi_q;
  logic [15:0] pi_w, word, reg_rdata;
  logic [5:0] thr_code;
  logic word_clk, locked, flag_no_transitions, flag_level_rail, flag_no_lock;
  rx_logic dut (.*);
  always #250 ck2 = ~ck2;

  // PRBS31 in the lane's order, od[k] then ev[k]; one bit can be flipped and the input stopped.
  // The error slicer reads a PRBS7 of its own, so the target level wanders about mid-range.
  logic [30:0] source = 31'h1234567;
  logic [6:0] noise = 7'h2b;
  int cycle = 0, flip_cycle = -1;
  logic dead = 0;
  always @(posedge ck2) begin
    logic [7:0] bits;
    for (int i = 0; i < 8; i++) begin
      bits[i] = source[30] ^ source[27];
      source = {source[29:0], bits[i]};
    end
    if (cycle == flip_cycle)
      bits[3] = ~bits[3];
    cycle++;
    #40;
    for (int k = 0; k < 4; k++) begin
      er[k] <= noise[6] ^ noise[5];
      noise = {noise[5:0], noise[6] ^ noise[5]};
      od[k] <= dead ? 1'b0 : bits[2*k];
      ev[k] <= dead ? 1'b1 : bits[2*k + 1];
    end
  end

"""
    + REGISTER_TASKS
    + """
  initial begin
    #10 rst_n = 0;
    #3000 rst_n = 1;
    repeat (4) @(posedge ck2);
    write(8'h00, 16'h0008);
    repeat (400) @(posedge word_clk);
    read("status", 8'h04);
    read("errors", 8'h08);
    flip_cycle = cycle + 10;
    repeat (100) @(posedge word_clk);
    read("errors", 8'h08);

    write(8'h01, 16'd40 << 8);
    write(8'h00, 16'h000a);
    repeat (20) @(posedge word_clk);
    read("code", 8'h09);
    #1 $display("bus %0d %b", pi_q, pi_w);

    write(8'h00, 16'h0010);
    repeat (4) @(posedge word_clk);
    repeat (20) begin
      @(posedge word_clk) #1 $display("word %0d", word);
    end

    dead = 1;
    repeat (300) @(posedge word_clk);
    #1 $display("dead %b", flag_no_transitions);
    read("flags", 8'h05);
    $finish(0);
  end
endmodule
""")


def test_rx_logic_checker_force_pattern_and_dead_input(tmp_path):
    modules = [path.stem for path in sorted(RTL.glob("*.sv"))]
    lines = simulate(tmp_path, RX_LOGIC_TB, modules)
    reads = [line.split() for line in lines if not line.startswith(("word", "bus", "dead"))]
    status = int(reads[0][1])
    assert (status >> 5) & 1                      # checker locked on the lane's bit order
    assert (status >> 8) & 7 == 0                 # no flag with a live input
    assert reads[1] == ["errors", "0"]
    assert reads[2] == ["errors", "1"]
    assert reads[3] == ["code", "40"]
    assert [line for line in lines if line.startswith("bus")] == ["bus 2 0000000011111111"]

    words = [int(line.split()[1]) for line in lines if line.startswith("word")]
    bits = [(value >> i) & 1 for value in words for i in range(16)]
    reference = prbs7_bits(127 + len(bits), 0x7F)
    text = "".join(map(str, reference + reference))
    assert "".join(map(str, bits)) in text

    assert "dead 1" in lines
    assert int(reads[4][1]) & 1


@pytest.mark.parametrize("err, every, settles", [(1, 1, False), (0, 1, False), (1, 4, True), (0, 4, True)])
def test_adapt_settled_within_two_codes_a_block(tmp_path, err, every, settles):
    # one even sample decided +1 a word, a quarter code a vote in the coarse steps
    words = [dict(start=1, dec=0, err=0)]
    words += [dict(dec=1 if n % every == 0 else 0, err=err) for n in range(1, 97)]
    rows = adapt_run(tmp_path, words)
    moved = abs(rows[-1]["h0"] - 32)
    assert moved == (24 if every == 1 else 6)
    assert all(row["settled"] == settles for row in rows[32:])


# rx_logic closed around a triangle pulse

LOOP_TB = ("""
`timescale 1ps / 1ps
module tb;
  localparam real UI = 62.5;
  localparam real CODE_PS = 125.0 / 64.0;
  localparam real OFFSET = OFFSET_VALUE;       // sent bits are this much shorter than the UI
  localparam real START_PS = 31.25;            // code 0 samples half a UI from the bit centres
  localparam real LATENCY_PS = 200.0;          // bus to sampling instant, inside the interpolator
  localparam real THRESHOLD_PS = 950.0;        // thr_code to the error slicer's samples
  localparam real CODE_EFFECT = CODE_EFFECT_VALUE;  // 0 cuts the loop: the code moves no sample
  localparam int IDLE_WORDS_VALUE = IDLE_VALUE;     // idle after tracking, the slicers stopped
  localparam real H0 = 25.0;                   // main cursor in thr_dac steps
  localparam real SPAN = 1.5;                  // half width of the triangle in UI

  logic ck2 = 0, rst_n = 1, idle_req = 0, reg_write = 0;
  logic [3:0] ev = 0, od = 0, er = 0;
  logic [7:0] reg_addr = 0;
  logic [15:0] reg_wdata = 0;
  logic [1:0] pi_q;
  logic [15:0] pi_w, word, reg_rdata;
  logic [5:0] thr_code;
  logic word_clk, locked, flag_no_transitions, flag_level_rail, flag_no_lock;
  rx_logic dut (.*);
  always #250 ck2 = ~ck2;

  // bus code and threshold at every ck2 edge, the code unwrapped
  int code_at [0:40000];
  int threshold_at [0:40000];
  int edges = 0, unwrapped = 0, last_code = 0;
  always @(ck2) begin
    int code;
    #1 code = 16 * pi_q + $countones(pi_w);
    unwrapped += ((code - last_code + 32) % 64 + 64) % 64 - 32;
    last_code = code;
    code_at[edges] = unwrapped;
    threshold_at[edges] = thr_code;
    edges++;
  end

  bit bits [0:120000];
  initial begin
    logic [30:0] state;
    state = 31'h1234567;
    for (int n = 0; n <= 120000; n++) begin
      bits[n] = state[30] ^ state[27];
      state = {state[29:0], bits[n]};
    end
  end

  function automatic real signal_at(real t);
    real bit_ps, x, sum;
    int n;
    bit_ps = UI * (1.0 - OFFSET);
    n = $rtoi((t - START_PS) / bit_ps);
    sum = 0.0;
    for (int m = n - 3; m <= n + 3; m++) begin
      x = (t - START_PS - m * bit_ps) / (SPAN * UI);
      if (x < 0.0) x = -x;
      if (m >= 0 && x < 1.0) sum += (bits[m] ? H0 : -H0) * (1.0 - x);
    end
    return sum;
  endfunction

  // The last ck2 period's samples, od[k] then ev[k], launched after the next rising edge. A
  // threshold word reaches the error slicer one word after it leaves rx_logic, so that its samples
  // come back in the word that adapt accounts it to, as in the lane model.
  always @(posedge ck2) begin
    logic [3:0] even, odd, error;
    real t, y;
    int edge_index;
    for (int i = 0; i < 8; i++) begin
      t = $realtime - 500.0 + i * UI;
      edge_index = $rtoi((t - LATENCY_PS) / 250.0);
      t += (edge_index >= 0 ? code_at[edge_index] : 0) * CODE_PS * CODE_EFFECT;
      y = signal_at(t);
      if (i % 2 == 0)
        odd[i/2] = y > 0.0;
      else begin
        even[i/2] = y > 0.0;
        edge_index = $rtoi(($realtime - 500.0 + i * UI - THRESHOLD_PS) / 250.0);
        error[i/2] = y > real'(edge_index >= 0 ? threshold_at[edge_index] : 32) - 0.5;
      end
    end
    #40 {ev, od, er} <= idle_req ? 12'd0 : {even, odd, error};
  end

"""
    + REGISTER_TASKS
    + """
  initial begin
    #10 rst_n = 0;
    #3000 rst_n = 1;
    repeat (4) @(posedge ck2);
    write(8'h00, 16'h0008);
    for (int w = 1; w <= RUN_WORDS; w++) begin
      @(posedge word_clk);
      if (w % 100 == 0)
        $display("word %0d %0d", w, dut.state);
    end
    repeat (IDLE_WORDS_VALUE) @(posedge word_clk) idle_req = 1;
    if (IDLE_WORDS_VALUE > 0) begin
      $display("idle %0d", dut.state);
      idle_req = 0;
      repeat (64) @(posedge word_clk);
    end
    write(8'h08, 16'h0000);
    repeat (1000) @(posedge word_clk);
    read("status", 8'h04);
    read("errors", 8'h08);
    read("flags", 8'h05);
    $finish(0);
  end
endmodule
""")


@pytest.mark.parametrize("offset", [0.0, 0.004, -0.004])
def test_rx_logic_locks_on_a_triangle_pulse(tmp_path, offset):
    # The bits come in half a UI away from code 0, and 0.4 % fast or slow, as in the model's lock row.
    modules = [path.stem for path in sorted(RTL.glob("*.sv"))]
    testbench = LOOP_TB.replace("OFFSET_VALUE", repr(offset)).replace("CODE_EFFECT_VALUE", "1.0") \
        .replace("RUN_WORDS", "1600").replace("IDLE_VALUE", "0")
    lines = simulate(tmp_path, testbench, modules)
    states = {int(line.split()[1]): int(line.split()[2]) for line in lines if line.startswith("word")}
    tracking_from = min(word for word, state in states.items() if state == 4)
    assert tracking_from <= 1000
    assert all(state == 4 for word, state in states.items() if word >= tracking_from)

    reads = dict(line.split() for line in lines if not line.startswith("word"))
    status = int(reads["status"])
    assert status & 7 == 4 and (status >> 3) & 1 and (status >> 5) & 1
    assert reads["errors"] == "0"                 # 16,000 bits checked after tracking began
    assert reads["flags"] == "0"


def test_rx_logic_raises_no_lock_when_the_loop_is_cut(tmp_path):
    # The code moves no sample, so the phase slips two codes a word and lock can never be right.
    modules = [path.stem for path in sorted(RTL.glob("*.sv"))]
    testbench = LOOP_TB.replace("OFFSET_VALUE", "0.004").replace("CODE_EFFECT_VALUE", "0.0") \
        .replace("RUN_WORDS", "4400").replace("IDLE_VALUE", "0")
    lines = simulate(tmp_path, testbench, modules)
    reads = dict(line.split() for line in lines if not line.startswith("word"))
    assert int(reads["status"]) & 7 != 4
    assert int(reads["flags"]) & 4


def test_rx_logic_wakes_after_a_microsecond_of_idle(tmp_path):
    # 1,000 words of idle at 0.4 % offset with the slicers stopped, then errors counted from
    # 64 words after the request drops, the specification's wake limit.
    modules = [path.stem for path in sorted(RTL.glob("*.sv"))]
    testbench = LOOP_TB.replace("OFFSET_VALUE", "0.004").replace("CODE_EFFECT_VALUE", "1.0") \
        .replace("RUN_WORDS", "1600").replace("IDLE_VALUE", "1000")
    lines = simulate(tmp_path, testbench, modules)
    reads = dict(line.split() for line in lines if not line.startswith("word"))
    assert reads["idle"] == "5"
    status = int(reads["status"])
    assert status & 7 == 4 and (status >> 5) & 1
    assert reads["errors"] == "0"
    assert reads["flags"] == "0"
