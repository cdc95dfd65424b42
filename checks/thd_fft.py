#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys

import numpy

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
NUMBER_FIELD = re.compile(NUMBER)
THD_LINE = re.compile(r"^\s*thd_pct\s*=")
THD_VALUE = re.compile(rf"^\s*thd_pct\s*=\s*({NUMBER})\s*$")
HEADER = ["time", "wave", "source"]
TOLERANCE = 1e-6
HARMONICS = 3


class Failure(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise Failure(f"thd_fft: {message}")


def fail(path, problem):
    raise Failure(f"thd_fft: {path}: {problem}")


def read_text(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as channel:
            return channel.read()
    except OSError as error:
        fail(path, f"cannot be read ({error.strerror})")


def parse_tone(text):
    if not NUMBER_FIELD.fullmatch(text):
        raise Failure(f"thd_fft: --tone '{text}' is not a number")
    tone = float(text)
    if not (math.isfinite(tone) and tone > 0):
        raise Failure(f"thd_fft: --tone '{text}' is not a positive finite frequency")
    return tone


def read_wave(path):
    lines = read_text(path).splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        fail(path, "is empty")

    header = lines[0].split()
    if header != HEADER:
        fail(path, f"header is '{' '.join(header)}', not '{' '.join(HEADER)}'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(HEADER):
            fail(path, f"line {number} has {len(fields)} fields, not {len(HEADER)}")
        row = []
        for field in fields:
            if field.lower().lstrip("+-") in ("nan", "inf", "infinity"):
                fail(path, f"line {number} holds '{field}', which is not finite")
            if not NUMBER_FIELD.fullmatch(field):
                fail(path, f"line {number} holds '{field}', which is not a number")
            value = float(field)
            if not math.isfinite(value):
                fail(path, f"line {number} holds '{field}', which is not finite")
            row.append(value)
        rows.append(row)
    return numpy.array(rows, dtype=float).reshape(-1, len(HEADER))


def read_testbench_thd(path):
    found = [line for line in read_text(path).splitlines() if THD_LINE.match(line)]
    if not found:
        fail(path, "holds no thd_pct line")
    if len(found) > 1:
        fail(path, f"holds {len(found)} thd_pct lines, not one")
    match = THD_VALUE.match(found[0])
    if not match:
        fail(path, f"garbled thd_pct line '{found[0].strip()}'")
    value = float(match.group(1))
    if not math.isfinite(value):
        fail(path, f"thd_pct '{match.group(1)}' is not finite")
    return value


def amplitudes(signal, count):
    spectrum = numpy.fft.rfft(signal - signal.mean())
    return 2 * numpy.abs(spectrum) / count


def fft_thd(path, table, tone):
    time, wave, source = table[:, 0], table[:, 1], table[:, 2]
    count = len(time)
    if count < 2:
        fail(path, f"has {count} rows, too few for a time grid")

    # Time grid
    steps = numpy.diff(time)
    step = steps.mean()
    if not step > 0:
        fail(path, "time does not increase")
    worst = numpy.abs(steps - step).max()
    if worst > TOLERANCE * step:
        fail(path, f"time grid is not uniform, a step differs from the mean step "
                   f"{step:.10g} s by {worst:.3g} s")

    # Whole cycles
    cycles = count * step * tone
    if abs(cycles - round(cycles)) > TOLERANCE:
        fail(path, f"the window holds {cycles:.10g} cycles of {tone:g} Hz, not a whole number")
    cycles = round(cycles)
    if cycles < 2:
        fail(path, f"the window holds {cycles} cycles of {tone:g} Hz, fewer than 2")
    if 2 * HARMONICS * cycles >= count:
        fail(path, f"{count} rows over {cycles} cycles put harmonic {HARMONICS} "
                   f"at or above Nyquist")

    # A wrong tone can still fit a whole number of cycles (1100 Hz over a 10 ms window), and the
    # harmonic bins would then read noise, so the source must peak at the fundamental bin.
    reference = amplitudes(source, count)
    peak = int(numpy.argmax(reference[1:])) + 1
    if not reference[peak] > 0:
        fail(path, "source column carries no tone")
    if peak != cycles:
        fail(path, f"source peaks at {peak} cycles in the window, but {tone:g} Hz "
                   f"puts the fundamental at {cycles}")

    # Harmonic amplitudes
    levels = amplitudes(wave, count)
    fundamental, second, third = (levels[k * cycles] for k in range(1, HARMONICS + 1))

    # A flat wave leaves a few ulps in every bin, so a fundamental at that floor counts as zero.
    floor = 1000 * numpy.finfo(float).eps * numpy.abs(wave).max()
    if not (math.isfinite(fundamental) and fundamental > floor):
        fail(path, f"fundamental amplitude {fundamental:.3g} V is zero or not finite")

    thd = 100 * math.hypot(second, third) / fundamental
    if not math.isfinite(thd):
        fail(path, f"THD {thd} is not finite")
    return thd


def main():
    parser = Parser(prog="thd_fft.py")
    parser.add_argument("--tone", required=True)
    parser.add_argument("--folder")
    options = parser.parse_args()

    tone = parse_tone(options.tone)
    folder = options.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise Failure("thd_fft: no folder, give --folder or set SIGNOFF_DIR")

    wave_path = os.path.join(folder, "thd_wave.txt")
    log_path = os.path.join(folder, "run.log")
    thd = fft_thd(wave_path, read_wave(wave_path), tone)
    testbench = read_testbench_thd(log_path)

    print(f"thd_fft_pct = {thd:.10g}")
    print(f"thd_delta_pct = {abs(thd - testbench):.10g}")


if __name__ == "__main__":
    try:
        main()
    except Failure as failure:
        print(failure, file=sys.stderr)
        sys.exit(1)
