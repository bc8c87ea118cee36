# ----------------------------------------------------------------------------
# trim.py   production trim of 640 modelled columns
# ----------------------------------------------------------------------------
import argparse
import json
import math
import subprocess
import sys
from datetime import date
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from felsa import model  # noqa: E402

COLUMNS     = 640
SEED        = 640
SPREAD      = 0.03
LIMIT_LSB   = 1.0
CHECK_TEMPS = (-20, 80)
SWEEP       = np.arange(-20, 81, 5)
NAMES       = ("mirror_ratio", "leg0", "leg1", "leg2", "leg3", "offset_active_v", "drift_active_v_k",
               "offset_blind_v", "drift_blind_v_k")


# ----------------------------------------------------------------------------
# Sampled columns
# ----------------------------------------------------------------------------

def read_samples(folder):
    """Every sample's model.json under a signoff sim output folder."""
    paths = sorted(Path(folder).glob("**/model.json"))
    if not paths:
        raise ValueError("%s holds no model.json; run the model bench first" % folder)
    samples = []
    for path in paths:
        try:
            record = json.loads(path.read_text())
            values = record["parameters"]
            record["vector"] = [values["mirror_ratio"], *values["leg_weights"], values["offset_active_v"],
                                values["drift_active_v_k"], values["offset_blind_v"], values["drift_blind_v_k"]]
            if len(record["vector"]) != len(NAMES) or not all(math.isfinite(v) for v in record["vector"]):
                raise ValueError("garbled parameters")
            for key in ("transistor_pct", "model_pct"):
                record[key] = {int(float(temp)): float(value) for temp, value in record[key].items()}
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise ValueError("cannot read %s: %s" % (path, error)) from error
        record["path"] = path
        samples.append(record)
    return samples


def parameters_of(vector):
    return model.Parameters(mirror_ratio=vector[0], leg_weights=vector[1:5], offset_active_v=vector[5],
                            drift_active_v_k=vector[6], offset_blind_v=vector[7], drift_blind_v_k=vector[8])


# ----------------------------------------------------------------------------
# Modelled array
# ----------------------------------------------------------------------------

def draw_columns(vectors, count=COLUMNS, seed=SEED):
    """Parameter sets of an array, drawn from the mean and covariance of the
    sampled columns, each with its own active bolometer within the spread."""
    vectors = np.asarray(vectors, dtype=float)
    if vectors.ndim != 2 or vectors.shape[1] != len(NAMES) or len(vectors) < len(NAMES) + 1:
        raise ValueError("need at least %d sampled columns of %d parameters" % (len(NAMES) + 1, len(NAMES)))
    generator = np.random.default_rng(seed)
    drawn = generator.multivariate_normal(vectors.mean(axis=0), np.cov(vectors, rowvar=False), size=count)
    ratios = 1 + generator.uniform(-SPREAD, SPREAD, size=count)
    return drawn, ratios


def trimmed_residuals(drawn, ratios, temps):
    """Residual in LSB of every column at each temperature, at the code that
    the 27 C search keeps on the model."""
    residuals = np.empty((len(drawn), len(temps)))
    codes = np.empty(len(drawn), dtype=int)
    for row, (vector, ratio) in enumerate(zip(drawn, ratios)):
        parameters = parameters_of(vector)
        codes[row] = model.trim_code(parameters, ratio)
        residuals[row] = [model.residual_pct(parameters, ratio, codes[row], temp) for temp in temps]
    return residuals, codes


