"""The long runs behind `make iip3`, `make sweeps` and `make mismatch-corners`, written to results/ as small CSV files.

Each run goes through `signoff sim`, so it uses the same cells, corners and
benches as sign-off. A run that fails is written down with its reason.
"""

import csv
import datetime
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from enstak import MeasurementError, trim
from enstak.measure import negative
from enstak.readers import read_columns
from enstak.spectrum import phasor

CONFIG = "signoff/enstak.toml"
LONG_CONFIG = "bench/long.toml"
OUT = Path("build/long")
RESULTS = Path("results")
CORES = 3
PARALLEL_RUNS = 3
FIGURE = re.compile(r"^(\w+) = (\S+)$")

IIP3_LEVELS = (-40, -35, -30)
COMPRESSION_LEVELS = (-50, -40, -30, -26, -20, -16, -12)
SUPPLIES = (1.62, 1.8, 1.98)
TEMPERATURES = (-40, 27, 85)
IF_PERIOD = 1 / 1.5e6


def simulate(config, bench, corners, out, at=(), samples=None, cores=CORES):
    """Run one bench through signoff sim; its runs' folders, by name. at holds NAME=VALUES settings."""
    command = ["signoff", "sim", config, bench, "--corner", ",".join(corners), "-j", str(cores), "--out", str(out)]
    for setting in [at] if isinstance(at, str) else at:
        command += ["--at", setting]
    if samples is not None:
        command += ["--samples", str(samples)]
    print("+ " + " ".join(command), flush=True)
    subprocess.run(command, check=False)
    folder = out / "spec" / bench
    if not folder.is_dir():
        return {}
    return {run.name: run for run in sorted(folder.iterdir()) if run.is_dir()}


def figures(run):
    """The figures that a run's scripts printed, or an error naming why there are none."""
    values = {}
    logs = [run / name for name in ("post.log", "command.log") if (run / name).is_file()]
    for log in logs:
        for line in log.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    values["error"] = f"{log.name}: cannot read {line.strip()!r}"
    if not values:
        text = " ".join(log.read_text().strip().splitlines()[-1] for log in logs if log.read_text().strip())
        values["error"] = text or "no log"
    return values


def condition(name):
    """Corner and swept settings from a run folder's name, such as tt_temp_-40."""
    corner, *pairs = name.split("_")
    settings = {}
    for key, value in zip(pairs[0::2], pairs[1::2]):
        settings[key] = float(value)
    return corner, settings


def write(name, header, rows, command):
    RESULTS.mkdir(exist_ok=True)
    path = RESULTS / name
    with open(path, "w", newline="") as output:
        output.write(f"# made by {command} on {datetime.date.today().isoformat()}, "
                     "core extracted, other cells from their netlists\n")
        writer = csv.DictWriter(output, fieldnames=header, extrasaction="ignore", lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})
    print(f"wrote {path}")


def status(values):
    return values.get("error", "ok")


# iip3

def iip3():
    rows = []
    for run in simulate(CONFIG, "model", ["tt", "slow", "fast"], OUT / "iip3_model").values():
        values = figures(run)
        corner, _ = condition(run.name)
        rows.append({"source": "model", "corner": corner, "pin_dbm": "", "cg_db": values.get("cg_model_db", ""),
                     "iip3_dbm": values.get("iip3_dbm", ""), "iip3_core_dbm": values.get("iip3_core_dbm", ""),
                     "iip3_follower_dbm": values.get("iip3_follower_dbm", ""), "status": status(values)})
    levels = ",".join(str(level) for level in IIP3_LEVELS)
    for run in simulate(LONG_CONFIG, "iip3", ["tt", "slow", "fast"], OUT / "iip3_transistors",
                        at=f"pin={levels}").values():
        values = figures(run)
        corner, settings = condition(run.name)
        rows.append({"source": "transistors", "corner": corner, "pin_dbm": settings.get("pin", ""),
                     "cg_db": values.get("cg_db", ""), "im3_low_dbc": values.get("im3_low_dbc", ""),
                     "im3_high_dbc": values.get("im3_high_dbc", ""), "iip3_dbm": values.get("iip3_dbm", ""),
                     "status": status(values)})
    header = ["source", "corner", "pin_dbm", "cg_db", "im3_low_dbc", "im3_high_dbc", "iip3_dbm", "iip3_core_dbm",
              "iip3_follower_dbm", "status"]
    write("iip3.csv", header, rows, "make iip3")


# sweeps

