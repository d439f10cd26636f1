#!/usr/bin/env python3
# DWA stimulus writer

import random
from pathlib import Path

UNITS = 8
OUTPUT = Path(__file__).with_name("dwa_therm.txt")


def clean(count):
    return (1 << count) - 1


def bubbled(count, generator):
    """A word with count ones that is not a thermometer code, where count allows one."""
    if count in (0, UNITS):
        return clean(count)
    while True:
        bits = generator.sample(range(UNITS), count)
        word = sum(1 << bit for bit in bits)
        if word != clean(count):
            return word


def main():
    generator = random.Random(20480)
    rows = []

    def section(title):
        rows.append(f"# {title}")

    def cycle(reset_low, word):
        rows.append(f"{0 if reset_low else 1} {word:08b}")

    section("held in reset, with bubbles")
    for word in (0b10100101, 0b00111100, 0b11111111, 0b00001110):
        cycle(True, word)

    section("every count, thermometer code")
    for count in range(UNITS + 1):
        cycle(False, clean(count))

    section("every count, with bubbles")
    for count in range(UNITS + 1):
        cycle(False, bubbled(count, generator))

    section("long runs that wrap the pointer")
    for count, length in ((7, 24), (3, 16), (5, 16), (1, 12), (8, 6), (0, 6), (6, 12)):
        for _ in range(length):
            cycle(False, bubbled(count, generator) if generator.random() < 0.3 else clean(count))

    section("reset asserted mid-sequence")
    for word in (0b01111111, 0b00010011, 0b00000000):
        cycle(True, word)

    section("random counts, a third with bubbles")
    for _ in range(120):
        count = generator.randint(0, UNITS)
        cycle(False, bubbled(count, generator) if generator.random() < 0.33 else clean(count))

    header = ["# DWA stimulus, one cycle a line: RST_N and THERM[7:0] at the capture edge",
              "# Written by tests/cases/dwa_therm.py"]
    OUTPUT.write_text("\n".join(header + rows) + "\n")
    print(f"dwa_therm: wrote {sum(not row.startswith('#') for row in rows)} cycles to {OUTPUT}")


if __name__ == "__main__":
    main()
