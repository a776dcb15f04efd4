import math
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic_smoke  # noqa: E402

VREF = 0.8
DIGITS = 11
PERIODS = 12
# idle periods between a release clear of a clk edge and the first P1
SYNC_PERIODS = 2
SMOKE_INPUTS = [0.3137, -0.5021, 0.7123]

# the logic's pins and clock, shared by the testbenches
SIGNALS = """  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic dh = 1'b0;
  logic dl = 1'b1;
  logic samp, conv, exchange, valid;
  logic [9:0] code;
"""
DUT = """  burcyc_ctrl dut (.clk, .rst_n, .dh, .dl, .samp, .conv, .exchange, .code, .valid);

  always #50 clk = ~clk;
"""

TESTBENCH = """
module ctrl_tb;
""" + SIGNALS + """
  logic [1:0] decisions [0:65535];
  integer periods, reset_at, log, n;
  string decision_file, log_file;

""" + DUT + """
  initial begin
    if (!$value$plusargs("decisions=%s", decision_file) ||
        !$value$plusargs("periods=%d", periods) ||
        !$value$plusargs("log=%s", log_file))
      $fatal(1, "plusargs missing");
    if (!$value$plusargs("reset_at=%d", reset_at))
      reset_at = -1;
    $readmemb(decision_file, decisions);
    log = $fopen(log_file, "w");

    // reset asserted with no clock edge yet
    #1 rst_n = 1'b0;
    #1 $fdisplay(log, "reset %b %b %b %b %b", samp, conv, exchange, valid, code);
    repeat (2) @(posedge clk);
    $fdisplay(log, "held %b %b %b %b %b", samp, conv, exchange, valid, code);
    #70 rst_n = 1'b1;

    // decisions change in mid period, as the comparators' latches do
    for (n = 0; n < periods; n = n + 1) begin
      @(posedge clk);
      #20 {dh, dl} = decisions[n];
      $fdisplay(log, "%0d %b %b %b %b %b", n, samp, conv, exchange, valid, code);
      if (n == reset_at) begin
        #10 rst_n = 1'b0;
        #1 $fdisplay(log, "reset %b %b %b %b %b", samp, conv, exchange, valid, code);
      end
      if (n == reset_at + 1)
        #40 rst_n = 1'b1;
    end
    $fclose(log);
    $finish;
  end
endmodule
"""

# flop of the synthesised netlist
FLOP = """
`timescale 1ns/1ps

package draw;
  integer seed = 1;
endpackage

// A reset released within 1.5 ns of a clk rise (recovery or removal time, with some skew between
// the reset and clock trees) leaves the flop in reset or clocked, drawn at random. Q follows 2 ns
// after the edge, so that a reset released by another flop lies outside that window.
module recovery_flop (input C, input R, input D, output logic Q);
  realtime rise = -1e6;
  realtime released = -1e6;
  logic sampled;

  always @(negedge R) Q <= 1'b0;

  always @(posedge C) begin
    rise = $realtime;
    sampled = D;
    if (R && ($realtime - released >= 1.5 || $dist_uniform(draw::seed, 0, 1)))
      Q <= #2 D;
  end

  always @(posedge R) begin
    released = $realtime;
    if ($realtime - rise < 1.5 && $dist_uniform(draw::seed, 0, 1))
      Q <= #2 sampled;
  end
endmodule
"""

