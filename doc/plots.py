import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas.response import peak  # noqa: E402
from meas.table import complex_column, read_table  # noqa: E402

USAGE = "usage: python3 doc/plots.py AC_RUN_FOLDER OUT_FOLDER"


def response(run, out):
    names = ["frequency", "i_re", "i_im", "q_re", "q_im"]
    signal = read_table(run / "ac_signal.txt", names)
    image = read_table(run / "ac_image.txt", names)
    freq = signal["frequency"] / 1e6
    zt_signal = 20 * np.log10(np.abs(complex_column(signal, "i_re", "i_im")) / 1e-6)
    zt_image = 20 * np.log10(np.abs(complex_column(image, "i_re", "i_im")) / 1e-6)

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(freq, zt_signal, label="signal (Q lags I)")
    axis.plot(freq, zt_image, label="image (I inverted)")
    axis.axvspan(1.5, 2.5, color="0.9", zorder=0)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("transimpedance, I output (dBohm)")
    axis.set_ylim(20, 105)
    axis.grid(True, color="0.8")
    axis.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(out / "response.png")


def trim(run, out):
    codes, centres = [], []
    for code in range(16):
        table = read_table(run / f"trim_{code}.txt", ["frequency", "i_re", "i_im"])
        f_peak, _ = peak(table["frequency"], np.abs(complex_column(table, "i_re", "i_im")))
        codes.append(code)
        centres.append(f_peak / 1e6)

    figure, axis = plt.subplots(figsize=(6, 3.0), dpi=100)
    axis.plot(codes, centres, "o-")
    axis.axhspan(1.9, 2.1, color="0.9", zorder=0)
    axis.set_xlabel("trim code")
    axis.set_ylabel("centre frequency (MHz)")
    axis.grid(True, color="0.8")
    figure.tight_layout()
    figure.savefig(out / "trim.png")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(USAGE)
    run, out = Path(sys.argv[1]), Path(sys.argv[2])
    response(run, out)
    trim(run, out)
