import argparse
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import converter  # noqa: E402

CASES = ROOT / "tests" / "cases" / "stress"

LEVEL = 0.9
TIME = numpy.linspace(0, 1e-6, 1001)


def pins(code, valid=True):
    bits = [numpy.full(len(TIME), 1.8 * ((code >> bit) & 1)) for bit in range(9, -1, -1)]
    return bits, numpy.full(len(TIME), 1.8 if valid else 0.0)


def test_ideal_code_known_points():
    assert converter.ideal_code(0.0) == 512
    assert converter.ideal_code(-0.8) == 0
    assert converter.ideal_code(0.8 - 1e-9) == 1023
    assert converter.ideal_code(0.4) == 768
    assert converter.ideal_code(-0.4) == 256


def test_ideal_code_saturates():
    assert converter.ideal_code(1.2) == 1023
    assert converter.ideal_code(-1.2) == 0


def test_inputs_sit_at_code_centres():
    for code in converter.CODES:
        assert converter.ideal_code(converter.input_volts(code)) == code
        assert converter.input_volts(code) == pytest.approx((code + 0.5) / 512 * 0.8 - 0.8)


def test_read_code_msb_first():
    bits, valid = pins(0b1000000001)
    assert converter.read_code(TIME, bits, valid, LEVEL, 0.1e-6, 0.9e-6) == 513
    bits, valid = pins(0b0000000010)
    assert converter.read_code(TIME, bits, valid, LEVEL, 0.1e-6, 0.9e-6) == 2


def test_read_code_needs_valid():
    bits, valid = pins(700, valid=False)
    with pytest.raises(ValueError):
        converter.read_code(TIME, bits, valid, LEVEL, 0.1e-6, 0.9e-6)


def test_read_code_refuses_a_changing_bit():
    bits, valid = pins(0)
    bits[9][500:] = 1.8
    with pytest.raises(ValueError):
        converter.read_code(TIME, bits, valid, LEVEL, 0.1e-6, 0.9e-6)


def test_read_code_refuses_an_empty_window():
    bits, valid = pins(5)
    with pytest.raises(ValueError):
        converter.read_code(TIME, bits, valid, LEVEL, 2e-6, 3e-6)


def test_stimulus_changes_input_mid_conversion():
    codes = [37, 573, 986]
    inputs, points = converter.stimulus(codes)
    assert inputs == [converter.input_volts(code) for code in codes]
    assert points[0] == (0.0, inputs[0])
    for conversion in range(1, len(inputs)):
        change = converter.opening(conversion) - 6 * converter.PERIOD
        assert converter.opening(conversion - 1) < change < converter.opening(conversion)
        assert (change + 20e-9, inputs[conversion]) in points
    assert [volts for _, volts in points][-1] == pytest.approx(inputs[-1])


def test_one_input_holds_from_the_start():
    inputs, points = converter.stimulus([573])
    assert points == [(0.0, converter.input_volts(573))]


def test_four_idle_periods_before_the_first_opening():
    first_edge = converter.CLOCK_DELAY
    assert converter.opening(0) == pytest.approx(first_edge + 4 * converter.PERIOD)
    assert converter.opening(1) - converter.opening(0) == pytest.approx(12 * converter.PERIOD)


def test_reset_ends_between_clock_edges():
    since_rise = (converter.release() - converter.CLOCK_DELAY) % converter.PERIOD
    assert since_rise == pytest.approx(0.75 * converter.PERIOD)


def test_synchroniser_opens_the_first_conversion():
    # two rises in reset, then the synchroniser's two, then the first P1
    rises = [converter.CLOCK_DELAY + index * converter.PERIOD for index in range(converter.IDLE_PERIODS + 1)]
    held = [rise for rise in rises if rise < converter.release()]
    assert len(held) == 2
    assert rises[len(held) + 2] == pytest.approx(converter.opening(0))


def test_chosen_codes_keep_their_order():
    assert converter.chosen_codes("986,37,573") == [986, 37, 573]
    assert converter.chosen_codes("450") == [450]


