#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# vbc_kickback.py: VBC under the comparators' kickback, clocked converter
# ---------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import adc  # noqa: E402
from gibfold.records import read_table  # noqa: E402

CORNERS = {
    "tt":      ("tt", 1.80,  27, "nom", "nom", "typical", "typical"),
    "ss_cold": ("ss", 1.71, -40, "high", "high", "high", "high"),
    "ff_hot":  ("ff", 1.89,  85, "low", "low", "low", "low"),
}

PERIOD      = adc.PERIOD
FIRST_EDGE  = 60e-9
SETTLED_MV  = 2.0
PRE_EDGE    = 0.1e-9
LATCH_SIDES = ["latchp", "latchn"]
WATCHED     = "xadc.xslice6.xcomp"

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------


def header(corner):
    """The sign-off tool's corner header: the kit's continuous models and rescap files."""
    process, vdd, temp, res, cap, rescap_res, rescap_cap = CORNERS[corner]
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {kit}/continuous/parameters_fet_{process}.spice",
        f".include {kit}/continuous/parameters_res_{res}.spice",
        f".include {kit}/continuous/parameters_cap_{cap}.spice",
        *(f".include {kit}/continuous/models_{kind}.spice"
          for kind in ["global", "fet", "bjt", "diodes", "resistors", "capacitors"]),
        f".include {kit}/corners/{process}.spice",
        f".include {kit}/corners/{process}/specialized_cells.spice",
        f".include {kit}/rescap/res_{rescap_res}__cap_{rescap_cap}.spice",
        f".include {kit}/rescap/res_{rescap_res}__cap_{rescap_cap}__lin.spice",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n", vdd


def cells(folder, core):
    """Leaf netlists from xschem, with the core's extraction in place of its schematic when given."""
    text = []
    for cell in adc.CELLS:
        path = Path(core) if cell == "gibfold_core" and core else ROOT / "build" / "xschem" / f"{cell}.spice"
        text.append(path.read_text())
    netlist = folder / "cells.spice"
    netlist.write_text("".join(text))
    return netlist


def deck(folder, corner, core, cycles, level):
    text, vdd = header(corner)
    (folder / "header.spice").write_text(text)
    stop = FIRST_EDGE + cycles * PERIOD
    probes = {
        "vbc": "v(xadc.vbc)",
        "clk": "v(clk_buf)",
        "latchp": f"v({WATCHED}.latchp)",
        "latchn": f"v({WATCHED}.latchn)",
        "resetp": f"@m.{WATCHED}.xmresetp.msky130_fd_pr__nfet_01v8[id]",
        "resetn": f"@m.{WATCHED}.xmresetn.msky130_fd_pr__nfet_01v8[id]",
    }
    lines = [
        "vbc kickback: constant input, all comparators clocked",
        *adc.converter(folder / "header.spice", cells(folder, core), vdd, FIRST_EDGE,
                       [(0.0, level), (stop, level)], 0.0, [adc.START_CODE] * adc.COMPARATORS),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        adc.SOLVER,
        # Regenerating latches need trtol=1 under the trapezoidal rule
        "option trtol=1",
        "save xadc.vbc clk_buf " + " ".join(f"{WATCHED}.{side}" for side in LATCH_SIDES)
        + f" @m.{WATCHED}.xmresetp.msky130_fd_pr__nfet_01v8[id]"
        + f" @m.{WATCHED}.xmresetn.msky130_fd_pr__nfet_01v8[id]",
        f"tran 10p {stop:.6g} 0 200p",
        *(f"let {name} = {probe}" for name, probe in probes.items()),
        f"wrdata vbc.txt {' '.join(probes)}",
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", vdd


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------


def figures(folder, cycles):
    names = ["vbc", "clk", "latchp", "latchn", "resetp", "resetn"]
    time, data = read_table(folder / "vbc.txt", names)
    vbc = data[:, 0]
    edges = FIRST_EDGE + PERIOD * np.arange(cycles)

    def at(moment, column=vbc):
        return float(np.interp(moment, time, column))

    pre_edge = np.array([at(edge - PRE_EDGE) for edge in edges])
    rise = np.array([vbc[(time >= edge) & (time < edge + PERIOD)].max() - start
                     for edge, start in zip(edges, pre_edge)])
    swing = np.array([np.ptp(vbc[(time >= edge) & (time < edge + PERIOD)]) for edge in edges])
    final = pre_edge[-1]
    outside = np.nonzero(np.abs(pre_edge - final) > SETTLED_MV * 1e-3)[0]
    settled = int(outside[-1]) + 1 if outside.size else 0

    # Latch nodes and reset currents at the end of the last reset phase
    last = edges[-1] - PRE_EDGE
    latch = [at(last, data[:, 2]), at(last, data[:, 3])]
    reset = [abs(at(last, data[:, 4])), abs(at(last, data[:, 5]))]
    return {
        "vbc_clock_low_v": at(FIRST_EDGE - 1e-9),
        "vbc_pre_edge_first_v": pre_edge[0],
        "vbc_pre_edge_final_v": final,
        "vbc_warmup_drift_mv": (at(FIRST_EDGE - 1e-9) - final) * 1e3,
        "vbc_rise_max_mv": rise.max() * 1e3,
        "vbc_rise_final_mv": rise[-1] * 1e3,
        "vbc_swing_max_mv": swing.max() * 1e3,
        "vbc_evaluation_peak_v": max(vbc[(time >= edge) & (time < edge + PERIOD / 2)].max() for edge in edges),
        "vbc_settled_cycles": settled,
        "latch_reset_mv": max(latch) * 1e3,
        "reset_current_ua": max(reset) * 1e6,
    }, pre_edge, rise


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--core", help="extracted core netlist; the schematic core when left out")
    parser.add_argument("--cycles", type=int, default=40)
    parser.add_argument("--level", type=float, default=0.0, help="constant input in LSB")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "vbc")
    parser.add_argument("--read", action="store_true", help="only read the figures of an earlier run")
    args = parser.parse_args()

    folder = (args.out / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not args.read:
        text, _ = deck(folder, args.corner, args.core, args.cycles, args.level)
        (folder / "deck.sp").write_text(text)
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n")
        with open(folder / "ngspice.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
        if done.returncode != 0 or not (folder / "vbc.txt").exists():
            sys.exit(f"vbc_kickback: the simulation in {folder} failed; see {folder / 'ngspice.log'}")

    values, pre_edge, rise = figures(folder, args.cycles)
    print("pre-edge VBC by cycle (V): " + " ".join(f"{value:.4f}" for value in pre_edge))
    print("rise by cycle (mV): " + " ".join(f"{value * 1e3:.1f}" for value in rise))
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
