import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from scipy.signal.windows import hann

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.loop import Loop, simulate
from model.spectrum import FS, WARMUP, coherent_tone
from papmod.loopbench import figures
from papmod.measure import density, overload, settling
from papmod.measure.table import read_table

# decisions in the running density of the overload plot
WINDOW = 32


def printed(path):
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing")
    return figures(path.read_text())


def one(pattern, folder):
    found = sorted(folder.glob(pattern))
    if len(found) != 1:
        raise SystemExit(f"plots: {len(found)} matches of {pattern} under {folder}, one wanted")
    return found[0]


def save(figure, path, source):
    figure.text(0.01, 0.01, source, fontsize=6, color="0.4")
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"written {path}")


def spectrum(records, out):
    path = one("model/spec/model/*/parameters.json", records)
    loop = Loop.from_parameters(json.loads(path.read_text()))
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    for axis, (osr, target, samples) in zip(axes, ((256, 1e3, 2 ** 18), (64, 4e3, 2 ** 16))):
        tone_bin, exact = coherent_tone(samples, target)
        time = np.arange(WARMUP + samples) / FS
        bits = simulate(loop, loop.vref_v / 2 * np.sin(2 * np.pi * exact * time), seed=1)[WARMUP:]
        window = hann(samples, sym=False)
        power = np.abs(np.fft.rfft(bits * window)) ** 2
        # full scale: a sine of amplitude 1 in the bitstream's units
        power /= (window.sum() / 2) ** 2
        frequency = np.arange(len(power)) * FS / samples
        axis.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-30), linewidth=0.5)
        axis.axvline(FS / (2 * osr), color="0.5", linestyle="--", linewidth=0.8)
        axis.set_title(f"OSR {osr}, -6 dBFS at {exact:.0f} Hz")
        axis.set_xlabel("frequency (Hz)")
        axis.set_ylim(-180, 5)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("power (dBFS, Hann window)")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, out / "spectrum.png", f"model, parameters of {path.parent.name} from make records")


def dynamic_range(records, out):
    path = records / "sweep.csv"
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing, run make sweep")
    table = np.genfromtxt(path, delimiter=",", names=True)
    figure, axis = plt.subplots(figsize=(6, 3.4))
    axis.plot(table["level_dbfs"], table["sndr_osr256_db"], "o-", markersize=3, label="OSR 256, 1 kHz")
    axis.plot(table["level_dbfs"], table["sndr_osr64_db"], "s-", markersize=3, label="OSR 64, 4 kHz")
    axis.axhline(84, color="0.5", linestyle="--", linewidth=0.8)
    axis.axhline(66, color="0.5", linestyle=":", linewidth=0.8)
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, out / "dynamic_range.png", "model, make sweep on the ff_hot parameters of make records")