RELEASE_BENCH = """
module release_tb;
""" + SIGNALS + """
  logic [1:0] decisions [0:11];
  integer offset, trials, trial, since, n, log;
  string decision_file, log_file;

""" + DUT + """
  initial begin
    if (!$value$plusargs("decisions=%s", decision_file) ||
        !$value$plusargs("offset=%d", offset) ||
        !$value$plusargs("trials=%d", trials) ||
        !$value$plusargs("seed=%d", draw::seed) ||
        !$value$plusargs("log=%s", log_file))
      $fatal(1, "plusargs missing");
    $readmemb(decision_file, decisions);
    log = $fopen(log_file, "w");

    for (trial = 0; trial < trials; trial = trial + 1) begin
      #1 rst_n = 1'b0;
      repeat (2) @(posedge clk);
      rst_n <= #(100 + offset) 1'b1;

      // the digits follow the last sample, as the mdac's residue does
      since = 12;
      for (n = 0; n < 18; n = n + 1) begin
        @(posedge clk);
        #20 since = samp ? 0 : since + 1;
        {dh, dl} = since < 12 ? decisions[since] : 2'b01;
        $fdisplay(log, "%0d %0d %b %b %b %b %b", trial, n, samp, conv, exchange, valid, code);
      end
    end
    $fclose(log);
    $finish;
  end
endmodule
"""

ENCODING = {1: "11", 0: "01", -1: "00"}


def ideal_digits(vin):
    residue = vin
    digits = []
    for _ in range(DIGITS):
        if residue > VREF / 4:
            digit = 1
        elif residue < -VREF / 4:
            digit = -1
        else:
            digit = 0
        digits.append(digit)
        residue = 2 * residue - digit * VREF
    return digits


def redundant_code(digits):
    total = sum(digit * 2 ** (DIGITS - position) for position, digit in enumerate(digits, 1))
    return (total + 2048) >> 2


def ideal_code(vin):
    return min(1023, max(0, math.floor((vin / VREF + 1) * 512)))


def conversion_decisions(digits, first):
    """One conversion's twelve decisions: the one made in P1, then d1 to d11."""
    return [first] + list(digits)


@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    folder = tmp_path_factory.mktemp("icarus")
    (folder / "ctrl_tb.sv").write_text(TESTBENCH)
    binary = folder / "ctrl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                    str(ROOT / "rtl" / "burcyc_ctrl.sv"), str(folder / "ctrl_tb.sv")],
                   check=True)
    return binary


@pytest.fixture(scope="module")
def gate_level(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gates")
    (folder / "flop.sv").write_text(FLOP)
    (folder / "release_tb.sv").write_text(RELEASE_BENCH)
    script = ("read_slang rtl/burcyc_ctrl.sv; synth -top burcyc_ctrl; dffunmap; "
              f"chtype -map $_DFF_PN0_ recovery_flop; write_verilog -noattr {folder / 'netlist.v'}")
    subprocess.run(["yosys", "-q", "-p", script], cwd=ROOT, check=True)
    binary = folder / "release_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] +
                   [str(folder / name) for name in ("flop.sv", "netlist.v", "release_tb.sv")], check=True)
    return binary


def simulate(binary, folder, decisions, reset_at=None):
    decision_file = folder / "decisions.mem"
    decision_file.write_text("".join(ENCODING[decision] + "\n" for decision in decisions))
    log_file = folder / "ctrl.log"
    arguments = ["vvp", "-n", str(binary), f"+decisions={decision_file}",
                 f"+periods={len(decisions)}", f"+log={log_file}"]
    if reset_at is not None:
        arguments.append(f"+reset_at={reset_at}")
    subprocess.run(arguments, check=True, capture_output=True)

    records = {"reset": [], "held": [], "periods": []}
    for line in log_file.read_text().splitlines():
        label, *fields = line.split()
        if label in ("reset", "held"):
            records[label].append(fields)
        else:
            samp, conv, exchange, valid, code = fields
            records["periods"].append((int(label), int(samp), int(conv), int(exchange), int(valid),
                                       int(code, 2)))
    return records


def expected_periods(decisions, starts, idle=()):
    """Outputs in each period, from the conversion starts and the decisions."""
    expected = []
    code = 0
    for period in range(len(decisions)):
        begun = [start for start in starts if start <= period]
        if not begun or period in idle:
            code = 0
            expected.append((period, 0, 0, 0, 0, 0))
            continue
        phase = (period - begun[-1]) % PERIODS
        valid = int(phase == 0 and period - begun[-1] >= PERIODS)
        if valid:
            code = redundant_code(decisions[period - DIGITS:period])
        expected.append((period, int(phase == 0), int(phase != 0), int(phase == 1), valid, code))
    return expected


