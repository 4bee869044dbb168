import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import measure


def tuning(data, png, title):
    table = np.loadtxt(data, skiprows=1)
    with open(data) as file:
        names = file.readline().split()[1:]
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for column, name in enumerate(names, 1):
        label = "mean of the two ends" if name == "midpoint" else f"vint = {name}"
        axes.plot(table[:, 0], table[:, column], marker=".", linewidth=0.8, label=label)
    for mhz in (400, 800):
        axes.axhline(mhz, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("band code")
    axes.set_ylabel("output frequency (MHz)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


def lock(data, png, title, ref, fb, vdd):
    waves = measure.read_wrdata(data, [ref, fb, "v(xdut.vint)", "v(xdut.vprop)"])
    time = waves["time"]
    ref_edges = measure.edges(time, waves[ref], vdd / 2)
    fb_edges = measure.edges(time, waves[fb], vdd / 2)
    phase = measure.phase_errors(ref_edges, fb_edges)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    top.plot(time * 1e6, waves["v(xdut.vint)"], linewidth=0.8, label="vint")
    top.plot(time * 1e6, waves["v(xdut.vprop)"], linewidth=0.5, label="vprop")
    top.set_ylabel("V")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    top.set_title(title, fontsize=9)
    bottom.plot(phase.times * 1e6, phase.errors * 1e9, marker=".", markersize=2, linewidth=0.6)
    slipped = phase.slips
    if len(slipped):
        bottom.plot(phase.times[slipped] * 1e6, phase.errors[slipped] * 1e9, "rx", label="slip")
        bottom.legend(fontsize=8)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("fb - ref at the detector (ns)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)


def phase_noise(offsets, curves, png, title):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for name, level in curves.items():
        if name == "total":
            axes.semilogx(offsets, level, color="black", linewidth=1.4, label="total")
        else:
            axes.semilogx(offsets, level, linewidth=0.8, label=name)
    axes.set_xlim(1e4, 1e8)
    total = np.asarray(curves["total"]) if "total" in curves else np.max(list(curves.values()), axis=0)
    axes.set_ylim(np.floor(total.min() / 10) * 10 - 40, np.ceil(total.max() / 10) * 10 + 10)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def noise(data, png, title):
    with open(data) as file:
        names = file.readline().split()
    if not names or names[0] != "offset_hz" or len(names) < 2:
        raise ValueError(f"{data}: the header must be offset_hz and one column a block")
    table = np.loadtxt(data, skiprows=1, ndmin=2)
    if table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise ValueError(f"{data}: rows do not match the header or hold a value that is not finite")
    phase_noise(table[:, 0], {name: table[:, column] for column, name in enumerate(names[1:], 1)}, png, title)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="clockgen.plots")
    parser.add_argument("kind", choices=["tuning", "lock", "noise"])
    parser.add_argument("data")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    parser.add_argument("--ref", default="v(xdut.xpfd.refclk)")
    parser.add_argument("--fb", default="v(xdut.xpfd.fbclk)")
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args(argv)
    if args.kind == "tuning":
        tuning(args.data, args.png, args.title)
    elif args.kind == "noise":
        noise(args.data, args.png, args.title)
    else:
        lock(args.data, args.png, args.title, args.ref, args.fb, args.vdd)
    return 0


if __name__ == "__main__":
    sys.exit(main())
