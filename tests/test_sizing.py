import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sizing import gmid, sweep  # noqa: E402

CASES = ROOT / "tests" / "cases" / "sizing"

# square law, where gm/ID = a / (vgs + c) gives ID/W = k (gm/ID)^-a exactly
EXPONENT = 2.0
OFFSET = EXPONENT / 30
MODULATION = 0.2
VGS = np.round(np.arange(0.0, 1.8001, 0.005), 6)


def density_scale(length, vds, vsb, scale=1.0):
    return scale * 1e-6 / length * (1 + MODULATION * vds) * (1 - 0.5 * vsb)


def synthetic_columns(scale=1.0, lengths=(0.5, 1.0), vds_grid=(0.1, 0.5, 1.0),
                      vsb_grid=(0.0, 0.2)):
    gm_id = EXPONENT / (VGS + OFFSET)
    blocks = {name: [] for name in sweep.COLUMNS}
    for length in lengths:
        for vsb in vsb_grid:
            for vds in vds_grid:
                density = density_scale(length, vds, vsb, scale) * gm_id ** -EXPONENT
                values = {
                    "l": np.full(VGS.size, length),
                    "vsb": np.full(VGS.size, vsb),
                    "vds": np.full(VGS.size, vds),
                    "vgs": VGS,
                    "id_w": density,
                    "gm_w": gm_id * density,
                    "gds_w": MODULATION * density / (1 + MODULATION * vds),
                    "gm_id": gm_id,
                    "vth": np.full(VGS.size, 0.5 + 0.1 * vsb),
                    "vdsat": 2 / gm_id,
                }
                for name in sweep.COLUMNS:
                    blocks[name].append(values[name])
    return {name: np.concatenate(parts) for name, parts in blocks.items()}


def synthetic_table(kind="n", **options):
    return gmid.Table(kind, 27.0, synthetic_columns(**options))


def device(**fields):
    base = {"name": "m1", "type": "n", "length": 0.5, "current": 10e-6, "gm": None,
            "gm_id": 10.0, "min_area": 0.0, "vds": 0.2, "vsb": 0.05, "corner": "tt"}
    base.update(fields)
    return base


def exact_width(current, target, length, vds, vsb, scale=1.0):
    return current / (density_scale(length, vds, vsb, scale) * target ** -EXPONENT)


# known answers

def test_width_matches_closed_form_between_grid_points():
    sized = gmid.size_device(synthetic_table(), device())
    expected = exact_width(10e-6, 10.0, 0.5, 0.2, 0.05)
    assert sized["exact_width"] == pytest.approx(expected, rel=0.01)
    assert expected <= sized["width"] < expected + gmid.WIDTH_GRID + 1e-9
    assert sized["gm"] == pytest.approx(100e-6, rel=0.01)


def test_gm_target_sets_gm_id_and_area_floor_wins():
    table = synthetic_table()
    by_gm = gmid.size_device(table, device(gm=150e-6, gm_id=None, vds=0.5, vsb=0.0))
    assert by_gm["exact_width"] == pytest.approx(exact_width(10e-6, 15.0, 0.5, 0.5, 0.0), rel=0.01)
    assert by_gm["gm"] >= 150e-6 * 0.999

    floor = gmid.size_device(table, device(length=1.0, gm_id=5.0, min_area=800.0))
    assert floor["width"] == pytest.approx(800.0)
    assert floor["gm_id"] > 5.0


def test_operating_point_gain_vdsat_and_vgs():
    point = gmid.size_device(synthetic_table(), device(gm_id=8.0, vds=0.5, vsb=0.0))
    assert point["gain"] == pytest.approx(point["gm_id"] * (1 + MODULATION * 0.5) / MODULATION,
                                          rel=0.01)
    assert point["vdsat"] == pytest.approx(2 / point["gm_id"], rel=0.01)
    assert point["vgs"] == pytest.approx(EXPONENT / point["gm_id"] - OFFSET, abs=2e-3)


