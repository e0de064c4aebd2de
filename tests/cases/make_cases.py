"""Writes the code-read waveforms in this folder: python3 tests/cases/make_cases.py"""

import os

SUPPLY = 1.2
COLUMNS = ["time", "v(done)", "v(clip)"] + [f"v(c{i})" for i in range(11, -1, -1)]


def write(name, codes, garble=None, clip_frame=None):
    """One done pulse a frame; garble = (frame, bit column) puts that bit at mid-rail."""
    rows, time, bits, clip, done = [], 0.0, [0] * 12, 0, 0

    def row(override=None):
        levels = [SUPPLY * b for b in bits]
        if override is not None:
            levels[override] = 0.5 * SUPPLY
        rows.append([time, SUPPLY * done, SUPPLY * clip] + levels)

    row()
    for number, code in enumerate(codes):
        time += 1e-6
        row()
        bits = [(code & 0xFFF) >> i & 1 for i in range(11, -1, -1)]
        clip = 1 if clip_frame == number else 0
        done = 1
        broken = garble[1] if garble and garble[0] == number else None
        for step in (0.2e-9, 10e-9, 40e-9):
            time += step
            row(broken)
        done = 0
        time += 0.2e-9
        row(broken)

    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), name)
    with open(path, "w") as handle:
        handle.write("# written by tests/cases/make_cases.py\n")
        handle.write(" ".join(COLUMNS) + "\n")
        for values in rows:
            handle.write(" ".join(f"{v:.6e}" for v in values) + "\n")


if __name__ == "__main__":
    write("codes_good.dat", [25, 230])
    write("codes_garbled.dat", [25, 230], garble=(1, 4))
    write("codes_clipped.dat", [25, 256], clip_frame=1)
    write("codes_missing.dat", [25])
