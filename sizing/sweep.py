import os
import subprocess
from pathlib import Path

import numpy as np

CORNERS = {
    "tt": ("tt", 27.0),
    "ss_cold": ("ss", -20.0),
}

LENGTHS = (0.15, 0.25, 0.5, 0.75, 1.0, 1.5, 2.0)
BODY_BIASES = {"n": (0.0, 0.2, 0.4, 0.8), "p": (0.0, 0.2)}
KEPT_VDS = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8)
SWEEP_WIDTH = 10.0
DIFFUSION = 0.29

MODELS = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}
QUANTITIES = ("id", "gm", "gds", "vth", "vdsat")
COLUMNS = ("l", "vsb", "vds", "vgs", "id_w", "gm_w", "gds_w", "gm_id", "vth", "vdsat")


class SweepError(RuntimeError):
    pass


def library_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SweepError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SweepError(f"model library not found: {path}")
    return path


def probe(index, kind, quantity):
    return f"@m.xm{index}.m{MODELS[kind]}[{quantity}]"


def write_deck(folder, kind, corner, lengths=LENGTHS, body_biases=None,
               vgs_step=0.005, vds_step=0.05, vmax=1.8):
    if body_biases is None:
        body_biases = BODY_BIASES[kind]
    section, temperature = CORNERS[corner]
    sign = 1 if kind == "n" else -1
    width = SWEEP_WIDTH
    area = width * DIFFUSION
    perimeter = 2 * (width + DIFFUSION)

    lines = [
        f"{MODELS[kind]} gm/id sweep at {corner}",
        f".lib {library_path()} {section}",
        f".temp {temperature:g}",
        "vg g 0 0",
        "vd d 0 0",
        "vb b 0 0",
    ]
    for index, length in enumerate(lengths):
        lines.append(
            f"xm{index} d g 0 b {MODELS[kind]} w={width:g} l={length:g} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"
        )

    probes = [probe(index, kind, quantity)
              for index in range(len(lengths)) for quantity in QUANTITIES]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines.append("save v(g) v(d) " + " ".join(probes))

    # bulk is driven below the grounded source for n and above it for p
    for run, body_bias in enumerate(body_biases):
        lines.append(f"alter vb {-sign * body_bias:g}")
        lines.append(
            f"dc vg 0 {sign * vmax:g} {sign * vgs_step:g} "
            f"vd {sign * vds_step:g} {sign * vmax:g} {sign * vds_step:g}"
        )
        lines.append(f"wrdata run{run}.txt v(g) v(d) " + " ".join(probes))
    lines += ["quit", ".endc", ".end", ""]

    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    deck = folder / "sweep.sp"
    deck.write_text("\n".join(lines))
    return deck


def read_wrdata(path):
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[1] != len(names):
        raise SweepError(f"{path}: {len(names)} names for {data.shape[1]} columns")
    return {name: data[:, column] for column, name in enumerate(names)}


def collect(folder, kind, lengths, body_biases, kept_vds=KEPT_VDS):
    # pfet voltages and currents are kept as magnitudes, so one lookup serves both types
    sign = 1.0 if kind == "n" else -1.0
    rows = []
    for run, body_bias in enumerate(body_biases):
        path = folder / f"run{run}.txt"
        if not path.is_file():
            raise SweepError(f"ngspice wrote no {path}")
        vectors = read_wrdata(path)
        vgs = sign * vectors["v(g)"]
        vds = sign * vectors["v(d)"]
        keep = np.zeros(vds.shape, dtype=bool)
        for value in kept_vds:
            keep |= np.abs(vds - value) < 1e-6
        if not keep.any():
            raise SweepError(f"{path}: none of the kept vds values was swept")

        for index, length in enumerate(lengths):
            column = {quantity: vectors[probe(index, kind, quantity)]
                      for quantity in QUANTITIES}
            current = np.abs(column["id"])
            transconductance = np.abs(column["gm"])
            with np.errstate(divide="ignore", invalid="ignore"):
                gm_id = transconductance / current
            block = np.column_stack([
                np.full(vgs.shape, length),
                np.full(vgs.shape, body_bias),
                np.round(vds, 6),
                np.round(vgs, 6),
                current / SWEEP_WIDTH,
                transconductance / SWEEP_WIDTH,
                np.abs(column["gds"]) / SWEEP_WIDTH,
                gm_id,
                np.abs(column["vth"]),
                np.abs(column["vdsat"]),
            ])
            rows.append(block[keep])
    return np.vstack(rows)


def run_sweep(folder, kind, corner, lengths=LENGTHS, body_biases=None,
              kept_vds=KEPT_VDS, timeout=600, **steps):
    if body_biases is None:
        body_biases = BODY_BIASES[kind]
    folder = Path(folder)
    for stale in folder.glob("run*.txt"):
        stale.unlink()
    deck = write_deck(folder, kind, corner, lengths, body_biases, **steps)

    with open(folder / "ngspice.log", "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                    stdout=log, stderr=subprocess.STDOUT,
                                    timeout=timeout)
        except FileNotFoundError as error:
            raise SweepError("ngspice is not on the path") from error
        except subprocess.TimeoutExpired as error:
            raise SweepError(f"ngspice timed out in {folder}") from error
    if result.returncode != 0:
        raise SweepError(f"ngspice exited with {result.returncode}, see {folder / 'ngspice.log'}")

    table = collect(folder, kind, lengths, body_biases, kept_vds)
    for raw in folder.glob("run*.txt"):
        raw.unlink()
    path = folder / "table.npz"
    np.savez_compressed(path, kind=kind, corner=corner,
                        **{name: table[:, column] for column, name in enumerate(COLUMNS)})
    return path
