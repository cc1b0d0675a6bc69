"""Plots of bench waveforms: python3 -m reed_sentry.plots sim RUN_FOLDER OUT.png"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from reed_sentry.waves import read_wrdata  # noqa: E402


def sim(folder, out):
    """The two power-ups of the sim bench side by side."""
    rows = [("AVDD33", "v(xf.avdd33)"), ("DVDD12", "v(xf.dvdd12)"), ("PD", "v(pd)"),
            ("RSTn", "v(rstn)"), ("BOD33", "v(bod33)"), ("BOD12", "v(bod12)")]
    runs = [("events", "sim_events.txt"), ("slow ramps", "sim_ramps.txt")]
    figure, axes = plt.subplots(len(rows), len(runs), sharex="col", figsize=(11, 8))
    for column, (title, name) in enumerate(runs):
        waves = read_wrdata(Path(folder) / name)
        time = waves["time"] * 1e6
        axes[0, column].set_title(title)
        for row, (label, vector) in enumerate(rows):
            axis = axes[row, column]
            axis.plot(time, waves[vector], linewidth=0.8)
            axis.set_ylabel(f"{label} (V)")
            axis.grid(alpha=0.3)
        axes[-1, column].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(out, dpi=80)


PLOTS = {"sim": sim}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3 or argv[0] not in PLOTS:
        raise SystemExit(f"usage: python3 -m reed_sentry.plots {{{'|'.join(PLOTS)}}} RUN_FOLDER OUT.png")
    out = Path(argv[2])
    out.parent.mkdir(parents=True, exist_ok=True)
    PLOTS[argv[0]](argv[1], out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
