"""Plots for the documentation"""

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from coctick import jitter, measure, ngspice  # noqa: E402


def tuning_curves(tables, output):
    """Each band's span from integral code 64 to 0, for one or more band tables."""
    figure, axis = plt.subplots(figsize=(7, 4), dpi=90)
    for index, (label, path) in enumerate(tables):
        with open(path) as stream:
            rows = list(csv.DictReader(stream))
        if not rows:
            raise ValueError(f"{path} holds no band")
        band = np.array([int(row["band"]) for row in rows])
        fast = np.array([float(row["f_integral0_hz"]) for row in rows]) / 1e9
        slow = np.array([float(row["f_integral64_hz"]) for row in rows]) / 1e9
        axis.vlines(band, slow, fast, linewidth=2, label=label, colors=f"C{index}")
    axis.axhspan(4.0, 6.0, color="0.9", zorder=0)
    axis.set_xlabel("band code (64 d + c)")
    axis.set_ylabel("frequency (GHz), integral 64 to 0")
    axis.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def lock_transient(settle, vdd, output):
    """Phase error and integral code of the settling run against time."""
    table = ngspice.read_wrdata(settle)
    time = table[:, 0]
    ref = measure.crossings(time, table[:, 1], vdd / 2)
    div = measure.crossings(time, table[:, 2], vdd / 2)
    times, errors = measure.phase_errors(ref, div)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5), dpi=90)
    top.plot(times * 1e9, errors * 1e12, ".-")
    top.axhspan(-20, 20, color="0.9", zorder=0)
    top.set_ylabel("phase error (ps)")
    bottom.plot(time * 1e9, table[:, 7])
    bottom.set_ylabel("integral code")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def phase_noise(spectra_path, output):
    """Phase noise at the output frequency by source, from the spectra of a jitter estimate."""
    spectra, data = jitter.read_spectra(spectra_path)
    figure, axis = plt.subplots(figsize=(7, 4.5), dpi=90)
    for index, name in enumerate(jitter.SOURCES):
        if name not in spectra:
            raise ValueError(f"{spectra_path} holds no spectrum of {name}")
        frequency, psd = spectra[name]

        # Leave out offsets outside the plot and sources that are silent there
        keep = (frequency >= jitter.PLOT_HZ[0]) & (frequency <= jitter.PLOT_HZ[1]) & (psd > 0)
        if np.any(keep):
            figure_ps = data["sources"][name]
            axis.semilogx(frequency[keep], jitter.phase_noise_dbc(psd[keep], data["f_out_hz"]), color=f"C{index}",
                          label=f"{name} {figure_ps:.2f} ps")
    frequency, psd = spectra["total"]
    keep = np.isfinite(psd) & (psd > 0)
    axis.semilogx(frequency[keep], jitter.phase_noise_dbc(psd[keep], data["f_out_hz"]), color="k", linewidth=2,
                  label=f"total {data['jitter_ps']:.2f} ps")
    axis.axvspan(*jitter.BAND_HZ, color="0.93", zorder=0)
    axis.set_xlim(*jitter.PLOT_HZ)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel(f"phase noise at {data['f_out_hz'] / 1e9:.1f} GHz (dBc/Hz)")
    axis.set_title("estimate: model with BSIM-CMG default noise, rms over 1-100 MHz", fontsize=10)
    axis.legend(loc="lower left", fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/coctick/spec", help="a signoff run's spec folder")
    parser.add_argument("--loop-run", help="the spec folder of the loop run, if not the same run")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    run, out = Path(args.run), Path(args.out)
    tables = [(f"tt, {temp} C", run / "dco" / f"tt_temp_{temp}" / "dco" / "band_table.csv") for temp in ("-40", "105")]
    for _, path in tables:
        if not path.is_file():
            raise SystemExit(f"plots: {path} is missing; run the dco bench first")
    tuning_curves(tables, out / "tuning_tt.png")
    settle = Path(args.loop_run or run) / "loop" / "tt" / "loop" / "settle" / "settle.txt"
    if not settle.is_file():
        raise SystemExit(f"plots: {settle} is missing; run the loop bench first")
    lock_transient(settle, 0.7, out / "lock_tt.png")
    spectra = run / "model" / "tt" / "jitter_spectra.json"
    if not spectra.is_file():
        raise SystemExit(f"plots: {spectra} is missing; run the model bench first")
    phase_noise(spectra, out / "phase_noise_tt.png")


if __name__ == "__main__":
    main()
