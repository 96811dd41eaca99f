import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas.response import NoPeakError, irr, peak  # noqa: E402
from meas.table import complex_column, read_table, sweep_rows  # noqa: E402

USAGE = "usage: python3 doc/plots.py AC_FOLDER OUT_FOLDER  (AC_FOLDER holds the ac bench's tt, slow and fast runs)"
CORNERS = ("tt", "slow", "fast")
NAMES = ["frequency", "i_re", "i_im", "q_re", "q_im"]


def outputs(run):
    rows = sweep_rows((run / "ac.sp").read_text())  # the ac deck as it was run
    signal = read_table(run / "ac_signal.txt", NAMES, rows=rows)
    image = read_table(run / "ac_image.txt", NAMES, rows=rows)
    return (signal["frequency"], complex_column(signal, "i_re", "i_im"), complex_column(image, "i_re", "i_im"),
            complex_column(signal, "q_re", "q_im"), complex_column(image, "q_re", "q_im"))


def response(runs, out):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for (corner, run), colour in zip(runs.items(), ("C0", "C1", "C2")):
        freq, signal_i, image_i, _, _ = outputs(run)
        axis.plot(freq / 1e6, 20 * np.log10(np.abs(signal_i) / 1e-6), color=colour, label=f"signal, {corner}")
        axis.plot(freq / 1e6, 20 * np.log10(np.abs(image_i) / 1e-6), color=colour, linestyle="--",
                  label=f"image, {corner}")
    axis.axvspan(1.5, 2.5, color="0.9", zorder=0)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("transimpedance, I output (dBohm)")
    axis.set_ylim(20, 105)
    axis.grid(True, color="0.8")
    axis.legend(loc="lower right", fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "response.png")


def rejection(runs, out):
    figure, axis = plt.subplots(figsize=(6, 3.0), dpi=100)
    for corner, run in runs.items():
        freq, signal_i, image_i, signal_q, image_q = outputs(run)
        band = (freq >= 1.2e6) & (freq <= 2.8e6)
        values = irr(freq, signal_i, image_i, signal_q, image_q)
        axis.plot(freq[band] / 1e6, values[band], label=corner)
    axis.axvspan(1.5, 2.5, color="0.9", zorder=0)
    axis.axhline(40, color="0.3", linewidth=0.8)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("image rejection (dB)")
    axis.grid(True, color="0.8")
    axis.legend(loc="lower center")
    figure.tight_layout()
    figure.savefig(out / "rejection.png")


def trim(run, out):
    codes, centres, outside = [], [], []
    rows = sweep_rows((run / "trim.sp").read_text())  # the trim deck as it was run
    for code in range(16):
        table = read_table(run / f"trim_{code}.txt", ["frequency", "i_re", "i_im"], rows=rows)
        # The trim sweep ends at 3 MHz, so the highest codes at tt have no peak inside it
        try:
            f_peak, _ = peak(table["frequency"], np.abs(complex_column(table, "i_re", "i_im")))
        except NoPeakError:
            outside.append(code)
            continue
        codes.append(code)
        centres.append(f_peak / 1e6)
    if outside:
        print(f"note: code(s) {', '.join(map(str, outside))} peak outside the trim sweep and not plotted")

    figure, axis = plt.subplots(figsize=(6, 3.0), dpi=100)
    axis.plot(codes, centres, "o-")
    if outside:
        axis.text(0.02, 0.92, f"no peak within 1 to 3 MHz at codes {', '.join(map(str, outside))}", transform=axis.transAxes, fontsize=8)
    axis.axhspan(1.9, 2.1, color="0.9", zorder=0)
    axis.set_xlabel("trim code")
    axis.set_ylabel("centre frequency (MHz)")
    axis.grid(True, color="0.8")
    figure.tight_layout()
    figure.savefig(out / "trim.png")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(USAGE)
    folder, out = Path(sys.argv[1]), Path(sys.argv[2])
    runs = {corner: folder / corner for corner in CORNERS}
    missing = [str(run) for run in runs.values() if not run.is_dir()]
    if missing:
        sys.exit(f"error: no ac run in {', '.join(missing)}")
    response(runs, out)
    rejection(runs, out)
    trim(runs["tt"], out)
