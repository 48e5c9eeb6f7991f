#!/usr/bin/env python3
"""Test case generator"""

import math
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))


def butterworth2_db(f, f0):
    s = 1j * f / f0
    return 20 * np.log10(np.abs(1.0 / (s * s + math.sqrt(2) * s + 1)))


def write(path, columns):
    with open(path, "w") as handle:
        for row in np.column_stack(columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# Write second-order Butterworth responses at 150 and 120 MHz
def main():
    folder = os.path.join(HERE, "response")
    os.makedirs(folder, exist_ok=True)
    f = np.logspace(6, 10, 201)
    write(os.path.join(folder, "response_cal.txt"), [f, butterworth2_db(f, 150e6)])
    write(os.path.join(folder, "response_mid.txt"), [f, butterworth2_db(f, 120e6)])
    print(f"wrote {folder}")


if __name__ == "__main__":
    main()
