#!/usr/bin/env python3
"""Writes the wrdata-style records and window files in this folder (ifdft_*.txt); rerun to regenerate them."""
import numpy as np

rng = np.random.default_rng(7)
SWITCH = 990 / 8.61e9  # end of the image tone, as in the chain deck


def uneven_time(stop):
    # uneven steps, as the simulator takes them
    steps = rng.uniform(20e-12, 80e-12, size=int(stop / 20e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def write(path, time, value):
    with open(path, "w") as handle:
        handle.write("time v(if_p)-v(if_n)\n")
        for t, v in zip(time, value):
            handle.write(f"{t:.9e} {v:.9e}\n")


def record(path, if_amplitude, phase=0.4, stop=115e-9):
    time = uneven_time(stop)
    value = (0.1 + if_amplitude * np.cos(2 * np.pi * 10e6 * time + phase)
             + 0.2 * np.cos(2 * np.pi * 1.72e9 * time))
    write(path, time, value)


def switched(path, image_amplitude, wanted_amplitude, stop=176e-9):
    """Image tone's IF until SWITCH, then the wanted tone's, each on DC, a second IF harmonic and LO ripple."""
    time = uneven_time(stop)
    before = time < SWITCH
    value = 0.1 + 0.001 * np.cos(2 * np.pi * 1.72e9 * time)
    value += np.where(before,
                      image_amplitude * np.cos(2 * np.pi * 10e6 * time + 2.0)
                      + 0.002 * np.cos(2 * np.pi * 20e6 * time + 0.3),
                      wanted_amplitude * np.cos(2 * np.pi * 10e6 * (time - SWITCH) + 0.4)
                      + 0.003 * np.cos(2 * np.pi * 20e6 * time + 1.1))
    write(path, time, value)


record("ifdft_wanted.txt", 0.1)
switched("ifdft_switch.txt", 0.005, 0.1)
switched("ifdft_switch_swapped.txt", 0.1, 0.005)
with open("ifdft_windows.txt", "w") as handle:
    handle.write(f"image_stop {SWITCH:.9e}\nwanted_start {SWITCH + 10e-9:.9e}\nwanted_stop {SWITCH + 60e-9:.9e}\n")
with open("ifdft_windows_order.txt", "w") as handle:
    handle.write(f"image_stop {SWITCH + 10e-9:.9e}\nwanted_start {SWITCH:.9e}\nwanted_stop {SWITCH + 60e-9:.9e}\n")
with open("ifdft_windows_garbled.txt", "w") as handle:
    handle.write(f"image_stop {SWITCH:.9e}\nwanted_start 1.2e-7s\nwanted_stop {SWITCH + 60e-9:.9e}\n")
with open("ifdft_garbled.txt", "w") as handle:
    handle.write("time v(if_p)-v(if_n)\n0.0 0.1\n1e-12 0.2\n2e-12 nan?\n3e-12 0.1\n")
with open("ifdft_short.txt", "w") as handle:
    handle.write("time v(if_p)-v(if_n)\n0.0 0.1\n1e-9 0.2\n2e-9 0.1\n")