def transfer(run, out):
    runs = sorted((run / "spec" / "agreement").glob("*/command.log"))
    if not runs:
        raise SystemExit(f"plots: no agreement runs under {run}")
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for marker, corner in zip("os^", ("tt", "ss_cold", "ff_hot")):
        points = []
        for log in runs:
            name = log.parent.name
            if not name.startswith(corner + "_"):
                continue
            values = printed(log)
            vin = float(re.search(r"vin_(-?[0-9.]+)", name).group(1))
            error = values["signed_error"]
            points.append((vin, error, error + values["density_diff_signed"]))
        if not points:
            raise SystemExit(f"plots: no agreement runs at {corner}")
        points.sort()
        vin, transistors, model = (np.array(column) for column in zip(*points))
        axis.plot(vin, transistors * 400, marker, label=f"transistors, {corner}", fillstyle="none")
        axis.plot(vin, model * 400, marker, label=f"model, {corner}", markersize=3)
    axis.set_xlabel("differential DC input (V)")
    axis.set_ylabel("density error (decisions of 400)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, out / "transfer.png", "agreement bench of signoff run signoff/papmod.toml, 400 cycles from reset")


def offset_histogram(run, out, corner):
    logs = sorted((run / "spec" / "offset").glob(f"{corner}_sample_*/post.log"))
    values = [printed(log)["vos_mv"] for log in logs]
    if len(values) < 30:
        raise SystemExit(f"plots: {len(values)} offset samples at {corner}, 30 wanted")
    values = np.array(values) * 1e3
    figure, axis = plt.subplots(figsize=(5, 3.2))
    axis.hist(values, bins=12, color="0.6", edgecolor="0.2")
    mean, sigma = values.mean(), values.std(ddof=1)
    for edge in (mean - 3 * sigma, mean + 3 * sigma):
        axis.axvline(edge, color="k", linestyle="--", linewidth=0.8)
    axis.set_xlabel("input-referred offset (uV)")
    axis.set_ylabel("samples")
    axis.set_title(f"extracted int1, {corner}, {len(values)} samples, mean +/- 3 sigma dashed", fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, out / "offset.png", "offset bench of signoff run signoff/papmod.toml")


def settling_step(records, out):
    folder = one("settling/spec/settling/*temp_125*", records)
    table = read_table(folder / "settle.dat", settling.COLUMNS)
    _, _, start, stop = settling.step_window(table)
    figures = settling.measure(table)
    time = np.array(table["time"])
    v1 = np.array(table["v1"])
    keep = (time >= start - 20e-9) & (time <= start + 400e-9)
    final = np.interp(stop, time, v1)
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.2))
    axes[0].plot((time[keep] - start) * 1e9, v1[keep], linewidth=0.8)
    axes[0].set_ylabel("v1, differential (V)")
    error = np.abs(v1[keep] - final) / abs(figures["step_v"]) * 100
    axes[1].semilogy((time[keep] - start) * 1e9, np.maximum(error, 1e-4), linewidth=0.8)
    axes[1].axhline(0.1, color="k", linestyle="--", linewidth=0.8)
    axes[1].axvline(figures["t_settle_ns"], color="0.5", linestyle=":", linewidth=0.8)
    axes[1].set_ylabel("error from the settled value (% of step)")
    for axis in axes:
        axis.set_xlabel("time from phase 2 rising (ns)")
        axis.grid(True, linewidth=0.3)
    axes[1].set_title(f"0.1% at {figures['t_settle_ns']:.1f} ns", fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, out / "settling.png", f"settling bench, extracted int1, ss, 1.62 V, 125 C, {folder.name}")


def overload_record(records, out):
    folder = one("overload/spec/overload/*", records)
    table = read_table(folder / "overload.dat", overload.COLUMNS)
    bits = np.array(density.decisions(table))
    over = int(table["over"][0])
    figures = overload.measure(table)
    window = WINDOW
    running = np.convolve(bits, np.ones(window) / window, mode="valid")
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(np.arange(window, len(bits) + 1), running, linewidth=0.8)
    axis.axvline(over, color="k", linestyle="--", linewidth=0.8)
    axis.axhline((1 + table["vin"][0] / table["vref"][0]) / 2, color="0.5", linewidth=0.8)
    axis.set_xlabel("decision after reset")
    axis.set_ylabel("density of the last 32 decisions")
    axis.set_title(f"1.1 x full scale for {over} cycles, then 0.4 V; ones held for "
                   f"{figures['recovery_cycles']:.0f} more decisions", fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, out / "overload.png", f"overload record, tt, {folder.name}")


def main(arguments):
    if len(arguments) != 3:
        print("usage: plots.py SIGNOFF_RUN RECORDS OUT", file=sys.stderr)
        return 2
    run, records, out = (Path(argument) for argument in arguments)
    spectrum(records, out)
    dynamic_range(records, out)
    settling_step(records, out)
    overload_record(records, out)
    transfer(run, out)
    offset_histogram(run, out, "ff_hot")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