def summary(residuals):
    """Spread, worst value and share within the limit of one column set."""
    residuals = np.asarray(residuals, dtype=float)
    if residuals.size == 0 or not np.all(np.isfinite(residuals)):
        raise ValueError("no finite residuals to sum up")
    return {"sigma": float(residuals.std(ddof=1)) if residuals.size > 1 else 0.0,
            "mean": float(residuals.mean()),
            "worst": float(residuals.flat[np.argmax(np.abs(residuals))]),
            "within": float(np.mean(np.abs(residuals) <= LIMIT_LSB))}


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def plots(residuals, sweep, folder, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    edges = np.arange(-1.5, 1.51, 0.1)
    for column, temp in enumerate(CHECK_TEMPS):
        axis.hist(residuals[:, column], bins=edges, histtype="step", linewidth=1.5, label="%d C" % temp)
    for limit in (-LIMIT_LSB, LIMIT_LSB):
        axis.axvline(limit, color="grey", linestyle="--", linewidth=1)
    axis.set_xlabel("post-trim residual (LSB)")
    axis.set_ylabel("columns")
    axis.set_title("%d modelled columns, slow corner, trimmed at 27 C" % len(residuals))
    axis.legend()
    figure.text(0.99, 0.01, "generated by tools/trim.py, " + run, ha="right", va="bottom", fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(folder / "trim_histogram.png")

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.fill_between(SWEEP, sweep.min(axis=0), sweep.max(axis=0), color="tab:blue", alpha=0.25, label="all columns")
    mean, sigma = sweep.mean(axis=0), sweep.std(axis=0, ddof=1)
    axis.plot(SWEEP, mean, color="tab:blue", label="mean")
    axis.plot(SWEEP, mean + 3 * sigma, color="tab:blue", linestyle=":", label="mean +- 3 sigma")
    axis.plot(SWEEP, mean - 3 * sigma, color="tab:blue", linestyle=":")
    for limit in (-LIMIT_LSB, LIMIT_LSB):
        axis.axhline(limit, color="grey", linestyle="--", linewidth=1)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("post-trim residual (LSB)")
    axis.set_title("%d modelled columns, slow corner" % len(sweep))
    axis.legend(loc="lower left", fontsize=8)
    figure.text(0.99, 0.01, "generated by tools/trim.py, " + run, ha="right", va="bottom", fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(folder / "trim_temperature.png")
    plt.close("all")


def noise_table(samples):
    """Each block's contribution in pA, rms over the samples."""
    blocks = {}
    for sample in samples:
        for block, value in sample["parameters"]["noise_a"].items():
            blocks.setdefault(block, []).append(1e12 * value)
    if not blocks or len({len(values) for values in blocks.values()}) != 1:
        raise ValueError("the samples do not all give the same noise blocks")
    return {block: float(np.sqrt(np.mean(np.square(values)))) for block, values in blocks.items()}


def commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an uncommitted tree"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Production trim of 640 modelled columns.")
    parser.add_argument("runs", help="signoff sim output folder of the model bench")
    parser.add_argument("--plots", default="doc/plots", help="folder for the PNG plots")
    parser.add_argument("--report", default="doc/trim.rst", help="generated datasheet section")
    parser.add_argument("--samples", type=int, default=40, help="sampled columns the run must hold")
    arguments = parser.parse_args(argv)

    try:
        samples = read_samples(arguments.runs)
        if len(samples) != arguments.samples:
            raise ValueError("%s holds %d sampled columns, not %d" % (arguments.runs, len(samples),
                                                                      arguments.samples))
        corners = {sample["corner"] for sample in samples}
        drawn, ratios = draw_columns([sample["vector"] for sample in samples])
        sweep, codes = trimmed_residuals(drawn, ratios, SWEEP)
        residuals = sweep[:, [list(SWEEP).index(temp) for temp in CHECK_TEMPS]]
        modelled = {temp: summary(residuals[:, column]) for column, temp in enumerate(CHECK_TEMPS)}
        sampled = {temp: summary([sample["transistor_pct"][temp] for sample in samples]) for temp in CHECK_TEMPS}
        both = np.abs(residuals).max(axis=1) <= LIMIT_LSB
        transistor_both = [max(abs(sample["transistor_pct"][temp]) for temp in CHECK_TEMPS) <= LIMIT_LSB
                           for sample in samples]
        error = max(abs(sample["model_pct"][temp] - sample["transistor_pct"][temp])
                    for sample in samples for temp in sample["transistor_pct"])
        agreeing = sum(sample["code"] == sample["model_code"] for sample in samples)
        noise = noise_table(samples)
    except ValueError as error:
        sys.exit("trim: %s" % error)

    run = "make trim at %s on %s, %d transistor samples at %s" % (commit(), date.today().isoformat(),
                                                                 len(samples), ", ".join(sorted(map(str, corners))))
    lines = [
        "Post-trim residual, trimmed at 27 C, in LSB (%s)." % run,
        "",
        "%-22s %8s %8s %8s %8s %10s" % ("columns", "temp C", "mean", "sigma", "worst", "within 1"),
    ]
    for temp in CHECK_TEMPS:
        for name, figures, count in (("model", modelled, COLUMNS), ("transistors", sampled, len(samples))):
            figure = figures[temp]
            lines.append("%-22s %8d %8.3f %8.3f %8.3f %9.1f%%" % ("%s, %d" % (name, count), temp, figure["mean"],
                                                                 figure["sigma"], figure["worst"],
                                                                 100 * figure["within"]))
    lines += [
        "",
        "within 1.0 LSB at both temperatures: model %d of %d (%.1f %%), transistors %d of %d" % (
            both.sum(), COLUMNS, 100 * both.mean(), sum(transistor_both), len(samples)),
        "codes kept by the model search: %d to %d" % (codes.min(), codes.max()),
        "model against transistors on the sampled columns: worst %.4f %% of i_b, same code on %d of %d" % (
            error, agreeing, len(samples)),
        "",
        "Input-referred noise over 10 Hz to 10 kHz, rms over the samples, in pA:",
    ]
    shares = model.noise_shares({block: value for block, value in noise.items() if block != "bolometers"})
    macro = model.noise_rms([value for block, value in noise.items() if block != "bolometers"])
    for block in sorted(shares, key=shares.get, reverse=True):
        lines.append("%-22s %8.1f pA %6.1f %%" % (block, noise[block], 100 * shares[block]))
    lines.append("%-22s %8.1f pA" % ("macro total", macro))
    if "bolometers" in noise:
        lines.append("%-22s %8.1f pA, apart" % ("bolometers", noise["bolometers"]))
    print("\n".join(lines))

    plots(residuals, sweep, Path(arguments.plots), run)
    text = [".. Generated by make trim (tools/trim.py); do not edit.", "", "::", ""]
    text += ["   " + line if line else "" for line in lines]
    Path(arguments.report).write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