def test_model_known_answers():
    assert ideal_digits(0.3137) == [1, 0, -1, 0, 1, -1, 0, 0, 1, 0, -1]
    assert [redundant_code(ideal_digits(vin)) for vin in SMOKE_INPUTS] == [712, 190, 967]
    assert [ideal_code(vin) for vin in SMOKE_INPUTS] == [712, 190, 967]
    assert ideal_code(0.0) == 512
    assert ideal_code(-0.85) == 0
    assert ideal_code(0.85) == 1023
    assert redundant_code([1] * DIGITS) == 1023
    assert redundant_code([-1] * DIGITS) == 0
    assert redundant_code([0, 1] + [0] * 9) == 640


def test_random_inputs(simulator, tmp_path):
    generator = random.Random(1203)
    inputs = [generator.uniform(-0.9, 0.9) for _ in range(300)]
    inputs += [-0.8, -0.7999, -0.2001, 0.0001, 0.1999, 0.2001, 0.7999, 0.8]
    decisions = [0] * SYNC_PERIODS
    for vin in inputs:
        decisions += conversion_decisions(ideal_digits(vin), generator.choice([-1, 0, 1]))
    decisions.append(0)

    records = simulate(simulator, tmp_path, decisions)
    assert records["periods"] == expected_periods(decisions, [SYNC_PERIODS])

    codes = [code for *_, valid, code in records["periods"] if valid]
    assert len(codes) == len(inputs)
    for vin, code in zip(inputs, codes):
        assert code == redundant_code(ideal_digits(vin))
        assert abs(code - ideal_code(vin)) <= 1, vin


def test_digit_weights(simulator, tmp_path):
    cases = [(position, sign) for position in range(1, DIGITS + 1) for sign in (1, -1)]
    decisions = [0] * SYNC_PERIODS
    for position, sign in cases:
        digits = [0] * DIGITS
        digits[position - 1] = sign
        decisions += conversion_decisions(digits, -sign)
    decisions.append(0)

    records = simulate(simulator, tmp_path, decisions)
    codes = [code for *_, valid, code in records["periods"] if valid]
    assert codes == [(2048 + sign * 2 ** (DIGITS - position)) >> 2 for position, sign in cases]
    assert codes[:2] == [768, 256]
    assert codes[-2:] == [512, 511]


def test_reset(simulator, tmp_path):
    generator = random.Random(77)
    inputs = [generator.uniform(-0.8, 0.8) for _ in range(4)]
    decisions = [0] * SYNC_PERIODS
    for vin in inputs:
        decisions += conversion_decisions(ideal_digits(vin), 1)
    decisions.append(0)

    # reset in P6 of the second conversion, so that its digits are lost
    reset_at = SYNC_PERIODS + PERIODS + 5
    records = simulate(simulator, tmp_path, decisions, reset_at=reset_at)

    assert records["reset"] == [["0", "0", "0", "0", "0000000000"]] * 2
    assert records["held"] == [["0", "0", "0", "0", "0000000000"]]
    periods = records["periods"]
    restart = reset_at + 2 + SYNC_PERIODS
    idle = list(range(reset_at + 1, restart))
    assert [periods[period] for period in idle] == [(period, 0, 0, 0, 0, 0) for period in idle]

    assert periods == expected_periods(decisions, [SYNC_PERIODS, restart], idle=idle)
    assert periods[restart][1] == 1

    codes = [code for *_, valid, code in periods if valid]
    assert codes[0] == redundant_code(ideal_digits(inputs[0]))
    assert len(codes) == 3


