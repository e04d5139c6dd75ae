#!/usr/bin/env python3
"""Writes the wrdata-style records in this folder (ifdft_*.txt); rerun to regenerate them."""
import numpy as np

rng = np.random.default_rng(7)


def record(path, if_amplitude, phase=0.4, stop=115e-9):
    # uneven steps, as the simulator takes them
    steps = rng.uniform(20e-12, 80e-12, size=int(stop / 20e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop]
    value = (0.1 + if_amplitude * np.cos(2 * np.pi * 10e6 * time + phase)
             + 0.2 * np.cos(2 * np.pi * 1.72e9 * time))
    with open(path, "w") as handle:
        handle.write("time v(if_p)-v(if_n)\n")
        for t, v in zip(time, value):
            handle.write(f"{t:.9e} {v:.9e}\n")


record("ifdft_wanted.txt", 0.1)
record("ifdft_image.txt", 0.005, phase=2.0)
with open("ifdft_garbled.txt", "w") as handle:
    handle.write("time v(if_p)-v(if_n)\n0.0 0.1\n1e-12 0.2\n2e-12 nan?\n3e-12 0.1\n")
with open("ifdft_short.txt", "w") as handle:
    handle.write("time v(if_p)-v(if_n)\n0.0 0.1\n1e-9 0.2\n2e-9 0.1\n")