@pytest.mark.parametrize("text", ["38", "37,37", "37,,573", "37;573", "", "abc"])
def test_chosen_codes_refuse_others(text):
    with pytest.raises(argparse.ArgumentTypeError):
        converter.chosen_codes(text)


IDEAL = [37, 140, 243, 347, 450, 573, 676, 780, 883, 986]


def test_pure_offset():
    offset, gain = converter.offset_and_gain(IDEAL, [code + 3 for code in IDEAL])
    assert offset == pytest.approx(3)
    assert gain == pytest.approx(0, abs=1e-9)


def test_pure_gain():
    codes = [code + 0.004 * (code - 512) for code in IDEAL]
    offset, gain = converter.offset_and_gain(IDEAL, codes)
    assert offset == pytest.approx(0, abs=1e-9)
    assert gain == pytest.approx(4.096)


@pytest.mark.parametrize("sign", [1, -1])
def test_offset_and_gain_together(sign):
    codes = [code + sign * (-1.5 + 0.002 * (code - 512)) for code in [37, 573, 986]]
    offset, gain = converter.offset_and_gain([37, 573, 986], codes)
    assert offset == pytest.approx(sign * -1.5)
    assert gain == pytest.approx(sign * 2.048)


def test_offset_is_read_at_mid_scale():
    codes = [code + 1 + 0.002 * code for code in IDEAL]
    offset, gain = converter.offset_and_gain(IDEAL, codes)
    assert offset == pytest.approx(2.024)
    assert gain == pytest.approx(2.048)


@pytest.mark.parametrize("ideal, codes", [
    ([37, 573, 986], [37, 573]),
    ([37, 573, 986], [37, float("nan"), 986]),
    ([573], [574]),
    ([573, 573], [574, 575]),
    ([], []),
])
def test_offset_and_gain_refuse_bad_input(ideal, codes):
    with pytest.raises(ValueError):
        converter.offset_and_gain(ideal, codes)


def test_columns_checks_the_shape(tmp_path):
    data = tmp_path / "wave.dat"
    numpy.savetxt(data, numpy.column_stack([TIME, TIME * 2, TIME, TIME * 3]))
    time, waves = converter.columns(data, 2)
    assert waves[1][10] == pytest.approx(3 * TIME[10])
    with pytest.raises(ValueError):
        converter.columns(data, 3)


def test_columns_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        converter.columns(tmp_path / "none.dat", 2)


def test_supply_figures_parsed():
    found = converter.figures("analog_current = -2.7e-05\nnoise\nrefp_current = 1e-06\n")
    assert found == {"analog_current": -2.7e-05, "refp_current": 1e-06}


def test_reset_offset_parsed():
    found = converter.figures("reset_offset = -3.34e-03\nanalog_current = -2.7e-05\n")
    assert found == {"reset_offset": -3.34e-03, "analog_current": -2.7e-05}


def test_measure_lines_of_the_deck_parse():
    """The log of a deck made by the bench holds meas's own lines beside the echoed figures."""
    deck = converter.deck("header.spice", "netlist.spice", 1.8, 1.8, converter.stimulus([37])[1], 1, "c.dat", {}, "")
    measured = {line.split()[2] for line in deck.splitlines() if line.startswith("meas tran ")}
    log = "".join(f"{name}        =  -2.708220e-05 from=  3.066667e-06 to=  3.407080e-06\n" for name in measured)
    echoed = {name: float(index) for index, name in enumerate(converter.MEASURES)}
    log += "".join(f"{name} = {value}\n" for name, value in echoed.items())
    assert converter.figures(log) == echoed


def test_garbled_supply_figure_fails():
    with pytest.raises(ValueError):
        converter.figures("analog_current = failed\n")


PAIRS = {("a", "b"): "x1 d-s", ("b", "c"): "x2 g-b", ("0", "c"): "x3 d-b"}


def test_worst_pair_known_answer():
    log = "pair_0 = 1.2\npair_1 = 3.0\npair_2 = 0.5\n"
    assert converter.worst_pair(log, PAIRS) == (3.0, "x2 g-b")


