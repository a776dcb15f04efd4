import argparse
import csv
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from sizing import sweep

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

WIDTH_GRID = 0.01
MIN_WIDTH = 0.42
MAX_CURRENT_DENSITY = 1e-3
STRONG_INVERSION_GM_ID = 10.0
SLOPE_CHECK_GM_ID = 3.0
SLOPE_TOLERANCE = 0.1
RATIO_TOLERANCE = 0.01

HEADROOM_CORNER = "ss_cold"
HEADROOM_SUPPLY = 1.7
COMMON_MODE = 0.85
OUTPUT_SWING = 0.45
INPUT_COMMON_MODE_LOW = 0.80
DEVICE_MARGIN = 0.05

DEVICE_COLUMNS = ("name", "type", "length_um", "current_ua", "gm_us", "gm_id",
                  "min_area_um2", "vds_v", "vsb_v", "corner")


class SizingError(ValueError):
    pass


def thermal_voltage(temperature):
    return BOLTZMANN * (temperature + 273.15) / CHARGE


class Curve:
    def __init__(self, vgs, columns):
        self.vgs = vgs
        self.gm_id = columns["gm_id"]
        self.log_id_w = np.log(columns["id_w"])
        self._gm_id = PchipInterpolator(vgs, self.gm_id)
        self._log_id_w = PchipInterpolator(vgs, self.log_id_w)
        self._log_gds_id = PchipInterpolator(vgs, np.log(columns["gds_w"] / columns["id_w"]))
        self._vth = PchipInterpolator(vgs, columns["vth"])
        self._vdsat = PchipInterpolator(vgs, columns["vdsat"])

    def point(self, vgs):
        return {
            "vgs": float(vgs),
            "gm_id": float(self._gm_id(vgs)),
            "id_w": float(np.exp(self._log_id_w(vgs))),
            "gds_id": float(np.exp(self._log_gds_id(vgs))),
            "vth": float(self._vth(vgs)),
            "vdsat": float(self._vdsat(vgs)),
        }

    def at_gm_id(self, target):
        # the pfet's subthreshold hump gives several crossings, so the
        # strongest-inversion one is taken, which is the smallest width
        above = self.gm_id >= target
        rising = np.nonzero(above[:-1] & ~above[1:])[0]
        if rising.size == 0:
            raise SizingError(
                f"gm/ID {target:g} is outside {self.gm_id.min():.3g} to {self.gm_id.max():.3g}")
        index = rising[-1]
        vgs = brentq(lambda v: self._gm_id(v) - target, self.vgs[index], self.vgs[index + 1],
                     xtol=1e-9)
        result = self.point(vgs)
        result["crossings"] = int(rising.size)
        return result

    def at_id_w(self, target):
        log_target = math.log(target)
        if not self.log_id_w[0] <= log_target <= self.log_id_w[-1]:
            raise SizingError(f"current density {target:.3g} A/um is outside the sweep")
        vgs = brentq(lambda v: self._log_id_w(v) - log_target, self.vgs[0], self.vgs[-1],
                     xtol=1e-9)
        return self.point(vgs)


