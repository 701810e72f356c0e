# Bitstream figures with numpy

import argparse
import math
import sys

import numpy as np

# The same bin choices as lib/arrtune/fft.tcl
SIGNAL_SPAN = 1
DC_BINS = 3


def read_bitstream(path):
    try:
        with open(path, encoding="ascii", errors="surrogateescape") as stream:
            text = stream.read()
    except FileNotFoundError:
        raise SystemExit(f"fft_numpy: bitstream file {path} is missing")
    samples = []
    line = 1
    column = 0
    for character in text:
        column += 1
        if character == "0":
            samples.append(-1.0)
        elif character == "1":
            samples.append(1.0)
        elif character == "\n":
            line += 1
            column = 0
        elif not character.isspace():
            raise SystemExit(
                f"fft_numpy: bitstream file {path} has {character!r} at line {line}, column {column}")
    return np.array(samples)


def powers(samples):
    count = len(samples)
    if count < 2 or count & (count - 1):
        raise SystemExit(f"fft_numpy: record length {count} is not a power of two")

    # Window with the periodic Hann, which np.hanning is not
    window = 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(count) / count)
    spectrum = np.fft.fft(window * samples)[: count // 2 + 1]
    power = 2.0 * np.abs(spectrum) ** 2 / (count * np.sum(window ** 2))
    power[0] /= 2.0
    power[-1] /= 2.0
    return power


def judge(power, tone, band):
    if band < 1 or band > len(power) - 1:
        raise SystemExit(f"fft_numpy: band edge bin {band} is outside 1 to {len(power) - 1}")
    if tone < DC_BINS or tone > band:
        raise SystemExit(f"fft_numpy: tone bin {tone} is outside {DC_BINS} to {band}")

    # Sum the signal and noise bins
    signal_bins = list(range(tone - SIGNAL_SPAN, tone + SIGNAL_SPAN + 1))
    noise_bins = [k for k in range(DC_BINS, band + 1) if k not in signal_bins]
    signal = sum(power[k] for k in signal_bins)
    noise = sum(power[k] for k in noise_bins)
    if not noise_bins or noise <= 0.0 or signal <= 0.0:
        raise SystemExit("fft_numpy: no positive signal or noise in band")

    # Find the largest spur, each summed with its noise neighbours
    spur = 0.0
    spur_bin = -1
    for k in noise_bins:
        group = sum(power[j] for j in (k - 1, k, k + 1) if j in noise_bins)
        if group > spur:
            spur = group
            spur_bin = k
    sndr = 10.0 * math.log10(signal / noise)
    return {"sndr_db": sndr, "sfdr_db": 10.0 * math.log10(signal / spur),
            "sqnr_db": sndr, "spur_bin": spur_bin}


def main():
    parser = argparse.ArgumentParser(description="SNDR and SFDR of a bitstream file")
    parser.add_argument("file")
    parser.add_argument("fs", type=float)
    parser.add_argument("tone_bin", type=int)
    parser.add_argument("band_edge", type=float)
    parser.add_argument("--bins", help="write the power of bins 0 to the band edge to this file")
    arguments = parser.parse_args()

    samples = read_bitstream(arguments.file)
    power = powers(samples)
    if not 0.0 < arguments.band_edge <= arguments.fs / 2.0:
        raise SystemExit(f"fft_numpy: band edge {arguments.band_edge} Hz is outside 0 to fs/2")
    band = int(math.floor(arguments.band_edge * len(samples) / arguments.fs + 1e-9))
    figures = judge(power, arguments.tone_bin, band)

    if arguments.bins:
        with open(arguments.bins, "w") as stream:
            for k in range(band + 1):
                stream.write(f"{k} {power[k]:.17g}\n")
    print(f"count {len(samples)}")
    print(f"band_bin {band}")
    for name in ("sndr_db", "sfdr_db", "sqnr_db"):
        print(f"{name} {figures[name]:.6f}")
    print(f"spur_bin {figures['spur_bin']}")


if __name__ == "__main__":
    sys.exit(main())