def model_runs():
    """The model bench at the typical corner over supply and over temperature, the nominal run shared."""
    supplies = ",".join(f"{vdd:g}" for vdd in SUPPLIES)
    temperatures = ",".join(f"{temp:g}" for temp in TEMPERATURES if temp != 27)
    return {
        "vdd": (CONFIG, "model", ["tt"], OUT / "sweep_model_vdd", f"vdd={supplies}"),
        "temp": (CONFIG, "model", ["tt"], OUT / "sweep_model_temp", f"temp={temperatures}"),
    }


def sorted_model_runs(found):
    runs = {}
    for key in ("vdd", "temp"):
        for name, run in found[key].items():
            runs[(key, condition(name)[1][key])] = run
    runs[("temp", 27.0)] = runs[("vdd", 1.8)]
    return runs


def band_rows(run):
    values = figures(run)
    path = run / "model.json"
    if not path.is_file():
        return [{"source": "model", "status": status(values)}]
    record = json.loads(path.read_text())
    band = record["band"]
    return [{"source": "model", "frequency_mhz": frequency / 1e6, "cg_db": gain, "s11_db": s11, "nf_lna_db": lna,
             "nf_dsb_db": dsb, "status": "ok"}
            for frequency, gain, s11, lna, dsb in zip(band["frequency_hz"], band["cg_db"], band["s11_db"],
                                                      band["nf_lna_db"], band["nf_dsb_db"])]


def mode_change(run):
    """IF amplitude in windows of one IF period along the whole-circuit run."""
    data = read_columns(run / "chain.txt", ["time", "v(ifip)", "v(ifin)"])
    difference = data["v(ifip)"] - data["v(ifin)"]
    rows = []
    step = IF_PERIOD / 8

    # the record opens at the first step after t = 0
    first = np.ceil(data["time"][0] / step) * step
    for start in np.arange(first, data["time"][-1] - IF_PERIOD, step):
        amplitude = abs(phasor(data["time"], difference, start, IF_PERIOD, 1.5e6))
        rows.append({"time_us": start * 1e6 + IF_PERIOD * 1e6 / 2, "if_mv": amplitude * 1e3, "status": "ok"})
    return rows


def sweeps():
    command = "make sweeps"
    temperatures = ",".join(f"{temp:g}" for temp in TEMPERATURES if temp != 27)
    levels = ",".join(str(level) for level in COMPRESSION_LEVELS)
    jobs = {
        **model_runs(),
        "noise_temp": (CONFIG, "noise", ["tt"], OUT / "sweep_noise_temp", f"temp={temperatures}"),
        "noise_vdd": (CONFIG, "noise", ["tt"], OUT / "sweep_noise_vdd", "vdd=1.62,1.98"),
        "s11_temp": (CONFIG, "s11", ["tt"], OUT / "sweep_s11", f"temp={temperatures}"),
        "s11": (CONFIG, "s11", ["tt"], OUT / "sweep_s11_nominal", ()),
        "tones": (LONG_CONFIG, "iip3", ["tt"], OUT / "sweep_compression", [f"pin={levels}", "tones=1"]),
        "chain": (CONFIG, "chain", ["tt"], OUT / "sweep_chain", ()),
    }

    # a few signoff runs at once, each on a few cores
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = {key: pool.submit(simulate, *job) for key, job in jobs.items()}
    found = {key: future.result() for key, future in futures.items()}
    model = sorted_model_runs(found)
    noise = {**found["noise_temp"], **found["noise_vdd"]}
    s11 = {**found["s11_temp"], **found["s11"]}
    tones = found["tones"]
    chain = found["chain"]

    # band at the typical corner
    rows = band_rows(model[("vdd", 1.8)])
    for name, run in s11.items():
        corner, settings = condition(name)
        if settings:
            continue
        values = figures(run)
        for label, frequency in (("402", 402.0), ("403p5", 403.5), ("405", 405.0)):
            rows.append({"source": "transistors", "frequency_mhz": frequency,
                         "s11_db": values.get(f"full_{label}_db", ""), "status": status(values)})
    gain = figures(model[("vdd", 1.8)])
    rows.append({"source": "transistors", "frequency_mhz": 403.5, "cg_db": gain.get("cg_transistor_db", ""),
                 "status": status(gain)})
    write("band.csv", ["source", "frequency_mhz", "cg_db", "s11_db", "nf_lna_db", "nf_dsb_db", "status"], rows, command)

    # supply and temperature
    rows = []
    for (key, value), run in sorted(model.items()):
        values = figures(run)
        setting = {"vdd": 1.8, "temp": 27.0, key: value}
        rows.append({"source": "model", **setting, "cg_db": values.get("cg_model_db", ""),
                     "s11_max_db": values.get("s11_max_db", ""), "nf_lna_db": values.get("nf_lna_db", ""),
                     "nf_dsb_db": values.get("nf_dsb_db", ""), "iip3_dbm": values.get("iip3_dbm", ""),
                     "status": status(values)})
        rows.append({"source": "transistors", **setting, "cg_db": values.get("cg_transistor_db", ""),
                     "status": status(values)})
    for bench, runs, names in (("noise", noise, {"nf_full_db": "nf_lna_db"}),
                               ("s11", s11, {"full_max_db": "s11_max_db"})):
        for name, run in runs.items():
            values = figures(run)
            _, settings = condition(name)
            setting = {"vdd": 1.8, "temp": 27.0, **settings}
            rows.append({"source": "transistors", **setting, "status": status(values),
                         **{column: values.get(figure, "") for figure, column in names.items()}})
    write("conditions.csv", ["source", "vdd", "temp", "cg_db", "s11_max_db", "nf_lna_db", "nf_dsb_db", "iip3_dbm",
                             "status"], rows, command)

    # compression at the typical corner
    record = model[("vdd", 1.8)] / "model.json"
    rows = []
    if record.is_file():
        curve = json.loads(record.read_text())["compression"]
        rows += [{"source": "model", "pin_dbm": power, "compression_db": loss, "status": "ok"}
                 for power, loss in zip(curve["power_dbm"], curve["loss_db"])]
    points = {condition(name)[1].get("pin"): figures(run) for name, run in tones.items()}
    small = points.get(float(COMPRESSION_LEVELS[0]), {}).get("cg_db")
    for power, values in sorted(points.items()):
        loss = small - values["cg_db"] if small is not None and "cg_db" in values else ""
        rows.append({"source": "transistors", "pin_dbm": power, "cg_db": values.get("cg_db", ""),
                     "compression_db": loss, "status": status(values)})
    write("compression.csv", ["source", "pin_dbm", "cg_db", "compression_db", "status"], rows, command)

    # mode change
    rows = []
    for run in chain.values():
        try:
            rows = mode_change(run)
        except MeasurementError as error:
            rows = [{"status": str(error)}]
    write("mode_change.csv", ["time_us", "if_mv", "status"], rows, command)


