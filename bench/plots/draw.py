import math
import os
import re
import sys

CORNERS = ["tt_27C_1v80", "ss_n40C_1v62", "ff_85C_1v98"]
SUPPLY = {"tt_27C_1v80": 1.80, "ss_n40C_1v62": 1.62, "ff_85C_1v98": 1.98}
CONTROL_MV = list(range(200, 1001, 100))
TARGET_MHZ = 480.0
STARTUP_NS = 10


def read_bands(path):
    pattern = re.compile(r"^band(\d+)_at_(\d+)mv_mhz = (\S+)\s*$")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line)
            if match:
                key = (int(match.group(1)), int(match.group(2)))
                value = float(match.group(3))
                if not math.isfinite(value) or value <= 0:
                    raise ValueError(f"{path}: band {key[0]} at {key[1]} mV has no frequency ({match.group(3)})")
                found[key] = value
    missing = [(code, mv) for code in range(16) for mv in CONTROL_MV if (code, mv) not in found]
    if missing:
        raise ValueError(f"{path}: {len(missing)} points missing, first band {missing[0][0]} at {missing[0][1]} mV")
    return [[found[(code, mv)] for mv in CONTROL_MV] for code in range(16)]


def read_columns(path, names):
    with open(path) as handle:
        header = handle.readline().split()
        if header[:1] != ["time"]:
            raise ValueError(f"{path}: no time column in the first line")
        missing = [name for name in names if name not in header]
        if missing:
            raise ValueError(f"{path}: no column {missing[0]}")
        indices = [header.index(name) for name in ["time"] + names]
        columns = [[] for _ in indices]
        for number, line in enumerate(handle, 2):
            fields = line.split()
            if len(fields) != len(header):
                raise ValueError(f"{path}: line {number} has {len(fields)} fields, not {len(header)}")
            for column, index in zip(columns, indices):
                column.append(float(fields[index]))
    if len(columns[0]) < 2:
        raise ValueError(f"{path}: fewer than two samples")
    if any(later <= earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise ValueError(f"{path}: time does not rise")
    return columns


# band code from the bit levels, b0 first
# A sample with any bit between 20% and 80% of the supply keeps the code before it, so the
# 100 ps edges of two bits that change together draw no false code.
def band_codes(bits, supply):
    if len(bits) != 4 or len({len(levels) for levels in bits}) != 1:
        raise ValueError("four bit levels of equal length wanted")
    codes = []
    for levels in zip(*bits):
        if any(0.2 * supply <= level <= 0.8 * supply for level in levels):
            if not codes:
                raise ValueError("the first sample has a bit between the levels")
            codes.append(codes[-1])
        else:
            codes.append(sum(1 << weight for weight, level in enumerate(levels) if level > supply / 2))
    return codes


# a 64-colour palette keeps each plot to a few tens of KB
def save(figure, png):
    from PIL import Image
    figure.canvas.draw()
    image = Image.frombuffer("RGBA", figure.canvas.get_width_height(physical=True),
                             figure.canvas.buffer_rgba(), "raw", "RGBA", 0, 1)
    image.convert("RGB").quantize(colors=64).save(png, optimize=True)


def draw_bands(plt, folder, png):
    figure, axes = plt.subplots(1, 3, figsize=(9.0, 3.6), dpi=90, constrained_layout=True)
    colours = plt.get_cmap("viridis")
    control = [mv / 1000 for mv in CONTROL_MV]
    for axis, corner in zip(axes, CORNERS):
        bands = read_bands(os.path.join(folder, f"bands_{corner}", "run.log"))
        axis.axhspan(0.9 * TARGET_MHZ, 1.1 * TARGET_MHZ, color="0.92", lw=0)
        axis.axvline(SUPPLY[corner] / 3, color="0.5", lw=0.8, ls="--")
        for code, frequencies in enumerate(bands):
            axis.plot(control, frequencies, color=colours(code / 15), lw=1.1, marker=".", ms=3)
        axis.text(0.97, 0.97, "band 0", transform=axis.transAxes, ha="right", va="top", fontsize=8)
        axis.text(0.97, 0.03, "band 15", transform=axis.transAxes, ha="right", va="bottom", fontsize=8)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vctrl (V)")
        axis.set_xlim(0.2, 1.0)
        axis.grid(True, lw=0.3)
    axes[0].set_ylabel("frequency (MHz)")
    save(figure, png)
    plt.close(figure)


def draw_calibration(plt, folder, png):
    names = ["v(en_pad)", "v(rst_n)", "v(cal)", "v(done)", "v(b0)", "v(b1)", "v(b2)", "v(b3)", "v(vctrl)"]
    time, enable, rst_n, cal, done, *rest = read_columns(os.path.join(folder, "calibration_tt_27C_1v80", "calibration.dat"), names)
    bits, vctrl = rest[:4], rest[4]
    supply = SUPPLY["tt_27C_1v80"]
    microseconds = [value * 1e6 for value in time]
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 5.0), dpi=90, sharex=True, constrained_layout=True,
                                gridspec_kw={"height_ratios": [2, 2, 1.8]})
    axes[0].plot(microseconds, vctrl, lw=1.0, color="C0")
    axes[0].axhline(supply / 3, color="0.5", lw=0.8, ls="--")
    axes[0].set_ylabel("vctrl (V)")
    axes[1].step(microseconds, band_codes(bits, supply), where="post", lw=1.0, color="C1")
    axes[1].set_ylabel("band code")
    axes[1].set_ylim(-0.5, 15.5)
    axes[1].set_yticks(range(0, 16, 3))
    traces = [("en", enable, "C2"), ("rst_n", rst_n, "C9"), ("cal", cal, "C4"), ("done", done, "C3")]
    for offset, (label, trace, colour) in enumerate(traces):
        axes[2].plot(microseconds, [2 * offset + level / supply for level in trace], lw=1.0, color=colour)
        axes[2].text(-0.02, 2 * offset + 0.5, label, transform=axes[2].get_yaxis_transform(), ha="right", va="center", fontsize=8)
    axes[2].set_yticks([])
    axes[2].set_xlabel("time (us)")
    axes[2].set_xlim(0, microseconds[-1])
    for axis in axes:
        axis.grid(True, lw=0.3)
    save(figure, png)
    plt.close(figure)