def test_worst_pair_reads_measure_lines():
    log = "pair_0              =  1.9e+00 at=  1.7e-06\npair_1              =  2.1e+00 at=  1.8e-06\npair_2 = 0.5\n"
    assert converter.worst_pair(log, PAIRS) == (2.1, "x2 g-b")


def test_worst_pair_in_both_orders():
    assert converter.worst_pair("pair_0 = 2.5\npair_1 = 1.0\npair_2 = 0.1\n", PAIRS) == (2.5, "x1 d-s")
    assert converter.worst_pair("pair_2 = 2.5\npair_1 = 1.0\npair_0 = 0.1\n", PAIRS) == (2.5, "x3 d-b")


def test_worst_pair_missing_value_fails():
    with pytest.raises(ValueError):
        converter.worst_pair("pair_0 = 2.5\npair_2 = 0.1\n", PAIRS)


def test_worst_pair_garbled_value_fails():
    with pytest.raises(ValueError):
        converter.worst_pair("pair_0 = 2.5\npair_1 = \npair_2 = 0.1\n", PAIRS)


def test_every_mosfet_of_the_macro_has_its_pairs(tmp_path):
    pairs = macro_pairs(tmp_path)
    assert len(pairs) > 1000
    assert all(first != second for first, second in pairs)
    assert any("xdut.xmdac.xarray.xsw.xina.xmng1" in where for where in pairs.values())
    assert ("0", "xctrl.xbuf_samp.a_27_47#") in pairs


def macro_pairs(folder):
    """Device pairs of the whole macro on its schematics."""
    leaves = [path for path in sorted((ROOT / "cells").glob("*.spice")) if path.stem not in ("mdac", "burcyc")]
    buffer = ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\nX0 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8\n.ends\n"
    cells = folder / "cells.spice"
    cells.write_text("* cells\n" + "\n".join(path.read_text() for path in leaves) + buffer)
    return converter.stressed_pairs(cells)


def well_nodes():
    lines = (ROOT / "benches/burcyc_wells.spice").read_text().splitlines()
    return {node for line in lines if line.startswith("xwells_") for node in line.split()[1:3]}


def test_wells_sit_on_every_bootstrapped_switch_of_the_extraction():
    nodes = well_nodes() | {"vdda", "0"}
    assert len(nodes) == 2 * 26 + 2
    assert "xdut.xmdac.xarray_xsw_xina_well" in nodes
    assert "xdut.xmdac.xarray_xexchange_xcop_top" in nodes
    assert ".subckt wells well top vdda vss" in converter.well_lines(nodes)


def test_wells_on_a_missing_node_fail():
    with pytest.raises(ValueError, match="xdzb_top of xwells_xdzb"):
        converter.well_lines(well_nodes() - {"xdut.xmdac.xarray_xsw_xdzb_top"})


def test_wells_on_the_schematic_fail(tmp_path):
    with pytest.raises(ValueError, match="not nodes"):
        converter.well_lines({node for pair in macro_pairs(tmp_path) for node in pair})


def test_wells_includes_are_the_generators(tmp_path):
    (tmp_path / "benches").mkdir()
    subprocess.run([sys.executable, str(ROOT / "scripts/wells.py"), "--root", str(tmp_path)], check=True)
    for path in (tmp_path / "benches").iterdir():
        assert path.read_text() == (ROOT / "benches" / path.name).read_text()
    assert len(list((tmp_path / "benches").iterdir())) == 2


FLAT = [CASES / "flat_levels.spice"]


def test_flat_extraction_gives_flat_names():
    pairs = converter.stressed_pairs(CASES / "flat_extracted.spice", FLAT)
    assert pairs[("0", "xdut.xgate.a_n120_40#")] == "xdut.xgate.x0 d-s"
    assert pairs[("xdut.xgate.a_n120_40#", "xdut.xgate.x1_n")] == "xdut.xgate.x2 d-g"
    assert pairs[("vinp", "xdut.xgate.x1_n")] == "xdut.xgate.x4 d-g"
    assert pairs[("dh", "vdda")] == "xdut.xgate.x5 d-b"
    assert not any("xctrl" in where for where in pairs.values())
    assert len(pairs) == 17