# mismatch at the slow and fast corners

MISMATCH_FIGURES = ("iq_gain_signed_db", "iq_phase_signed_deg", "cg_full_db", "lo_leak_402_dbm", "lo_leak_804_dbm",
                    "lo_feedthrough_dbv", "if_offset_mv")


def mismatch_corners():
    rows = []
    for name, run in simulate(CONFIG, "mismatch", ["slow", "fast"], OUT / "mismatch_corners", samples=20,
                              cores=8).items():
        values = figures(run)
        corner, _, sample = name.partition("_sample_")
        rows.append({"corner": corner, "sample": sample, "status": status(values),
                     **{figure: values.get(figure, "") for figure in MISMATCH_FIGURES}})
    rows.sort(key=lambda row: (row["corner"], int(row["sample"]) if row["sample"].isdigit() else 0))
    write("mismatch_corners.csv", ["corner", "sample", *MISMATCH_FIGURES, "status"], rows, "make mismatch-corners")


# channel filter: the trim table, its response, the seeds and the chain noise against the if

TRIM_FIGURES = ("trim_code", "centre_mhz", "centre_error_pct", "gain_db", "acr_300_db", "acr_600_db",
                "image_rejection_db", "front_image_rejection_db", "filter_image_rejection_db", "input_kohm",
                "input_pf", "input_dc_ua", "filter_power_mw", "filter_power_sniff_uw", "centre_mid_code_mhz")
UNTRIMMED_CODE = 16


def response_rows(corner, run, code):
    """The filter's passband-sense gain at the code found and at the middle code, and its image-sense leak."""
    rows = []
    curves = (("trimmed", run / "filter_pass.txt", code), ("untrimmed", run / f"filter_search_{UNTRIMMED_CODE}.txt",
                                                            UNTRIMMED_CODE))
    for name, path, used in curves:
        data = read_columns(path, trim.FILTER_VECTORS)
        for frequency, value in zip(data["frequency"].real, trim.passband_gain(data)):
            rows.append({"corner": corner, "curve": name, "code": used, "frequency_mhz": frequency / 1e6,
                         "gain_db": 20 * np.log10(value), "status": "ok"})
    image = read_columns(run / "filter_image.txt", trim.FILTER_VECTORS)
    leak = np.abs(np.stack(trim.channels(image, "out"))).max(axis=0) / np.abs(negative(*trim.channels(image, "if")))
    for frequency, value in zip(image["frequency"].real, leak):
        rows.append({"corner": corner, "curve": "image", "code": code, "frequency_mhz": -frequency / 1e6,
                     "gain_db": 20 * np.log10(value), "status": "ok"})
    return rows


