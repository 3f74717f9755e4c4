"""Writes the synthetic recovery waveforms (*.txt) in this folder, which tests/test_recover_post.py reads.

The files are committed. After a change here, rerun: python3 tests/cases/recover/make_cases.py
"""

from pathlib import Path

VDD = 1.5
FALL = 10e-9
EDGE = 30e-12
HERE = Path(__file__).resolve().parent


def en_level(time):
    if time <= FALL - EDGE / 2:
        return VDD
    if time >= FALL + EDGE / 2:
        return 0.0
    return VDD * (FALL + EDGE / 2 - time) / EDGE


def write(name, times, share, header="time v(en) v(out)"):
    """One row at each time of the grid and at each corner of the ramps, so linear interpolation is exact."""
    times = sorted(set(times) | {time for time in CORNERS if time <= times[-1]})
    rows = [header] + [f"{time:.9e} {en_level(time):.6f} {VDD * (1 - share(time)):.6f}" for time in times]
    (HERE / f"{name}.txt").write_text("\n".join(rows) + "\n")


def ramp(points):
    """Share of MP, linear between (time after the fall, share) points and held after the last."""
    CORNERS.update(FALL + after for after, _ in points)

    def share(time):
        after = time - FALL
        if after <= points[0][0]:
            return points[0][1]
        for (t0, s0), (t1, s1) in zip(points, points[1:]):
            if after <= t1:
                return s0 + (s1 - s0) * (after - t0) / (t1 - t0)
        return points[-1][1]
    return share


# sampled every 100 ns up to 30 us, and at both ends of EN's edge
CORNERS = {FALL - EDGE / 2, FALL + EDGE / 2}
TIMES = [index * 100e-9 for index in range(301)]

# running at the carrier until the fall, shown as the mid share
BEFORE = [(-FALL, 0.5), (0.0, 0.5)]

# from a full supply on MP down through 0.6 at exactly 4 us after EN falls, then steady at 0.52
write("from_above", TIMES, ramp(BEFORE + [(5e-9, 1.0), (4e-6, 0.6), (6e-6, 0.52)]))

# from below: MP holds too little, and rises through 0.4 at 7 us
write("from_below", TIMES, ramp(BEFORE + [(5e-9, 0.1), (7e-6, 0.4), (9e-6, 0.46)]))

# enters the band at 2 us, leaves it above at 3 us and comes back for good at 15.01 us
write("leaves_again", TIMES, ramp(BEFORE + [(5e-9, 1.0), (2e-6, 0.6), (2.5e-6, 0.55), (3e-6, 0.65), (15.01e-6, 0.6), (16e-6, 0.55)]))

# still above the band when the waveform ends
write("never_recovers", TIMES, ramp(BEFORE + [(5e-9, 1.0), (30e-6, 0.7)]))

# ends 0.89 us after the fall, before the share at 1 us can be read
write("short", TIMES[:10], ramp(BEFORE + [(5e-9, 1.0), (0.4e-6, 0.55)]))

# a broken row and an empty file
(HERE / "garbled.txt").write_text("time v(en) v(out)\n0.0 1.5 0.75\n1e-9 1.5 x\n")
(HERE / "empty.txt").write_text("")