def draw_startup(plt, folder, png):
    names = ["v(en)", "v(p1)", "v(n1)", "v(p2)", "v(n2)", "v(p3)", "v(n3)"]
    time, enable, *nodes = read_columns(os.path.join(folder, "startup_tt_27C_1v80", "startup.dat"), names)
    nanoseconds = [value * 1e9 for value in time]
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 4.6), dpi=90, sharex=True, constrained_layout=True)
    for stage, axis in enumerate(axes):
        axis.plot(nanoseconds, enable, lw=0.8, color="0.6", label="en")
        axis.plot(nanoseconds, nodes[2 * stage], lw=1.0, color="C0", label=f"p{stage + 1}")
        axis.plot(nanoseconds, nodes[2 * stage + 1], lw=1.0, color="C3", label=f"n{stage + 1}")
        axis.set_ylabel("V")
        axis.legend(loc="center left", bbox_to_anchor=(1.0, 0.5), fontsize=7, frameon=False)
        axis.grid(True, lw=0.3)
    axes[-1].set_xlabel("time (ns)")
    axes[-1].set_xlim(0, STARTUP_NS)
    save(figure, png)
    plt.close(figure)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: draw.py RUN_FOLDER DOC_FOLDER")
    folder, doc = sys.argv[1], sys.argv[2]

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8})

    draw_bands(plt, folder, os.path.join(doc, "bands.png"))
    draw_calibration(plt, folder, os.path.join(doc, "calibration.png"))
    draw_startup(plt, folder, os.path.join(doc, "startup.png"))


if __name__ == "__main__":
    main()
