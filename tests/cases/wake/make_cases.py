"""Generated the synthetic wake waveforms (*.txt) in this folder, which tests/test_wake_post.py reads.

The files are committed. After a change here, rerun: python3 tests/cases/wake/make_cases.py
"""

from pathlib import Path

VDD = 1.5
PERIOD = 1e-9
SAMPLES = 4
ENABLE = 2e-9
DISABLE = 22e-9
END = 32e-9
HERE = Path(__file__).resolve().parent

# one sample per quarter period, so every period holds exactly one crest and one trough
SHAPE = (0.0, 1.0, 0.0, -1.0)


def en_level(time):
    edge = PERIOD / SAMPLES
    if time <= ENABLE - edge or time >= DISABLE + edge:
        return 0.0
    if ENABLE + edge <= time <= DISABLE - edge:
        return VDD
    if time < ENABLE + edge:
        return VDD * (time - ENABLE + edge) / (2 * edge)
    return VDD * (DISABLE + edge - time) / (2 * edge)


def staged(time):
    index = int((time - ENABLE) / PERIOD)
    return (0.3, 0.6, 0.72)[index] if index < 3 else 0.75


def late(time):
    # 90% of the settled amplitude at exactly 10.1 ns after EN rises
    return min(0.75, 0.75 * 0.9 * (time - ENABLE) / 10.1e-9)


def ring_down(time):
    return 0.75 * 0.5 ** (int((time - DISABLE) / PERIOD) + 1)


def sample(nanoseconds):
    return round(nanoseconds * SAMPLES)


def waveform(amplitude, after_disable=ring_down, spikes=None):
    spikes = spikes or {}
    rows = []
    for step in range(sample(END * 1e9) + 1):
        time = step * PERIOD / SAMPLES
        out = VDD / 2
        if time >= ENABLE:
            level = amplitude(time) if time < DISABLE else after_disable(time)
            out += level * SHAPE[(step - sample(ENABLE * 1e9)) % SAMPLES]
        rows.append((time, en_level(time), spikes.get(step, out)))
    return rows


def text(rows):
    return "time v(en) v(out)\n" + "".join(f"{time:.6g} {en:.6g} {out:.6g}\n" for time, en, out in rows)


def main():
    cases = {}

    # swing settles at 1.5 V, with OUT dipping to -0.3 V at 5.75 ns and rising to 1.95 V at 22.25 ns
    cases["good"] = waveform(staged, spikes={sample(5.75): -0.3, sample(22.25): 1.95})
    cases["never_wakes"] = waveform(lambda time: 0.004, after_disable=lambda time: 0.004)
    cases["late"] = waveform(late)

    # one overshoot on each power device in each window, MP on a trough and MN on a crest
    levels = {
        "mp": {"step": {"mp": VDD - 1.8, "mn": 1.65}, "disable": {"mp": VDD - 1.95, "mn": 1.7}},
        "mn": {"step": {"mp": VDD - 1.65, "mn": 1.8}, "disable": {"mp": VDD - 1.7, "mn": 1.95}},
    }
    places = {"mp": {"step": {"mp": 4.75, "mn": 5.25}, "disable": {"mp": 22.75, "mn": 23.25}},
              "mn": {"step": {"mp": 4.75, "mn": 4.25}, "disable": {"mp": 22.75, "mn": 22.25}}}
    for larger, level in levels.items():
        for first, place in places.items():
            spikes = {sample(place[window][device]): level[window][device]
                      for window in ("step", "disable") for device in ("mp", "mn")}
            cases[f"{larger}_larger_{first}_first"] = waveform(staged, spikes=spikes)

    for name, rows in cases.items():
        (HERE / f"{name}.txt").write_text(text(rows))

    # damaged copies of the good waveform
    good = text(cases["good"]).splitlines(keepends=True)
    (HERE / "garbled.txt").write_text("".join(good[:60] + ["1.475e-08 1.5 0.7S5\n"] + good[61:]))
    (HERE / "empty.txt").write_text("")
    (HERE / "short.txt").write_text("".join(good[:sample(30) + 2]))


if __name__ == "__main__":
    main()
