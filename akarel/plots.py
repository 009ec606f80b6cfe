"""Datasheet plots from the records of a sign-off run.

Usage: python3 -m akarel.plots [RUN_FOLDER [CHANNEL_FOLDER]]

RUN_FOLDER holds one folder per bench of the single channel (default
build/signoff/akarel/spec) and CHANNEL_FOLDER those of the channel with its
DAC and of the two-channel version (default build/signoff/dual/spec). The plots are written to doc/.
"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from akarel import model  # noqa: E402
from akarel.measure import signed_transfer  # noqa: E402
from akarel.post import dac_transfer  # noqa: E402
from akarel.measure import MeasurementError, phase_margin, read_table, tian_loop_gain  # noqa: E402

OUT = Path("doc")
# the netlists of the whole-amplifier benches
EXTRACTED = "input stage, gain network and output stage extracted; the rest schematic"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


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
    top.set_title("5 mV bridge step at gain 100, tt\n" + EXTRACTED, fontsize=10)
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
                  + EXTRACTED, fontsize=10)
    figure.tight_layout()
    figure.savefig(OUT / "loop_tt.png", dpi=90)


def finish(figure, axis, title, name):
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=80)


def corner_blocks(folder):
    return {corner: model.load_blocks(folder / "model" / corner / "model_parameters.json") for corner in CORNERS}


def printed(path, name):
    """A figure that a command bench printed as name = value."""
    for line in Path(path).read_text().splitlines():
        key, _, value = line.partition("=")
        if key.strip() == name:
            return float(value)
    raise MeasurementError(f"{path}: no figure {name}")


def noise_plot(folder, blocks):
    corner = blocks["tt"]
    code = 0b0010
    frequency = np.logspace(0, 5, 400)
    budget = model.noise_budget(corner, code, frequency)
    held = np.sqrt(sum(np.broadcast_to(power, frequency.shape) for power in budget.values()))
    transistor = printed(folder / "model" / "tt" / "command.log", "transistor_in_nv")
    figure, axis = plt.subplots(figsize=(6, 3.4))
    axis.loglog(frequency, held * 1e9, label="model, choppers held")
    axis.loglog(frequency, model.chopped_noise(corner, code, frequency) * 1e9, label="model, chopping")
    axis.plot([20e3], [transistor], "ko", label="transistors, .noise held")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    finish(figure, axis, "input-referred noise at gain 100, tt\nmodel from the block benches; three blocks extracted",
           "noise_tt.png")


def gain_plot(blocks):
    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 3.2))
    codes = np.arange(16)
    for corner, parameters in blocks.items():
        left.plot(codes, [model.gain_error_pct(parameters, code) for code in codes], "o-",
                  color=COLOURS[corner], markersize=3, label=corner)
    left.set_xticks(codes, [model.code_name(code) for code in codes], rotation=90, fontsize=6)
    left.set_ylabel("gain error (%)")
    left.legend(fontsize=7)
    for code in (0b0010, 0b0100, 0b1111):
        vin, _, deviation = model.linearity(blocks["tt"], code, model.full_scale_input(code))
        right.plot(vin / model.full_scale_input(code), deviation, label=f"code {model.code_name(code)}")
    right.set_xlabel("input / full scale")
    right.set_ylabel("deviation from end-point line (%)")
    right.legend(fontsize=7)
    figure.suptitle("gain over code and full-scale linearity, model from the block benches", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "gain_codes.png", dpi=80)


def ripple_plot(blocks):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    codes = sorted(range(16), key=model.design_gain)
    gains = [model.design_gain(code) for code in codes]
    for corner, parameters in blocks.items():
        ripple = [model.ripple_amplitude(parameters, code, parameters.raw_offset_sigma) for code in codes]
        axis.plot(gains, np.array(ripple) * 1e3, "o-", color=COLOURS[corner], markersize=3,
                  label=f"{corner}, raw offset {parameters.raw_offset_sigma * 1e6:.0f} uV")
    axis.set_xlabel("gain")
    axis.set_ylabel("ripple peak, differential (mV)")
    finish(figure, axis, "output ripple at a 1 sigma raw offset, model from the block benches", "ripple_gain.png")


def psrr_plot(folder, blocks):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner, parameters in blocks.items():
        axis.semilogx(parameters.supply_frequency, model.psrr_held_db(parameters), "o-", color=COLOURS[corner],
                      markersize=3, label=f"model, {corner}")
        table = read_table(folder / "psrr_hf" / corner / "psrr_hf.txt", ["signal", "supply"])
        measured = 20 * np.log10(abs(table["signal"][0]) / abs(table["supply"][0]))
        axis.semilogx([10e6], [measured], "s", color=COLOURS[corner], label=f"transistors, {corner}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply rejection (dB)")
    finish(figure, axis, "input-referred supply rejection, choppers held\n"
           "model from the block benches; psrr_hf bench at 10 MHz", "psrr.png")


def dac_plot(folder):
    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 3.2))
    values = np.arange(-31, 32)
    for corner in CORNERS:
        correction, _, vdd = dac_transfer(folder / "dac_codes" / corner)
        transfer = signed_transfer(correction)
        left.plot(values, transfer * 1e3, "o-", color=COLOURS[corner], markersize=2, label=f"{corner}, {vdd:g} V")
        step = (transfer[-1] - transfer[0]) / 62
        right.plot(values[1:] - 0.5, np.diff(transfer) / step - 1, "o-", color=COLOURS[corner], markersize=2,
                   label=corner)
    left.set_xlabel("signed code")
    left.set_ylabel("correction at the input (mV)")
    left.legend(fontsize=7)
    right.set_xlabel("signed code")
    right.set_ylabel("DNL (LSB)")
    right.legend(fontsize=7)
    figure.suptitle("offset DAC and Gm3, referred to the input by Gm1 of each corner\n"
                    "dac_codes bench; DAC and Gm3 schematic, input stage extracted", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "dac_transfer.png", dpi=80)


def dual_plot(folder):
    names = ["v(outpa)", "v(outna)", "v(outpb)", "v(outnb)"]
    table = read_table(folder / "dual_step" / "tt" / "dual_step.txt", names)
    time = table["scale"] * 1e6
    figure, axis = plt.subplots(figsize=(7, 3.4))
    for side, colour, label in (("a", "tab:red", "a: gain 100, code +20"), ("b", "tab:blue", "b: gain 20, code 0")):
        out = (table[f"v(outp{side})"] - table[f"v(outn{side})"]) * 1e3
        axis.plot(time, out, color=colour, linewidth=0.8, label=label)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("v(outp, outn) (mV)")
    axis.legend(fontsize=7)
    axis.set_title("dual_step at tt: bridges at -5 mV, a steps at 75.5 us and back, b at 175.5 us\n"
                   "DAC and Gm3 schematic; " + EXTRACTED, fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "dual_step.png", dpi=80)


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path("build/signoff/akarel/spec")
    channel = Path(argv[2]) if len(argv) > 2 else Path("build/signoff/dual/spec")
    step_plot(folder)
    loop_plot(folder)
    blocks = corner_blocks(folder)
    noise_plot(folder, blocks)
    gain_plot(blocks)
    ripple_plot(blocks)
    psrr_plot(folder, blocks)
    dac_plot(channel)
    dual_plot(channel)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