def test_pfet_table_sizes_like_nfet():
    n_width = gmid.size_device(synthetic_table("n"), device())["width"]
    p_width = gmid.size_device(synthetic_table("p"), device(type="p"))["width"]
    assert p_width == pytest.approx(n_width)


def test_last_crossing_is_taken_on_a_hump():
    gm_id = EXPONENT / (VGS + OFFSET) + 6 * np.exp(-((VGS - 0.3) / 0.05) ** 2)
    log_density = np.concatenate([[0.0], np.cumsum((gm_id[1:] + gm_id[:-1]) / 2 * np.diff(VGS))])
    density = 1e-9 * np.exp(log_density)
    columns = {"id_w": density, "gm_w": gm_id * density, "gds_w": 0.1 * density,
               "gm_id": gm_id, "vth": np.full(VGS.size, 0.5), "vdsat": 2 / gm_id}
    point = gmid.Curve(VGS, columns).at_gm_id(9.0)
    assert point["crossings"] == 2
    assert point["gm_id"] == pytest.approx(9.0, rel=1e-3)
    assert point["vgs"] > 0.3


def test_round_width():
    assert gmid.round_width(1.231) == pytest.approx(1.24)
    assert gmid.round_width(1.23) == pytest.approx(1.23)
    assert gmid.round_width(0.1) == pytest.approx(gmid.MIN_WIDTH)


def test_csv_table_loads():
    table = gmid.load_table(CASES / "square_law.csv", kind="n", temperature=27.0)
    point = table.lookup(0.5, 0.6, 0.0, gm_id=10.0)
    assert point["id_w"] == pytest.approx(2e-6 * 10.0 ** -EXPONENT, rel=0.01)


# factor-of-two errors

def test_doubled_density_halves_width():
    single = gmid.size_device(synthetic_table(), device())["exact_width"]
    double = gmid.size_device(synthetic_table(scale=2.0), device())["exact_width"]
    assert double / single == pytest.approx(0.5, rel=0.01)


def test_density_doubled_alone_is_caught():
    columns = synthetic_columns()
    columns["id_w"] = columns["id_w"] * 2
    with pytest.raises(gmid.SizingError, match="gm_id disagrees"):
        gmid.Table("n", 27.0, columns)


def test_gm_id_doubled_with_gm_is_caught():
    columns = synthetic_columns()
    columns["gm_id"] = columns["gm_id"] * 2
    columns["gm_w"] = columns["gm_w"] * 2
    with pytest.raises(gmid.SizingError):
        gmid.Table("n", 27.0, columns)


def test_microamp_unit_is_caught():
    columns = synthetic_columns()
    columns["id_w"] = columns["id_w"] * 1e6
    columns["gm_w"] = columns["gm_w"] * 1e6
    columns["gds_w"] = columns["gds_w"] * 1e6
    with pytest.raises(gmid.SizingError, match="unit"):
        gmid.Table("n", 27.0, columns)


def test_gm_id_above_thermal_limit_is_caught():
    with pytest.raises(gmid.SizingError, match="q/kT"):
        gmid.Table("n", 300.0, synthetic_columns())


# garbled input

def test_missing_column_raises():
    with pytest.raises(gmid.SizingError, match="vdsat"):
        gmid.load_table(CASES / "missing_vdsat.csv", kind="n", temperature=27.0)


def test_nan_raises():
    with pytest.raises(gmid.SizingError, match="NaN"):
        gmid.load_table(CASES / "nan_density.csv", kind="n", temperature=27.0)


def test_strong_inversion_bump_raises():
    with pytest.raises(gmid.SizingError, match="monotonic"):
        gmid.load_table(CASES / "gm_id_bump.csv", kind="n", temperature=27.0)


