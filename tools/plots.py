# ----------------------------------------------------------------------------
# plots.py   datasheet curves from a signoff run folder
# ----------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.loops import loop_gain  # noqa: E402
from felsa.wrdata import read_table  # noqa: E402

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
    fig, axis = figure("Skimmed current against trim code, tt")
    for temp in (-20, 27, 80):
        table = read_table(spec / "dac" / ("tt_temp_%d" % temp) / "dac.txt",
                           ["code", "i(v.xbol.vactive)", "i(vx)", "i(v.xbol.vblind)"])
        skim = table["i(v.xbol.vactive)"] - table["i(vx)"]
        axis.plot(table["code"], 100 * skim / table["i(v.xbol.vblind)"], "o-", ms=3, label="%d C" % temp)
    axis.plot([0, 15], [92, 107], "k:", lw=0.8, label="0.92 + 0.01 code")
    axis.set_xlabel("code")
    axis.set_ylabel("skim, % of blind current")
    axis.legend(fontsize=8)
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
    for draw in (dac, loops, trim, sequence):
        draw(arguments.spec, arguments.output, source)


if __name__ == "__main__":
    main()
