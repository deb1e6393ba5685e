"""Draws the datasheet's curves from the tables that tables.tcl writes.

Usage: python draw.py PLOTS_DIR DOC_DIR
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DPI = 100
BOOT = "#1f5fa8"
REF = "#c0392b"


def table(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            rows.append([float(word) for word in line.split()])
    if not rows:
        raise SystemExit(f"draw: {path} holds no rows")
    return [list(column) for column in zip(*rows)]


def signed_log(axis, xs, ys, color, label):
    """|y| on a log axis: filled markers where y > 0, open where y < 0."""
    axis.plot(xs, [abs(y) for y in ys], "-", color=color, lw=1.2, label=label)
    for x, y in zip(xs, ys):
        axis.plot(x, abs(y), "o", ms=4.5, color=color,
                  mfc=color if y > 0 else "white")


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def pin(plots, doc):
    level, boot, ref, _ = table(plots / "pin.tab")
    fig, axis = plt.subplots(figsize=(6.0, 3.8))
    signed_log(axis, level, boot, BOOT, "bootstrapped (BOOT = 1)")
    signed_log(axis, level, ref, REF, "rails-tied (BOOT = 0)")
    axis.plot(level, [abs(i) / 5 for i in ref], "--", color=REF, lw=0.8,
              label="rails-tied / 5 (limit)")
    axis.set_yscale("log")
    axis.set_ylim(10, 1e4)
    axis.set_xlabel("pin level (V)")
    axis.set_ylabel("|pin current| (pA)")
    axis.set_title("Pin current in track, fast_hot (ff, 1.98 V, 125 C)", fontsize=10)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=8, ncol=2, loc="lower center",
                title="filled: into the pin, open: out", title_fontsize=8)
    save(fig, doc / "pin_current.png")


def droop(plots, doc):
    level, boot, ref, _, _, _ = table(plots / "droop.tab")
    fig, axis = plt.subplots(figsize=(6.0, 3.8))
    signed_log(axis, level, boot, BOOT, "bootstrapped hold")
    signed_log(axis, level, ref, REF, "rails-tied hold")
    axis.axhline(2.0, color="k", ls="--", lw=0.8, label="limit 2 mV/ms")
    axis.set_yscale("log")
    axis.set_xlabel("held value (V)")
    axis.set_ylabel("|droop| (mV/ms)")
    axis.set_title("Hold droop, fast_hot (ff, 1.98 V, 125 C)", fontsize=10)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=8, title="filled: hold rises, open: falls", title_fontsize=8)
    save(fig, doc / "droop.png")


def settle(plots, doc):
    fig, axes = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for axis, corner in zip(axes, ("tt", "slow_cold")):
        time, src, pin_v, track, out = table(plots / f"settle_{corner}.tab")
        keep = [k for k, t in enumerate(time) if 9.0 <= t <= 24.0]
        t = [time[k] for k in keep]
        high = max(track) / 2
        start = None
        for k in keep:
            on = track[k] > high
            if on and start is None:
                start = time[k]
            if not on and start is not None:
                axis.axvspan(start, time[k], color="0.92", lw=0)
                start = None
        if start is not None:
            axis.axvspan(start, t[-1], color="0.92", lw=0)
        axis.plot(t, [src[k] for k in keep], ":", color="0.4", lw=1.0, label="source")
        axis.plot(t, [pin_v[k] for k in keep], "-", color=BOOT, lw=1.2, label="PIN")
        axis.plot(t, [out[k] for k in keep], "-", color=REF, lw=1.2, label="OUT")
        axis.set_ylabel("V")
        axis.set_title(corner, fontsize=9, loc="left")
        axis.grid(True, lw=0.3)
    axes[0].legend(fontsize=8, loc="center right")
    axes[1].set_xlabel("time (us); shaded: track")
    fig.suptitle("Full-scale pin steps through 10 kOhm, 2 us of track each", fontsize=10)
    save(fig, doc / "settle.png")


def loop(plots, doc):
    columns = table(plots / "loop.tab")
    freq = columns[0]
    names = ("pin buffer, track", "pin buffer, hold", "output buffer, track", "output buffer, hold")
    styles = ((BOOT, "-"), (BOOT, "--"), (REF, "-"), (REF, "--"))
    fig, (gain, phase) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for k, (name, (color, ls)) in enumerate(zip(names, styles)):
        gain.semilogx(freq, columns[1 + 2 * k], ls, color=color, lw=1.1, label=name)
        phase.semilogx(freq, columns[2 + 2 * k], ls, color=color, lw=1.1)
    gain.axhline(0, color="k", lw=0.6)
    phase.axhline(-180, color="k", lw=0.6)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_ylim(-40, 100)
    phase.set_ylim(-270, 45)
    gain.grid(True, which="both", lw=0.3)
    phase.grid(True, which="both", lw=0.3)
    gain.legend(fontsize=8, loc="lower left")
    fig.suptitle("Buffer loop gain at vdd/2, tt, bootstrapped", fontsize=10)
    save(fig, doc / "loop_gain.png")


def offset(plots, doc):
    columns = table(plots / "offset.tab")
    fig, axes = plt.subplots(1, 2, figsize=(6.4, 3.4), sharey=True)
    levels = ("0.1 V", "vdd/2", "vdd - 0.1 V")
    colors = ("#4c72b0", "#55a868", "#c44e52")
    bins = [x * 0.5 for x in range(-10, 11)]
    for axis, first, name in zip(axes, (1, 4), ("pin buffer", "output buffer")):
        data = [columns[first + k] for k in range(3)]
        axis.hist(data, bins=bins, stacked=True, color=colors, label=levels)
        axis.axvline(-5, color="k", ls="--", lw=0.8)
        axis.axvline(5, color="k", ls="--", lw=0.8)
        axis.set_xlabel("offset (mV)")
        axis.set_title(name, fontsize=9)
        axis.grid(True, lw=0.3)
    axes[0].set_ylabel("count")
    axes[1].legend(fontsize=8)
    samples = len(columns[0])
    fig.suptitle(f"Buffer offset, {samples} mismatch samples, tt", fontsize=10)
    save(fig, doc / "offset_hist.png")


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: python draw.py PLOTS_DIR DOC_DIR")
    plots = Path(sys.argv[1])
    doc = Path(sys.argv[2])
    for draw in (pin, droop, settle, loop, offset):
        draw(plots, doc)


if __name__ == "__main__":
    main()
