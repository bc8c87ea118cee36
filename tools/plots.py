# ----------------------------------------------------------------------------
# plots.py   datasheet curves from a signoff run folder
# ----------------------------------------------------------------------------
import argparse
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import ctia_linearity  # noqa: E402
from benches.loops import loop_gain  # noqa: E402
from felsa.dac import dac_figures  # noqa: E402
from felsa.line import line_deviation  # noqa: E402
from felsa.ngspice_output import read_table  # noqa: E402
from trim import noise_table  # noqa: E402

SIZE = (6.0, 3.4)
DPI  = 100


def figure(title):
    fig, axis = plot.subplots(figsize=SIZE, dpi=DPI)
    axis.set_title(title, fontsize=10)
    axis.grid(True, alpha=0.3)
    return fig, axis


def save(fig, path, source):
    fig.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=6, color="gray")
    fig.tight_layout()
    fig.savefig(path)
    plot.close(fig)


# ----------------------------------------------------------------------------
# trim DAC
# ----------------------------------------------------------------------------
def dac(spec, out, source):
    fig, (transfer, steps) = plot.subplots(2, 1, figsize=(6.0, 4.4), dpi=DPI, sharex=True)
    transfer.set_title("Trim DAC transfer and DNL, tt", fontsize=10)
    for temp in (-20, 27, 80):
        table = read_table(spec / "dac" / ("tt_temp_%d" % temp) / "dac.txt",
                           ["code", "i(v.xbol.vactive)", "i(vx)", "i(v.xbol.vblind)"])
        skim = table["i(v.xbol.vactive)"] - table["i(vx)"]
        transfer.plot(table["code"], 100 * skim / table["i(v.xbol.vblind)"], "o-", ms=3, label="%d C" % temp)
        figures = dac_figures(table["code"].astype(int), skim, table["i(v.xbol.vblind)"])
        steps.plot(np.arange(1, 16) - 0.5, figures["dnl_lsb"], "o-", ms=3, label="%d C" % temp)
    transfer.plot([0, 15], [92, 107], "k:", lw=0.8, label="0.92 + 0.01 code")
    for limit in (-0.3, 0.3):
        steps.axhline(limit, color="r", lw=0.8, ls=":")
    transfer.set_ylabel("skim, % of i_b")
    steps.set_ylabel("DNL, LSB")
    steps.set_xlabel("code")
    for axis in (transfer, steps):
        axis.grid(True, alpha=0.3)
    transfer.legend(fontsize=8)
    save(fig, out / "dac.png", source)


# ----------------------------------------------------------------------------
# bias loops
# ----------------------------------------------------------------------------
def loops(spec, out, source):
    fig, (magnitude, phase) = plot.subplots(2, 1, figsize=(6.0, 4.4), dpi=DPI, sharex=True)
    magnitude.set_title("Bias-loop gain, tt", fontsize=10)
    for temp in (-20, 80):
        for loop in ("active", "blind"):
            freq, gain = loop_gain(spec / "loops" / ("tt_temp_%d" % temp), loop)
            label = "%s, %d C" % (loop, temp)
            magnitude.semilogx(freq, 20 * np.log10(np.abs(gain)), label=label)
            phase.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))), label=label)
    magnitude.axhline(0, color="k", lw=0.6)
    phase.axhline(-180 + 55, color="r", lw=0.6, ls=":")
    magnitude.set_ylabel("|T|, dB")
    phase.set_ylabel("phase, deg")
    phase.set_xlabel("frequency, Hz")
    for axis in (magnitude, phase):
        axis.grid(True, alpha=0.3)
    magnitude.legend(fontsize=7)
    save(fig, out / "loops.png", source)


# ----------------------------------------------------------------------------
# trim yield
# ----------------------------------------------------------------------------
def trim(spec, out, source):
    samples = []
    for folder in sorted((spec / "trim").glob("ss_sample_*"), key=lambda path: int(path.name.split("_")[-1])):
        text = (folder / "command.log").read_text()
        figures = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
        samples.append((int(folder.name.split("_")[-1]), float(figures["cold_lsb"]), float(figures["hot_lsb"])))
    if not samples:
        raise SystemExit("plots: no trim samples under %s" % spec)
    sample, cold, hot = np.array(samples).T
    fig, axis = figure("Residual after a 27 C trim, ss, 1.62 V, %d samples" % len(samples))
    axis.plot(sample, cold, "o", ms=4, label="-20 C")
    axis.plot(sample, hot, "s", ms=4, label="80 C")
    for limit in (-1, 1):
        axis.axhline(limit, color="r", lw=0.8, ls=":")
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("residual, LSB")
    axis.set_ylim(-1.5, 1.5)
    axis.legend(fontsize=8)
    save(fig, out / "trim.png", source)


