"""Datasheet plots from the records of a sign-off run.

Usage: python3 -m akarel.plots [RUN_FOLDER]

RUN_FOLDER holds one folder per bench (default build/signoff/akarel/spec);
the plots use the tt runs and are written to doc/.
"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from akarel.measure import phase_margin, read_table, tian_loop_gain  # noqa: E402

OUT = Path("doc")


def step_plot(folder):
    table = read_table(folder / "step" / "tt" / "step.txt", ["v(outp)", "v(outn)", "v(inp)", "v(inn)"])
    time = table["scale"] * 1e6
    out = (table["v(outp)"] - table["v(outn)"]) * 1e3
    vin = (table["v(inp)"] - table["v(inn)"]) * 1e3
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4))
    top.plot(time, vin, color="tab:blue")
    top.set_ylabel("v(inp, inn) (mV)")
    bottom.plot(time, out, color="tab:red", linewidth=0.8)
    bottom.set_ylabel("v(outp, outn) (mV)")
    bottom.set_xlabel("time (us)")
    top.set_title("5 mV bridge step at gain 100, tt\ninput stage extracted, other blocks schematic", fontsize=10)
    figure.tight_layout()
    figure.savefig(OUT / "step_tt.png", dpi=90)


def loop_plot(folder):
    first = read_table(folder / "loop" / "tt" / "loop_v.txt", ["vv", "iv"])
    second = read_table(folder / "loop" / "tt" / "loop_i.txt", ["vi", "ii"])
    frequency = first["scale"]
    loop = tian_loop_gain(first["vv"], first["iv"], second["vi"], second["ii"])
    crossover, margin = phase_margin(frequency, loop)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4))
    top.semilogx(frequency, 20 * np.log10(np.abs(loop)))
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("|T| (dB)")
    bottom.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop))))
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_title(f"loop gain at gain 20, tt: {crossover / 1e3:.0f} kHz, {margin:.1f} deg\n"
                  "input stage extracted, other blocks schematic", fontsize=10)
    figure.tight_layout()
    figure.savefig(OUT / "loop_tt.png", dpi=90)


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path("build/signoff/akarel/spec")
    step_plot(folder)
    loop_plot(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
