# Bitstream figures with numpy

import argparse
import math
import sys

import numpy as np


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


def check_length(count):
    if count < 2 or count & (count - 1):
        raise SystemExit(f"fft_numpy: record length {count} is not a power of two")


def read_samples(path):
    try:
        with open(path, encoding="ascii", errors="surrogateescape") as stream:
            lines = stream.read().splitlines()
    except FileNotFoundError:
        raise SystemExit(f"fft_numpy: sample file {path} is missing")
    samples = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        try:
            value = float(line)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SystemExit(f"fft_numpy: sample file {path} has {line.strip()!r} at line {number}")
        samples.append(value)
    return np.array(samples)


def fit(samples, tone):
    count = len(samples)
    check_length(count)
    if not 1 <= tone < count // 2:
        raise SystemExit(f"fft_numpy: tone bin {tone} is outside 1 to {count // 2 - 1}")

    # Solve for DC, cosine and sine by least squares
    angle = 2.0 * np.pi * ((tone * np.arange(count)) % count) / count
    columns = np.column_stack([np.ones(count), np.cos(angle), np.sin(angle)])
    coefficients, _, rank, _ = np.linalg.lstsq(columns, samples, rcond=None)
    if rank < 3:
        raise SystemExit(f"fft_numpy: the fit at bin {tone} is singular")
    dc, a, b = coefficients
    return {"dc": dc, "amplitude": math.hypot(a, b), "signal": (a * a + b * b) / 2.0,
            "residual": samples - columns @ coefficients}


def powers(samples):
    count = len(samples)
    check_length(count)

    # Window with the periodic Hann, which np.hanning is not
    window = 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(count) / count)
    spectrum = np.fft.fft(window * samples)[: count // 2 + 1]
    power = 2.0 * np.abs(spectrum) ** 2 / (count * np.sum(window ** 2))
    power[0] /= 2.0
    power[-1] /= 2.0
    return power


def judge(power, signal, band):
    if band < 1 or band > len(power) - 1:
        raise SystemExit(f"fft_numpy: band edge bin {band} is outside 1 to {len(power) - 1}")

    # Count every bin from DC to the band edge, the tone's included
    noise = float(np.sum(power[: band + 1]))
    if noise <= 0.0 or signal <= 0.0:
        raise SystemExit(f"fft_numpy: signal {signal:.3g} or noise {noise:.3g} is not positive")

    # Find the largest spur, each summed with its in-band neighbours
    spur = 0.0
    spur_bin = -1
    for k in range(band + 1):
        group = float(np.sum(power[max(0, k - 1): min(band, k + 1) + 1]))
        if group > spur:
            spur = group
            spur_bin = k
    sndr = 10.0 * math.log10(signal / noise)
    return {"sndr_db": sndr, "sfdr_db": 10.0 * math.log10(signal / spur),
            "sqnr_db": sndr, "spur_bin": spur_bin, "signal": signal, "noise": noise}


def main():
    parser = argparse.ArgumentParser(description="SNDR and SFDR of a bitstream file")
    parser.add_argument("file")
    parser.add_argument("fs", type=float)
    parser.add_argument("tone_bin", type=int)
    parser.add_argument("band_edge", type=float)
    parser.add_argument("--samples", action="store_true",
                        help="read the file as one sample value a line instead of a bitstream")
    parser.add_argument("--bins", help="write the power of bins 0 to the band edge to this file")
    arguments = parser.parse_args()

    samples = read_samples(arguments.file) if arguments.samples else read_bitstream(arguments.file)
    check_length(len(samples))
    if not 0.0 < arguments.band_edge <= arguments.fs / 2.0:
        raise SystemExit(f"fft_numpy: band edge {arguments.band_edge} Hz is outside 0 to fs/2")
    band = int(math.floor(arguments.band_edge * len(samples) / arguments.fs + 1e-9))
    if not 1 <= arguments.tone_bin <= band:
        raise SystemExit(f"fft_numpy: tone bin {arguments.tone_bin} is outside 1 to band edge bin {band}")

    # Fit, then window the residual
    model = fit(samples, arguments.tone_bin)
    power = powers(model["residual"])
    figures = judge(power, model["signal"], band)
    if figures["signal"] < figures["noise"]:
        raise SystemExit(
            f"fft_numpy: no sine at bin {arguments.tone_bin}, fitted power {figures['signal']:.3g}"
            f" is below the in-band residual {figures['noise']:.3g}")

    if arguments.bins:
        with open(arguments.bins, "w") as stream:
            for k in range(band + 1):
                stream.write(f"{k} {power[k]:.17g}\n")
    print(f"count {len(samples)}")
    print(f"band_bin {band}")
    for name in ("sndr_db", "sfdr_db", "sqnr_db"):
        print(f"{name} {figures[name]:.6f}")
    print(f"spur_bin {figures['spur_bin']}")
    for name in ("signal", "noise"):
        print(f"{name} {figures[name]:.17g}")
    print(f"dc {model['dc']:.17g}")
    print(f"amplitude {model['amplitude']:.17g}")


if __name__ == "__main__":
    sys.exit(main())
