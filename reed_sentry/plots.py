"""Plots of bench waveforms: python3 -m reed_sentry.plots sim WAVES.txt OUT.png"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from reed_sentry.waves import read_wrdata  # noqa: E402


def sim(waves, out):
    time = waves["time"] * 1e6
    rows = [("AVDD33", "v(xf.avdd33)"), ("DVDD12", "v(xf.dvdd12)"), ("PD", "v(pd)"),
            ("RSTn", "v(rstn)"), ("BOD33", "v(bod33)"), ("BOD12", "v(bod12)")]
    figure, axes = plt.subplots(len(rows), 1, sharex=True, figsize=(9, 8))
    for axis, (label, name) in zip(axes, rows):
        axis.plot(time, waves[name], linewidth=0.8)
        axis.set_ylabel(f"{label} (V)")
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


PLOTS = {"sim": sim}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3 or argv[0] not in PLOTS:
        raise SystemExit(f"usage: python3 -m reed_sentry.plots {{{'|'.join(PLOTS)}}} WAVES OUT.png")
    out = Path(argv[2])
    out.parent.mkdir(parents=True, exist_ok=True)
    PLOTS[argv[0]](read_wrdata(argv[1]), out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
