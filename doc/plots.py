"""Draws the datasheet's curves from the CSV files in results/ (python doc/plots.py)."""

import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "results"
DOC = ROOT / "doc"
SIZE = (5.0, 3.2)


def table(name):
    with open(RESULTS / name) as source:
        rows = [row for row in csv.DictReader(line for line in source if not line.startswith("#"))]
    return rows


def series(rows, x, y, source, **match):
    points = []
    for row in rows:
        if row["source"] != source or row["status"] != "ok" or not row[y] or not row[x]:
            continue
        if any(not row[key] or float(row[key]) != value for key, value in match.items()):
            continue
        points.append((float(row[x]), float(row[y])))
    points.sort()
    return [point[0] for point in points], [point[1] for point in points]


def finish(figure, axes, name):
    for axis in axes:
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7, loc="best")
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=100)
    plt.close(figure)


def band():
    rows = table("band.csv")
    figure, (gain, match) = plt.subplots(1, 2, figsize=(7.0, 3.0))
    gain.plot(*series(rows, "frequency_mhz", "cg_db", "model"), "-", label="model")
    gain.plot(*series(rows, "frequency_mhz", "cg_db", "transistors"), "o", label="transistors")
    gain.axhline(16, color="gray", linestyle=":", linewidth=1)
    gain.set_ylim(14, 30)
    gain.set_xlabel("RF frequency (MHz), IF 1.5 MHz")
    gain.set_ylabel("conversion gain (dB)")
    match.plot(*series(rows, "frequency_mhz", "s11_db", "model"), "-", label="model")
    match.plot(*series(rows, "frequency_mhz", "s11_db", "transistors"), "o", label="transistors")
    match.axhline(-9, color="gray", linestyle=":", linewidth=1)
    match.set_ylim(-25, -5)
    match.set_xlabel("RF frequency (MHz)")
    match.set_ylabel("S11, full mode (dB)")
    finish(figure, (gain, match), "band.png")


def noise():
    rows = table("conditions.csv")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(*series(rows, "temp", "nf_lna_db", "model", vdd=1.8), "-", label="LNA, model")
    axis.plot(*series(rows, "temp", "nf_lna_db", "transistors", vdd=1.8), "o", label="LNA, .noise on transistors")
    axis.plot(*series(rows, "temp", "nf_dsb_db", "model", vdd=1.8), "--", label="chain, DSB, model estimate")
    axis.axhline(4, color="gray", linestyle=":", linewidth=1)
    axis.axhline(8, color="gray", linestyle="--", linewidth=1)
    axis.set_ylim(0, 9)
    axis.set_xlabel("temperature (C), tt, 1.8 V")
    axis.set_ylabel("noise figure (dB)")
    finish(figure, [axis], "noise_temperature.png")


def compression():
    rows = table("compression.csv")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(*series(rows, "pin_dbm", "compression_db", "model"), "-", label="model, third order")
    axis.plot(*series(rows, "pin_dbm", "compression_db", "transistors"), "o", label="transistors")
    axis.axvline(-26, color="gray", linestyle=":", linewidth=1)
    axis.set_xlabel("available input power (dBm), tt")
    axis.set_ylabel("gain compression (dB)")
    finish(figure, [axis], "compression.png")


def mode_change():
    rows = [row for row in table("mode_change.csv") if row["status"] == "ok"]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot([float(row["time_us"]) for row in rows], [float(row["if_mv"]) for row in rows], "-",
              label="differential IF amplitude")
    axis.set_xlabel("time (us), tt")
    axis.set_ylabel("IF amplitude (mV)")
    finish(figure, [axis], "mode_change.png")


def filter_response():
    rows = [row for row in table("filter_response.csv") if row["status"] == "ok"]
    figure, axis = plt.subplots(figsize=(6.0, 3.4))
    styles = {"tt": "-", "slow": "--", "fast": ":"}
    for corner, style in styles.items():
        for curve, colour in (("trimmed", "C0"), ("untrimmed", "C1"), ("image", "C2")):
            points = sorted((float(row["frequency_mhz"]), float(row["gain_db"])) for row in rows
                            if row["corner"] == corner and row["curve"] == curve)
            if not points:
                continue
            code = next(row["code"] for row in rows if row["corner"] == corner and row["curve"] == curve)
            label = {"trimmed": f"{corner}, code {code}", "untrimmed": f"{corner}, untrimmed (code {code})",
                     "image": f"{corner}, image sense"}[curve]
            axis.plot([point[0] for point in points], [point[1] for point in points], style, color=colour,
                      label=label, linewidth=1)
    axis.axhline(-3, color="gray", linestyle=":", linewidth=1)
    axis.set_ylim(-90, 5)
    axis.set_xlabel("IF frequency (MHz), negative: the image's sense")
    axis.set_ylabel("filter gain (dB)")
    figure.subplots_adjust(right=0.62)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=6, loc="center left", bbox_to_anchor=(1.02, 0.5))
    figure.savefig(DOC / "filter_response.png", dpi=100, bbox_inches="tight")
    plt.close(figure)


def image_rejection_seeds():
    rows = [row for row in table("image_rejection_seeds.csv") if row["status"] == "ok"]
    figure, axis = plt.subplots(figsize=SIZE)
    samples = [int(row["sample"]) for row in rows]
    axis.plot(samples, [float(row["image_rejection_db"]) for row in rows], "o", label="receiver, composed")
    axis.plot(samples, [float(row["front_image_rejection_db"]) for row in rows], "x", label="front end alone")
    axis.axhline(30, color="gray", linestyle=":", linewidth=1)
    axis.set_xticks(samples)
    axis.tick_params(axis="x", labelsize=6)
    axis.set_xlabel("mismatch sample, tt")
    axis.set_ylabel("image rejection (dB)")
    finish(figure, [axis], "image_rejection_seeds.png")


def chain_noise_if():
    rows = table("chain_noise_if.csv")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(*series(rows, "if_mhz", "nf_dsb_db", "model"), "-", label="chain with the filter, DSB, model")
    axis.axvspan(1.35, 1.65, color="gray", alpha=0.15)
    axis.set_xlabel("IF frequency (MHz), tt, code found at tt")
    axis.set_ylabel("noise figure (dB)")
    finish(figure, [axis], "chain_noise_if.png")


if __name__ == "__main__":
    band()
    noise()
    compression()
    mode_change()
    filter_response()
    image_rejection_seeds()
    chain_noise_if()