def test_weak_inversion_bump_raises():
    columns = synthetic_columns()
    bump = (columns["vgs"] > 0.1) & (columns["vgs"] < 0.13)
    columns["gm_id"][bump] *= 1.3
    columns["gm_w"][bump] *= 1.3
    with pytest.raises(gmid.SizingError, match="ln"):
        gmid.Table("n", 27.0, columns)


def test_shuffled_vgs_raises():
    columns = synthetic_columns()
    columns["id_w"][100], columns["id_w"][101] = columns["id_w"][101], columns["id_w"][100]
    columns["gm_w"][100], columns["gm_w"][101] = columns["gm_w"][101], columns["gm_w"][100]
    columns["gm_id"][100], columns["gm_id"][101] = columns["gm_id"][101], columns["gm_id"][100]
    with pytest.raises(gmid.SizingError):
        gmid.Table("n", 27.0, columns)


def test_missing_table_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        gmid.load_table(tmp_path / "absent.npz")
    with pytest.raises(FileNotFoundError):
        gmid.load_tables(tmp_path, ["tt"])


def test_csv_table_without_type_raises():
    with pytest.raises(gmid.SizingError):
        gmid.load_table(CASES / "square_law.csv")


def test_unswept_length_and_range_raise():
    table = synthetic_table()
    with pytest.raises(gmid.SizingError, match="not swept"):
        gmid.size_device(table, device(length=0.35))
    with pytest.raises(gmid.SizingError, match="outside"):
        gmid.size_device(table, device(vds=1.5))
    with pytest.raises(gmid.SizingError, match="outside"):
        gmid.size_device(table, device(gm_id=45.0))


def test_device_table_rows(tmp_path):
    header = ",".join(gmid.DEVICE_COLUMNS)
    good = tmp_path / "good.csv"
    good.write_text(header + "\nm1,n,0.5,5,85,,17,1.2,0.2,tt\n")
    row = gmid.read_devices(good)[0]
    assert row["current"] == pytest.approx(5e-6)
    assert row["gm"] == pytest.approx(85e-6)

    both = tmp_path / "both.csv"
    both.write_text(header + "\nm1,n,0.5,5,85,17,,1.2,0.2,tt\n")
    neither = tmp_path / "neither.csv"
    neither.write_text(header + "\nm1,n,0.5,5,,,,1.2,0.2,tt\n")
    for path in (both, neither):
        with pytest.raises(gmid.SizingError, match="exactly one"):
            gmid.read_devices(path)
    with pytest.raises(FileNotFoundError):
        gmid.read_devices(tmp_path / "absent.csv")


def test_project_device_table_reads():
    names = [row["name"] for row in gmid.read_devices(ROOT / "sizing" / "devices.csv")]
    assert {"input_pair", "tail", "folding_source", "p_cascode", "n_cascode", "n_sink"} <= set(names)


# headroom

def test_stack_limit_both_sides():
    assert gmid.check_stack("above", [0.150, 0.149], 0.4)["passed"]
    assert not gmid.check_stack("above", [0.150, 0.151], 0.4)["passed"]
    assert gmid.check_stack("above", [0.150, 0.151], 0.4)["margin"] == pytest.approx(-0.001)


def test_tail_limit_both_sides():
    assert gmid.check_stack("tail", [0.100], 0.151)["passed"]
    assert not gmid.check_stack("tail", [0.100], 0.149)["passed"]


def test_worst_stack_in_both_orders():
    above = gmid.check_stack("above", [0.20, 0.20], 0.4)
    below = gmid.check_stack("below", [0.10, 0.10], 0.4)
    assert gmid.worst([above, below])["name"] == "above"
    assert gmid.worst([below, above])["name"] == "above"
    above = gmid.check_stack("above", [0.10, 0.10], 0.4)
    below = gmid.check_stack("below", [0.20, 0.20], 0.4)
    assert gmid.worst([above, below])["name"] == "below"
    assert gmid.worst([below, above])["name"] == "below"