@pytest.mark.parametrize("offset", [-1, 1])
def test_release_near_clock_rise(gate_level, tmp_path, offset):
    vin = 0.3137
    decisions = conversion_decisions(ideal_digits(vin), -1)
    (tmp_path / "decisions.mem").write_text("".join(ENCODING[decision] + "\n" for decision in decisions))
    log = tmp_path / "release.log"
    subprocess.run(["vvp", "-n", str(gate_level), f"+decisions={tmp_path / 'decisions.mem'}",
                    f"+offset={offset}", "+trials=12", "+seed=5", f"+log={log}"], check=True, capture_output=True)

    trials = {}
    for line in log.read_text().splitlines():
        trial, period, samp, conv, exchange, valid, code = line.split()
        trials.setdefault(trial, []).append((int(period), int(samp), int(conv), int(exchange), int(valid),
                                             int(code, 2)))
    assert len(trials) == 12

    # the edge next to the release is period 0, so the first P1 is period 2 or 3
    openings = []
    for periods in trials.values():
        first = next(period for period, samp, *_ in periods if samp)
        assert periods[:first + PERIODS + 1] == expected_periods([0] * first + decisions + [0], [first])
        assert periods[first + PERIODS][-1] == ideal_code(vin)
        openings.append(first)
    assert set(openings) == {SYNC_PERIODS, SYNC_PERIODS + 1}


def test_synthesis():
    result = subprocess.run(
        ["yosys", "-q", "-p", "read_slang rtl/burcyc_ctrl.sv; synth -top burcyc_ctrl; tee -o /dev/stdout stat"],
        cwd=ROOT, capture_output=True, text=True, check=True)
    flops = sum(int(count) for count in re.findall(r"(\d+)\s+\$_DFFE?_PN0P?_", result.stdout))
    cells = int(re.search(r"(\d+) cells", result.stdout).group(1))
    assert flops == 31
    assert 40 < cells < 150


def test_figures_known_answer():
    log = "\n".join(["noise = line = here", "code_1 = 712", "code_2 = 190", "code_3 = 967",
                     "expected_1 = 712", "expected_2 = 190", "expected_3 = 967",
                     "valid_pulses = 3"])
    figures = logic_smoke.parse_figures(log)
    assert figures["code_2"] == 190
    assert logic_smoke.failures(figures) == []


def test_figures_mismatch_and_garbage():
    figures = logic_smoke.parse_figures(
        "code_1 = 712\nexpected_1 = 712\ncode_2 = 191\nexpected_2 = 190\n"
        "code_3 = garbled\nexpected_3 = 967\nvalid_pulses = 2\n")
    problems = logic_smoke.failures(figures)
    assert len(problems) == 3
    assert "conversion 2" in problems[0]
    assert "conversion 3" in problems[1]
    assert len(logic_smoke.failures(logic_smoke.parse_figures(""))) == 4


def test_smoke_missing_library(tmp_path):
    shutil.copytree(ROOT / "benches", tmp_path / "benches")
    with pytest.raises(FileNotFoundError):
        logic_smoke.run("tt", tmp_path / "run", tmp_path)


def test_smoke_garbled_library(tmp_path):
    shutil.copytree(ROOT / "benches", tmp_path / "benches")
    library = tmp_path / "build" / "cosim" / "burcyc_ctrl_cosim.so"
    library.parent.mkdir(parents=True)
    library.write_bytes((ROOT / "build" / "cosim" / "burcyc_ctrl_cosim.so").read_bytes()[:4096])
    with pytest.raises(RuntimeError):
        logic_smoke.run("tt", tmp_path / "run", tmp_path)


def test_smoke_ngspice(tmp_path):
    figures = logic_smoke.run("tt", tmp_path)
    assert logic_smoke.failures(figures) == []
    expected = [figures[f"expected_{index}"] for index in range(1, 4)]
    assert expected == [redundant_code(ideal_digits(vin)) for vin in SMOKE_INPUTS]