class Table:
    def __init__(self, kind, temperature, columns, corner="", source="table"):
        if kind not in ("n", "p"):
            raise SizingError(f"{source}: device type {kind!r} is neither n nor p")
        self.kind = kind
        self.temperature = float(temperature)
        self.corner = corner
        self.source = source
        self.columns = check_columns(columns, source)
        self.curves = {}
        self.check_physics()

    def check_physics(self):
        columns = self.columns
        if np.any(columns["id_w"] <= 0):
            raise SizingError(f"{self.source}: current density is not positive everywhere")
        if columns["id_w"].max() > MAX_CURRENT_DENSITY:
            raise SizingError(
                f"{self.source}: current density reaches {columns['id_w'].max():.3g} A/um, "
                f"check the unit (A/um expected)")
        ratio = columns["gm_w"] / columns["id_w"] / columns["gm_id"]
        if np.any(np.abs(ratio - 1) > RATIO_TOLERANCE):
            raise SizingError(f"{self.source}: gm_id disagrees with gm_w / id_w")
        ceiling = 1 / thermal_voltage(self.temperature)
        if columns["gm_id"].max() > ceiling * (1 + RATIO_TOLERANCE):
            raise SizingError(
                f"{self.source}: gm/ID reaches {columns['gm_id'].max():.3g}, "
                f"above q/kT = {ceiling:.3g} at {self.temperature:g} C")

        for key in self.keys():
            vgs, curve = self.raw_curve(*key)
            if np.any(np.diff(vgs) <= 0):
                raise SizingError(f"{self.source}: repeated vgs at l, vsb, vds = {key}")
            if np.any(np.diff(curve["id_w"]) <= 0):
                raise SizingError(f"{self.source}: id_w does not rise with vgs at {key}")
            gm_id = curve["gm_id"]
            strong = (gm_id[:-1] < STRONG_INVERSION_GM_ID) & (gm_id[1:] < STRONG_INVERSION_GM_ID)
            if np.any(np.diff(gm_id)[strong] >= 0):
                raise SizingError(f"{self.source}: gm/ID is not monotonic in strong inversion at {key}")

            # gm/ID must be the slope of ln(ID), which a shifted or rescaled column is not
            slope = np.gradient(np.log(curve["id_w"]), vgs)
            checked = gm_id[1:-1] > SLOPE_CHECK_GM_ID
            error = np.abs(slope[1:-1] / gm_id[1:-1] - 1)[checked]
            if error.size and error.max() > SLOPE_TOLERANCE:
                raise SizingError(f"{self.source}: gm/ID is not d ln(ID)/dVGS at {key}")

    def keys(self):
        columns = self.columns
        stacked = np.column_stack([columns["l"], columns["vsb"], columns["vds"]])
        return [tuple(row) for row in np.unique(stacked, axis=0)]

    def raw_curve(self, length, vsb, vds):
        columns = self.columns
        mask = (columns["l"] == length) & (columns["vsb"] == vsb) & (columns["vds"] == vds)
        order = np.argsort(columns["vgs"][mask])
        vgs = columns["vgs"][mask][order]
        return vgs, {name: columns[name][mask][order] for name in columns}

    def curve(self, length, vsb, vds):
        key = (length, vsb, vds)
        if key not in self.curves:
            vgs, columns = self.raw_curve(*key)
            if vgs.size < 4:
                raise SizingError(f"{self.source}: too few points at {key}")
            self.curves[key] = Curve(vgs, columns)
        return self.curves[key]

    def length(self, length):
        lengths = np.unique(self.columns["l"])
        match = lengths[np.isclose(lengths, length, rtol=0, atol=1e-6)]
        if match.size == 0:
            raise SizingError(
                f"{self.source}: L = {length:g} um was not swept "
                f"(swept: {', '.join(f'{value:g}' for value in lengths)})")
        return float(match[0])

    def lookup(self, length, vds, vsb, gm_id=None, id_w=None):
        # bilinear in vds and vsb between the swept curves
        length = self.length(length)
        columns = self.columns
        at_length = columns["l"] == length
        vds_grid = np.unique(columns["vds"][at_length])
        vsb_grid = np.unique(columns["vsb"][at_length])
        vds_pair, vds_weight = bracket(vds_grid, vds, "vds", self.source)
        vsb_pair, vsb_weight = bracket(vsb_grid, vsb, "vsb", self.source)

        result = {}
        for vsb_value, vsb_share in zip(vsb_pair, (1 - vsb_weight, vsb_weight)):
            for vds_value, vds_share in zip(vds_pair, (1 - vds_weight, vds_weight)):
                curve = self.curve(length, vsb_value, vds_value)
                point = curve.at_gm_id(gm_id) if id_w is None else curve.at_id_w(id_w)
                for name, value in point.items():
                    if name == "crossings":
                        result[name] = max(result.get(name, 0), value)
                    else:
                        result[name] = result.get(name, 0.0) + vsb_share * vds_share * value
        return result


def bracket(grid, value, name, source):
    if not grid[0] - 1e-9 <= value <= grid[-1] + 1e-9:
        raise SizingError(f"{source}: {name} = {value:g} V is outside {grid[0]:g} to {grid[-1]:g} V")
    upper = int(np.clip(np.searchsorted(grid, value), 1, max(grid.size - 1, 1)))
    if grid.size == 1:
        return (grid[0], grid[0]), 0.0
    low, high = grid[upper - 1], grid[upper]
    return (low, high), float((value - low) / (high - low))