# ----------------------------------------------------------------------------
# trim sequence
# ----------------------------------------------------------------------------
def sequence(spec, out, source):
    path = spec / "sequence" / "tt" / "sequence.txt"
    with open(path) as handle:
        names = handle.readline().lstrip("#").split()
    data = np.loadtxt(path)
    time = data[:, names.index("time")]
    fig, axis = figure("Production trim through the register, tt, Ra = Rb / 1.027")
    axis.plot(time * 1e6, data[:, names.index("vout")], lw=0.8, label="vout")
    code = sum((data[:, names.index("xcolumn.code%d" % bit)] > 0.9) * (1 << bit) for bit in range(4))
    twin = axis.twinx()
    twin.step(time * 1e6, code, "g", lw=0.8, where="post", label="code")
    twin.set_ylabel("code on the pins")
    twin.set_ylim(-0.5, 15.5)
    axis.set_xlabel("time, us")
    axis.set_ylabel("vout, V")
    save(fig, out / "sequence.png", source)


# ----------------------------------------------------------------------------
# CTIA output and linearity
# ----------------------------------------------------------------------------
def ctia(spec, out, source):
    table = read_table(spec / "ctia_linearity" / "ss" / "linearity.txt", ctia_linearity.NAMES)
    runs = ctia_linearity.integrations(table)
    fig, (output, deviation) = plot.subplots(2, 1, figsize=(6.0, 4.4), dpi=DPI)
    output.set_title("CTIA output and line deviation, ss, 1.62 V, -20 C", fontsize=10)
    output.plot(table["time"] * 1e6, table["v(vout)"], lw=0.8)
    output.set_xlabel("time, us")
    output.set_ylabel("vout, V")

    # the bench's one line through both integrations
    slope, intercept, _ = line_deviation(np.concatenate([taken for _, taken, _ in runs]),
                                         np.concatenate([levels for _, _, levels in runs]))
    span = ctia_linearity.SPAN[1] - ctia_linearity.SPAN[0]
    for (start, _), taken, levels in runs:
        deviation.plot(levels, 100 * (levels - slope * taken - intercept) / span, lw=0.8,
                       label="from %.0f us" % (start * 1e6))
    for limit in (-0.5, 0.5):
        deviation.axhline(limit, color="r", lw=0.8, ls=":")
    deviation.set_xlabel("vout, V")
    deviation.set_ylabel("deviation, % of span")
    deviation.legend(fontsize=8)
    for axis in (output, deviation):
        axis.grid(True, alpha=0.3)
    save(fig, out / "ctia.png", source)


# ----------------------------------------------------------------------------
# noise by block
# ----------------------------------------------------------------------------
def noise(spec, out, source):
    records = {}
    for path in sorted((spec / "model").glob("*/model.json")):
        record = json.loads(path.read_text())
        records.setdefault(record["corner"], []).append(record)
    if not records:
        raise SystemExit("plots: no model bench runs under %s" % spec)
    corners = {corner: noise_table(samples) for corner, samples in records.items()}
    blocks = sorted({block for values in corners.values() for block in values},
                    key=lambda block: -max(values.get(block, 0) for values in corners.values()))
    fig, axis = figure("Input-referred noise by block, 10 Hz to 10 kHz, model bench")
    width = 0.8 / len(corners)
    for index, corner in enumerate(sorted(corners)):
        values = [corners[corner].get(block, 0) for block in blocks]
        axis.bar(np.arange(len(blocks)) + (index - (len(corners) - 1) / 2) * width, values, width, label=corner)
    axis.axhline(80, color="r", lw=0.8, ls=":")
    axis.set_xticks(np.arange(len(blocks)))
    axis.set_xticklabels([block.replace(" and ", " & ") for block in blocks], fontsize=7, rotation=20, ha="right")
    axis.set_ylabel("rms, pA")
    axis.legend(fontsize=8)
    save(fig, out / "noise.png", source)


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet curves from a signoff run.")
    parser.add_argument("spec", type=Path, help="the run's spec folder, such as build/signoff/felsa/spec")
    parser.add_argument("--run", required=True, help="name of the run, printed on every plot")
    parser.add_argument("--output", type=Path, default=Path("doc/plots"))
    arguments = parser.parse_args()
    if not arguments.spec.is_dir():
        parser.error("%s is not a folder" % arguments.spec)
    arguments.output.mkdir(parents=True, exist_ok=True)
    source = "generated by tools/plots.py from %s" % arguments.run
    for draw in (dac, loops, ctia, trim, sequence, noise):
        draw(arguments.spec, arguments.output, source)


if __name__ == "__main__":
    main()
