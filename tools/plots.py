import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

FIGURE_SIZE = (6.4, 3.6)
GENERATOR = {"Software": "tools/plots.py (miniwakeadc)"}


def read_codes(path):
    codes = np.loadtxt(path, dtype=int, ndmin=1)
    if codes.size < 16:
        sys.exit(f"{path} holds {codes.size} codes, too few to plot")
    return codes


def read_table(path):
    """An ngspice wrdata table with vector names in its first line."""
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        sys.exit(f"{path}: {len(names)} names for {data.shape[1]} columns")
    return {name: data[:, index] for index, name in enumerate(names)}


def spectrum(codes_path, cycles, title, image):
    codes = read_codes(codes_path)
    count = codes.size
    cycles = int(cycles)
    values = codes - codes.mean()
    power = np.abs(np.fft.rfft(values)) ** 2
    power[0] = 0.0
    signal = power[cycles]
    sndr = 10 * np.log10(signal / (power.sum() - signal))
    frequency = np.arange(power.size) / count * 1e3          # kHz at 1 MS/s
    level = 10 * np.log10(np.maximum(power, 1e-20) / signal)

    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.plot(frequency, level, linewidth=0.7)
    axes.set_xlim(0, 500)
    axes.set_ylim(-120, 5)
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Power (dBc)")
    axes.set_title(f"{title}: {count} conversions, SNDR {sndr:.1f} dB", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(image, dpi=100, metadata=GENERATOR)


def linearity(title, image, *codes_paths):
    figure, (dnl_axes, inl_axes) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for path in codes_paths:
        codes = read_codes(path)
        hits = np.bincount(codes, minlength=1024)[1:-1]
        dnl = hits / hits.mean() - 1.0
        inl = np.cumsum(dnl)
        code_axis = np.arange(1, 1023)
        dnl_axes.plot(code_axis, dnl, linewidth=0.5)
        inl_axes.plot(code_axis, inl, linewidth=0.7)
    dnl_axes.set_ylabel("DNL (LSB)")
    inl_axes.set_ylabel("INL (LSB)")
    inl_axes.set_xlabel("Code")
    dnl_axes.set_title(f"{title}: {len(codes_paths)} draws of the unit capacitors", fontsize=9)
    for axes in (dnl_axes, inl_axes):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(image, dpi=100, metadata=GENERATOR)


def wake(table_path, title, image):
    table = read_table(table_path)
    time = table["time"] * 1e6
    vdd = table["v(pd)"].max()
    bits = [table[f"v(dout{bit})"] > vdd / 2 for bit in range(9, -1, -1)]
    code = np.zeros_like(time)
    for bit in bits:
        code = 2 * code + bit
    eoc = table["v(eoc)"] > vdd / 2
    rises = np.flatnonzero(eoc[1:] & ~eoc[:-1]) + 1
    release = time[np.flatnonzero((table["v(pd)"][1:] < vdd / 2) & (table["v(pd)"][:-1] >= vdd / 2))[0] + 1]

    figure, (volt_axes, code_axes) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    volt_axes.plot(time, table["v(pd)"], label="PD", linewidth=0.8)
    volt_axes.plot(time, table["v(vcm)"], label="VCM", linewidth=0.8)
    volt_axes.plot(time, table["v(xadc.xanalog.topp)"], label="TOPP", linewidth=0.5)
    volt_axes.plot(time, table["v(xadc.xanalog.topn)"], label="TOPN", linewidth=0.5)
    volt_axes.set_ylabel("Voltage (V)")
    volt_axes.legend(fontsize=7, loc="upper left", ncol=4)
    volt_axes.set_title(title, fontsize=9)

    middle = [min(index + 3, time.size - 1) for index in rises]
    code_axes.plot(time[middle], code[middle], "o")
    reference = code[middle[-1]]
    code_axes.axhspan(reference - 3, reference + 3, alpha=0.2, label="reference code +-3 LSB")
    code_axes.axvline(release, color="gray", linewidth=0.8)
    code_axes.axvline(release + 2.0, color="red", linewidth=0.8, label="2 us after release")
    code_axes.set_ylabel("Code at EOC")
    code_axes.set_xlabel("Time (us)")
    code_axes.legend(fontsize=7, loc="lower right")
    for axes in (volt_axes, code_axes):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(image, dpi=100, metadata=GENERATOR)


COMMANDS = {"spectrum": (spectrum, 4), "linearity": (linearity, None), "wake": (wake, 3)}

if __name__ == "__main__":
    if len(sys.argv) < 2 or sys.argv[1] not in COMMANDS:
        sys.exit("usage: plots.py spectrum CODES CYCLES TITLE OUT.png | linearity TITLE OUT.png CODES... | wake TABLE TITLE OUT.png")
    command, count = COMMANDS[sys.argv[1]]
    arguments = sys.argv[2:]
    if (count is not None and len(arguments) != count) or (count is None and len(arguments) < 3):
        sys.exit(f"wrong number of arguments for {sys.argv[1]}")
    command(*arguments)