def check_columns(columns, source):
    missing = [name for name in sweep.COLUMNS if name not in columns]
    if missing:
        raise SizingError(f"{source}: missing column {', '.join(missing)}")
    checked = {}
    for name in sweep.COLUMNS:
        try:
            values = np.asarray(columns[name], dtype=float)
        except ValueError as error:
            raise SizingError(f"{source}: column {name} is not numeric") from error
        if values.ndim != 1 or values.size == 0:
            raise SizingError(f"{source}: column {name} is empty")
        if not np.all(np.isfinite(values)):
            raise SizingError(f"{source}: column {name} holds NaN or infinite values")
        checked[name] = values
    if len({values.size for values in checked.values()}) != 1:
        raise SizingError(f"{source}: columns differ in length")
    return checked


def load_table(path, kind=None, temperature=None):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"gm/ID table not found: {path}")
    if path.suffix == ".npz":
        with np.load(path) as data:
            columns = {name: data[name] for name in data.files}
        kind = str(columns.pop("kind"))
        corner = str(columns.pop("corner"))
        temperature = sweep.CORNERS[corner][1]
    else:
        if kind is None or temperature is None:
            raise SizingError(f"{path}: a CSV table needs its device type and temperature")
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        if not rows:
            raise SizingError(f"{path}: no rows")
        columns = {name: [row[name] for row in rows] for name in rows[0]}
        for name, values in columns.items():
            if any(value is None or value == "" for value in values):
                raise SizingError(f"{path}: column {name} has empty cells")
        corner = ""
    return Table(kind, temperature, columns, corner=corner, source=str(path))


def table_path(build, corner, kind):
    return Path(build) / f"{corner}_{kind}fet" / "table.npz"


def load_tables(build, corners):
    return {(corner, kind): load_table(table_path(build, corner, kind))
            for corner in corners for kind in ("n", "p")}