def channel_filter():
    corners = simulate(CONFIG, "trim", ["slow", "fast"], OUT / "filter_corners", samples=0, cores=2)
    typical = simulate(CONFIG, "trim", ["tt"], OUT / "filter_typical", samples=20, cores=6)
    table, responses, seeds = [], [], []
    for name, run in {**typical, **corners}.items():
        values = figures(run)
        corner, _, sample = name.partition("_sample_")
        if sample:
            seeds.append({"sample": int(sample), "status": status(values),
                          **{figure: values.get(figure, "") for figure in TRIM_FIGURES}})
            continue
        table.append({"corner": corner, "status": status(values),
                      **{figure: values.get(figure, "") for figure in TRIM_FIGURES}})
        if "trim_code" in values:
            try:
                responses += response_rows(corner, run, int(values["trim_code"]))
            except MeasurementError as error:
                responses.append({"corner": corner, "status": str(error)})
    order = {"tt": 0, "slow": 1, "fast": 2}
    table.sort(key=lambda row: order.get(row["corner"], 3))
    seeds.sort(key=lambda row: row["sample"])
    write("trim.csv", ["corner", *TRIM_FIGURES, "status"], table, "make filter")
    write("image_rejection_seeds.csv", ["sample", *TRIM_FIGURES, "status"], seeds, "make filter")
    write("filter_response.csv", ["corner", "curve", "code", "frequency_mhz", "gain_db", "status"], responses,
          "make filter")

    # chain noise figure against the if, model at tt
    model = simulate(CONFIG, "model", ["tt"], OUT / "filter_model", cores=1)
    rows = []
    for name, run in model.items():
        try:
            record = json.loads((run / "model.json").read_text())["filter"]
        except (OSError, KeyError, ValueError) as error:
            rows.append({"source": "model", "status": f"no model record: {error}"})
            continue
        for frequency, value in zip(record["frequency_hz"], record["nf_dsb_db"]):
            rows.append({"source": "model", "if_mhz": frequency / 1e6, "nf_dsb_db": value, "code": record["code"],
                         "status": "ok"})
    write("chain_noise_if.csv", ["source", "if_mhz", "nf_dsb_db", "code", "status"], rows, "make filter")


# whole receiver through the channel filter at tt

def receiver():
    runs = simulate(CONFIG, "trim", ["tt"], OUT / "receiver_trim", samples=0, cores=1)
    composed = figures(runs["tt"]) if "tt" in runs else {"error": "the trim bench left no tt run"}
    if "trim_code" not in composed:
        write("receiver.csv", ["source", "status"], [{"source": "trim", "status": status(composed)}], "make receiver")
        return
    code = int(composed["trim_code"])
    Path("build").mkdir(exist_ok=True)
    Path("build/receiver_nodeset.spice").write_text(trim.filter_nodeset("xdut.xfilter", 1.8, 1.8 - 0.96))
    runs = simulate(LONG_CONFIG, "receiver", ["tt"], OUT / "receiver", at=["tone=1,-1", f"code={code}"], cores=2)
    tones = {}
    for name, run in runs.items():
        values = figures(run)
        _, settings = condition(name)
        tones["signal" if settings.get("tone", 0) > 0 else "image"] = values
    rows = [{"source": "composition (trim bench)", "code": code,
             "image_rejection_db": composed.get("image_rejection_db", ""),
             "front_image_rejection_db": composed.get("front_image_rejection_db", ""),
             "filter_gain_db": composed.get("gain_db", ""), "status": status(composed)}]
    signal, image = tones.get("signal", {"error": "no run"}), tones.get("image", {"error": "no run"})
    row = {"source": "transient (receiver bench)", "code": code, "status": status(signal) if "error" in signal
           else status(image)}
    if "error" not in signal and "error" not in image:
        row.update({
            "image_rejection_db": 20 * np.log10(signal["out_positive_mv"] / image["out_positive_mv"]),
            "front_image_rejection_db": 20 * np.log10(signal["if_positive_mv"] / image["if_positive_mv"]),
            "filter_gain_db": 20 * np.log10(signal["out_positive_mv"] / signal["if_positive_mv"]),
            "cg_receiver_db": signal["cg_receiver_db"],
        })
    rows.append(row)
    header = ["source", "code", "image_rejection_db", "front_image_rejection_db", "filter_gain_db", "cg_receiver_db",
              "status"]
    write("receiver.csv", header, rows, "make receiver")


if __name__ == "__main__":
    targets = {"iip3": iip3, "sweeps": sweeps, "mismatch-corners": mismatch_corners, "filter": channel_filter,
               "receiver": receiver}
    if len(sys.argv) != 2 or sys.argv[1] not in targets:
        print(f"usage: python -m enstak.records {{{','.join(targets)}}}", file=sys.stderr)
        sys.exit(2)
    targets[sys.argv[1]]()
