#!/usr/bin/env python3
"""Run benches/logic_smoke.sp in plain ngspice with the kit's models at one corner."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CORNERS = {
    "tt": ("tt", 1.8, 27),
    "ss_cold": ("ss", 1.7, -20),
    "ss_hot": ("ss", 1.7, 85),
    "ff_cold": ("ff", 1.9, -20),
    "ff_hot": ("ff", 1.9, 85),
}
CONVERSIONS = 3
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def header(corner):
    process, supply, temperature = CORNERS[corner]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    return "\n".join([
        f".lib {kit}/libs.tech/combined/sky130.lib.spice {process}",
        f".include {kit}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        f".temp {temperature}",
        f".param vdd={supply}",
        f".param vddd={supply}",
        "",
    ])


def compose(deck, corner, root):
    title, _, body = deck.partition("\n")
    return f"{title}\n{header(corner)}{body.replace('$ROOT', str(root))}"


def parse_figures(log):
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures


def failures(figures):
    problems = []
    for index in range(1, CONVERSIONS + 1):
        code = figures.get(f"code_{index}")
        expected = figures.get(f"expected_{index}")
        if code is None or expected is None:
            problems.append(f"conversion {index} printed no code")
        elif code != expected:
            problems.append(f"conversion {index} gave {code:g}, expected {expected:g}")
    pulses = figures.get("valid_pulses")
    if pulses != CONVERSIONS:
        problems.append(f"valid rose {pulses} times, expected {CONVERSIONS}")
    return problems


def run(corner, folder, root=ROOT):
    library = root / "build" / "cosim" / "burcyc_ctrl_cosim.so"
    if not library.is_file():
        raise FileNotFoundError(f"{library} is missing (make cosim)")
    folder.mkdir(parents=True, exist_ok=True)

    # the deck links the library into the run folder itself
    deck = (root / "benches" / "logic_smoke.sp").read_text()
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "run.sp").write_text(compose(deck, corner, root))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                            capture_output=True, text=True, check=False)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    return parse_figures(result.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--folder", type=Path)
    args = parser.parse_args()
    folder = args.folder or ROOT / "build" / "logic_smoke" / args.corner

    figures = run(args.corner, folder)
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    problems = failures(figures)
    for problem in problems:
        print(problem, file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