def read_devices(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"device table not found: {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in DEVICE_COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise SizingError(f"{path}: missing column {', '.join(missing)}")
        rows = list(reader)

    devices = []
    for row in rows:
        name = row["name"].strip()
        try:
            device = {
                "name": name,
                "type": row["type"].strip(),
                "length": float(row["length_um"]),
                "current": float(row["current_ua"]) * 1e-6,
                "gm": float(row["gm_us"]) * 1e-6 if row["gm_us"].strip() else None,
                "gm_id": float(row["gm_id"]) if row["gm_id"].strip() else None,
                "min_area": float(row["min_area_um2"]) if row["min_area_um2"].strip() else 0.0,
                "vds": float(row["vds_v"]),
                "vsb": float(row["vsb_v"]),
                "corner": row["corner"].strip(),
            }
        except (TypeError, ValueError) as error:
            raise SizingError(f"{path}: row {name!r} is not numeric where it must be") from error
        if device["type"] not in ("n", "p"):
            raise SizingError(f"{path}: row {name!r} has type {device['type']!r}")
        if (device["gm"] is None) == (device["gm_id"] is None):
            raise SizingError(f"{path}: row {name!r} needs exactly one of gm_us and gm_id")
        if device["current"] <= 0 or device["length"] <= 0:
            raise SizingError(f"{path}: row {name!r} needs a positive current and length")
        devices.append(device)
    if not devices:
        raise SizingError(f"{path}: no devices")
    return devices


def round_width(width):
    steps = math.ceil(round(width / WIDTH_GRID, 6))
    return max(steps * WIDTH_GRID, MIN_WIDTH)


def operating_point(table, device, width):
    point = table.lookup(device["length"], device["vds"], device["vsb"],
                         id_w=device["current"] / width)
    point["gm"] = point["gm_id"] * device["current"]
    point["gain"] = point["gm_id"] / point["gds_id"]
    point["width"] = width
    return point


def size_device(table, device):
    target = device["gm_id"]
    if target is None:
        target = device["gm"] / device["current"]
    sized = table.lookup(device["length"], device["vds"], device["vsb"], gm_id=target)
    exact = device["current"] / sized["id_w"]
    width = round_width(max(exact, device["min_area"] / device["length"]))
    point = operating_point(table, device, width)
    point["exact_width"] = exact
    point["target_gm_id"] = target
    point["crossings"] = sized.get("crossings", 1)
    return point


def size_all(devices, tables, corners):
    rows = []
    for device in devices:
        table = tables.get((device["corner"], device["type"]))
        if table is None:
            raise SizingError(f"no {device['type']}fet table at {device['corner']} for {device['name']}")
        sized = size_device(table, device)
        for corner in corners:
            point = sized if corner == device["corner"] else \
                operating_point(tables[(corner, device["type"])], device, sized["width"])
            rows.append({**device, **point, "evaluated": corner,
                         "target_gm_id": sized["target_gm_id"],
                         "crossings": sized["crossings"]})
    return rows


# the pair's vgs depends on its own source through the body effect
def solve_source(gate, gate_source_voltage, highest=None):
    def error(source):
        return source - (gate - gate_source_voltage(source))

    high = gate if highest is None else min(gate, highest)
    if error(0.0) >= 0:
        raise SizingError(f"the input pair is off with its source at ground and the gate at {gate:g} V")
    if error(high) <= 0:
        raise SizingError(f"the input pair's source lies above {high:g} V, beyond the swept vsb")
    return brentq(error, 0.0, high, xtol=1e-7)


def check_stack(name, saturation_voltages, budget, margin=DEVICE_MARGIN):
    needed = sum(saturation_voltages) + margin * len(saturation_voltages)
    return {"name": name, "needed": needed, "budget": budget,
            "margin": budget - needed, "passed": needed <= budget}


def worst(checks):
    return min(checks, key=lambda check: check["margin"])


def headroom(rows, tables, supply=HEADROOM_SUPPLY, corner=HEADROOM_CORNER):
    at_corner = {row["name"]: row for row in rows if row["evaluated"] == corner}
    needed = ("input_pair", "tail", "folding_source", "p_cascode", "n_cascode", "n_sink")
    missing = [name for name in needed if name not in at_corner]
    if missing:
        raise SizingError(f"headroom needs {', '.join(missing)} evaluated at {corner}")

    pair = at_corner["input_pair"]
    tail = at_corner["tail"]
    folding_node = supply - at_corner["folding_source"]["vds"]
    table = tables[(corner, "n")]

    def pair_vgs(source):
        point = table.lookup(pair["length"], folding_node - source, source,
                             id_w=pair["current"] / pair["width"])
        return point["vgs"]

    highest = table.columns["vsb"].max()
    source = solve_source(INPUT_COMMON_MODE_LOW, pair_vgs, highest)
    tail_point = table.lookup(tail["length"], source, 0.0, id_w=tail["current"] / tail["width"])
    tail_check = check_stack("tail", [tail_point["vdsat"]], source)
    tail_check["vgs_pair"] = INPUT_COMMON_MODE_LOW - source

    above = check_stack("folding source + p cascode",
                        [at_corner["folding_source"]["vdsat"], at_corner["p_cascode"]["vdsat"]],
                        supply - (COMMON_MODE + OUTPUT_SWING))
    below = check_stack("n cascode + n sink",
                        [at_corner["n_cascode"]["vdsat"], at_corner["n_sink"]["vdsat"]],
                        COMMON_MODE - OUTPUT_SWING)
    return [tail_check, above, below]


def thresholds(tables, lengths=(0.15, 0.5, 1.0, 2.0), vds=0.05):
    rows = []
    for (corner, kind), table in sorted(tables.items()):
        sign = 1 if kind == "n" else -1
        for length in lengths:
            length = table.length(length)
            curve = table.curve(length, 0.0, vds)
            vgs, columns = table.raw_curve(length, 0.0, vds)
            transconductance = columns["gm_w"]
            peak = int(np.argmax(transconductance))
            extrapolated = vgs[peak] - columns["id_w"][peak] / transconductance[peak] - vds / 2
            reported = curve.point(extrapolated)["vth"]
            rows.append({"corner": corner, "type": kind, "length": length,
                         "model": sign * reported, "extrapolated": sign * extrapolated})
    return rows


def print_sizes(rows, corners, out=sys.stdout):
    header = (f"{'name':<16}{'type':>5}{'L':>6}{'ID':>7}{'W':>9}{'gm/ID':>7}{'gm':>8}"
              f"{'vgs':>7}{'vdsat':>7}{'gain':>7}")
    units = f"{'':<16}{'':>5}{'um':>6}{'uA':>7}{'um':>9}{'S/A':>7}{'uS':>8}{'V':>7}{'V':>7}{'V/V':>7}"
    for corner in corners:
        print(f"\noperating points at {corner}", file=out)
        print(header, file=out)
        print(units, file=out)
        for row in rows:
            if row["evaluated"] != corner:
                continue
            note = "" if row["corner"] != corner else " sized here"
            if row["crossings"] > 1 and row["corner"] == corner:
                note += f", gm/ID {row['target_gm_id']:g} met {row['crossings']} times"
            print(f"{row['name']:<16}{row['type']:>5}{row['length']:>6g}{row['current'] * 1e6:>7g}"
                  f"{row['width']:>9.2f}{row['gm_id']:>7.2f}{row['gm'] * 1e6:>8.1f}"
                  f"{row['vgs']:>7.3f}{row['vdsat']:>7.3f}{row['gain']:>7.0f}{note}", file=out)


def print_thresholds(rows, out=sys.stdout):
    print("\nthresholds at vds = 0.05 V, vsb = 0 (V)", file=out)
    print(f"{'corner':<9}{'type':>5}{'L':>6}{'model':>8}{'extrap':>8}", file=out)
    for row in rows:
        print(f"{row['corner']:<9}{row['type']:>5}{row['length']:>6g}"
              f"{row['model']:>8.3f}{row['extrapolated']:>8.3f}", file=out)


def print_headroom(checks, out=sys.stdout):
    print(f"\nheadroom at {HEADROOM_CORNER}, vdda = {HEADROOM_SUPPLY:g} V", file=out)
    for check in checks:
        verdict = "pass" if check["passed"] else "FAIL"
        if check["name"] == "tail":
            print(f"tail vds at input common mode {INPUT_COMMON_MODE_LOW:.2f} V: "
                  f"pair vgs {check['vgs_pair']:.3f} V, vds {check['budget']:.3f} V, "
                  f"needs vdsat + margin {check['needed']:.3f} V, "
                  f"margin {check['margin'] * 1e3:+.0f} mV  {verdict}", file=out)
        else:
            print(f"{check['name']}: needs {check['needed']:.3f} V of {check['budget']:.3f} V, "
                  f"margin {check['margin'] * 1e3:+.0f} mV  {verdict}", file=out)
    least = worst(checks)
    print(f"least margin: {least['name']}, {least['margin'] * 1e3:+.0f} mV", file=out)


def write_sizes(rows, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    fields = ("name", "type", "corner", "evaluated", "length", "width", "current", "gm_id",
              "gm", "vgs", "vth", "vdsat", "gain")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["name", "type", "sized_at", "corner", "length_um", "width_um",
                         "current_ua", "gm_id", "gm_us", "vgs_v", "vth_v", "vdsat_v", "gain"])
        for row in rows:
            values = [row[field] for field in fields]
            values[6] *= 1e6
            values[8] *= 1e6
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value
                             for value in values])