def test_source_voltage_with_body_effect():
    source = gmid.solve_source(0.80, lambda vsb: 0.60 + 0.25 * vsb)
    assert source == pytest.approx(0.16, abs=1e-6)
    with pytest.raises(gmid.SizingError, match="off"):
        gmid.solve_source(0.80, lambda vsb: 0.90 + 0.25 * vsb)
    with pytest.raises(gmid.SizingError, match="beyond"):
        gmid.solve_source(0.80, lambda vsb: 0.60 + 0.25 * vsb, highest=0.1)


def test_headroom_on_synthetic_tables():
    # a 0.5 V shift stands in for the threshold
    n_columns = synthetic_columns(lengths=(0.5, 1.0), vds_grid=(0.05, 0.5, 1.8),
                                  vsb_grid=(0.0, 0.4))
    n_columns["vgs"] = n_columns["vgs"] + 0.5
    n_table = gmid.Table("n", -20.0, n_columns)
    p_table = gmid.Table("p", -20.0, synthetic_columns(
        lengths=(0.5, 1.0), vds_grid=(0.05, 0.5, 1.8), vsb_grid=(0.0, 0.4)))
    tables = {("ss_cold", "n"): n_table, ("ss_cold", "p"): p_table}
    devices = [
        device(name="input_pair", current=5e-6, gm_id=15.0, vds=1.2, vsb=0.2, corner="ss_cold"),
        device(name="tail", length=1.0, current=10e-6, gm_id=15.0, vds=0.2, vsb=0.0,
               corner="ss_cold"),
        device(name="folding_source", type="p", length=1.0, current=7.5e-6, gm_id=12.0,
               vds=0.25, vsb=0.0, corner="ss_cold"),
        device(name="p_cascode", type="p", current=2.5e-6, gm_id=16.0, vds=0.3, vsb=0.0,
               corner="ss_cold"),
        device(name="n_cascode", current=2.5e-6, gm_id=20.0, vds=0.3, vsb=0.2, corner="ss_cold"),
        device(name="n_sink", length=1.0, current=2.5e-6, gm_id=14.0, vds=0.2, vsb=0.0,
               corner="ss_cold"),
    ]
    rows = gmid.size_all(devices, tables, ["ss_cold"])
    tail, above, below = gmid.headroom(rows, tables)

    # the square law gives vdsat = 2 / (gm/ID)
    assert above["needed"] == pytest.approx(2 / 12 + 2 / 16 + 0.1, rel=0.01)
    assert below["needed"] == pytest.approx(2 / 20 + 2 / 14 + 0.1, rel=0.01)
    assert above["budget"] == pytest.approx(0.4)
    assert below["budget"] == pytest.approx(0.4)
    assert tail["budget"] + tail["vgs_pair"] == pytest.approx(0.80)
    assert 0 < tail["budget"] < 0.80

    with pytest.raises(gmid.SizingError, match="n_sink"):
        gmid.headroom([row for row in rows if row["name"] != "n_sink"], tables)


# one real sweep

@pytest.mark.slow
def test_single_sweep_runs(tmp_path):
    path = sweep.run_sweep(tmp_path / "tt_nfet", "n", "tt", lengths=(0.5,), body_biases=(0.0,),
                           kept_vds=(0.05, 0.9), vgs_step=0.01, vds_step=0.05, vmax=1.8)
    table = gmid.load_table(path)
    assert table.kind == "n" and table.corner == "tt"
    curve = table.curve(0.5, 0.0, 0.9)
    assert 0.45 < curve.point(0.7)["vth"] < 0.8
    assert 20 < curve.gm_id[0] < 38.7
    point = table.lookup(0.5, 0.9, 0.0, gm_id=15.0)
    assert 1e-8 < point["id_w"] < 1e-5
    assert (tmp_path / "tt_nfet" / "sweep.sp").read_text().startswith("sky130_fd_pr__nfet_01v8")
