import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import converter  # noqa: E402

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
    inputs, points = converter.stimulus()
    assert len(inputs) == len(converter.CODES) + 1
    for conversion in range(1, len(inputs)):
        change = converter.opening(conversion) - 6 * converter.PERIOD
        assert converter.opening(conversion - 1) < change < converter.opening(conversion)
    assert [volts for _, volts in points][-1] == pytest.approx(inputs[-1])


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


def test_every_mosfet_of_the_macro_has_its_pairs():
    pairs = converter.stressed_pairs()
    assert len(pairs) > 500
    assert all(first != second for first, second in pairs)
    assert any("xmdac.xsw.xina.xmng1" in where for where in pairs.values())