def test_first_of_two_definitions_counts(tmp_path):
    netlist = tmp_path / "cells.spice"
    later = (CASES / "flat_extracted.spice").read_text().replace("X5 out a_n120_40# in vdda", "X5 out vss in vdda")
    netlist.write_text((CASES / "flat_extracted.spice").read_text() + later)
    assert converter.stressed_pairs(netlist, FLAT) == converter.stressed_pairs(CASES / "flat_extracted.spice", FLAT)


def test_missing_level_fails(tmp_path):
    with pytest.raises(converter.stress.StressError, match="burcyc"):
        converter.stressed_pairs(CASES / "flat_extracted.spice", [])


# stand-ins that take Magic's device parameters, a resistor of 100 kohm / w from drain to source
STAND_INS = """
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
rchannel d s {100k / w}
rgate g s 1g
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
rchannel d s {100k / w}
rgate g s 1g
.ends
"""


def flat_run(folder, pairs):
    """Runs the flat fixture under ngspice with the converter's own save and measure lines."""
    saved = " ".join(converter.probe(node) for node in sorted({node for pair in pairs for node in pair} - {"0"}))
    deck = f"""flat extraction with the converter's measures
{STAND_INS}
.include {CASES / "flat_extracted.spice"}
.include {CASES / "flat_levels.spice"}
vdda vdda 0 1.8
vddd vddd 0 1.8
vrst rst_n 0 0
vin vinp 0 0.5
vclk clk 0 pulse(0 1.8 10n 10n 10n 20n 80n)
{converter.TOP}
{converter.LOGIC}
.control
set num_threads=1
save {saved}
tran 1n 100n
{converter.stress_lines(pairs, 0, 100e-9)}
.endc
.end
"""
    (folder / "flat.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "flat.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def test_ngspice_measures_flat_nodes(tmp_path):
    pairs = converter.stressed_pairs(CASES / "flat_extracted.spice", FLAT)
    values = dict(zip(pairs, converter.pair_values(flat_run(tmp_path, pairs), len(pairs))))
    assert values[("0", "xdut.xgate.a_n120_40#")] == pytest.approx(1.2, abs=0.01)
    assert values[("vdda", "xdut.xgate.x1_n")] == pytest.approx(0.6, abs=0.01)
    assert values[("0", "clk")] == pytest.approx(1.8, abs=0.01)
    assert converter.worst_pair(flat_run(tmp_path, pairs), pairs)[0] == pytest.approx(1.8, abs=0.01)


def test_ngspice_run_missing_a_node_fails(tmp_path):
    pairs = converter.stressed_pairs(CASES / "flat_extracted.spice", FLAT)
    broken = {("0", "xdut.xgate.a_n120_40#"): "x0 d-s", ("0", "xdut.xgate.a_n999_40#"): "none d-s", **pairs}
    with pytest.raises(ValueError, match="1 of 18"):
        converter.pair_values(flat_run(tmp_path, broken), len(broken))


def test_clock_duty_between_edge_midpoints():
    line = converter.clock(1.8, 0.45)
    words = line.removeprefix("pulse(").removesuffix(")").split()
    width = float(words[5])
    assert width + 2e-9 == pytest.approx(0.45 * converter.PERIOD, rel=1e-5)
    wider = converter.clock(1.8, 0.55).removeprefix("pulse(").removesuffix(")").split()
    assert float(wider[5]) > width
    assert float(words[6]) == pytest.approx(converter.PERIOD, rel=1e-5)


def test_clock_duty_out_of_range_fails():
    with pytest.raises(ValueError):
        converter.clock(1.8, 5.0)


def test_input_common_mode_moves_both_inputs():
    points = [(0.0, 0.4)]
    assert converter.pwl(points, 1, 0.80) == "0.000n 1.000000"
    assert converter.pwl(points, -1, 0.80) == "0.000n 0.600000"
    assert converter.pwl(points, 1, 0.90) == "0.000n 1.100000"


def test_garbled_duty_is_refused():
    with pytest.raises(SystemExit):
        converter.main(["--duty", "half"])