def run_sweeps(build, corners, jobs):
    tasks = [(corner, kind) for corner in corners for kind in ("n", "p")]

    def one(task):
        corner, kind = task
        folder = table_path(build, corner, kind).parent
        return sweep.run_sweep(folder, kind, corner)

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as pool:
        for path in pool.map(one, tasks):
            print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.gmid")
    parser.add_argument("action", choices=("sweep", "size", "all"))
    parser.add_argument("--build", default="build/sizing")
    parser.add_argument("--devices", default=str(Path(__file__).with_name("devices.csv")))
    parser.add_argument("--corner", action="append", choices=sorted(sweep.CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(argv)
    corners = options.corner or ["tt", "ss_cold"]
    build = Path(options.build)

    if options.action in ("sweep", "all"):
        run_sweeps(build, corners, options.jobs)
    if options.action == "sweep":
        return 0

    devices = read_devices(options.devices)
    tables = load_tables(build, corners)
    rows = size_all(devices, tables, corners)
    print_sizes(rows, corners)
    write_sizes(rows, build / "sizes.csv")
    print_thresholds(thresholds(tables))

    if HEADROOM_CORNER not in corners:
        print(f"\nheadroom needs the {HEADROOM_CORNER} tables")
        return 1
    checks = headroom(rows, tables)
    print_headroom(checks)
    print(f"\nwrote {build / 'sizes.csv'}")
    return 0 if all(check["passed"] for check in checks) else 1


if __name__ == "__main__":
    sys.exit(main())
