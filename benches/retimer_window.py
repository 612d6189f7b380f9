"""Enable waveform of the re-timer window bench."""

import sys

PERIOD = 62.5e-9
EDGE = 0.2e-9
COUNT = 32
START = 3 * PERIOD

# Each phase window is a few whole periods. en stays low for 3 periods between windows,
# long enough for a burst to stop (at most 1.5 periods after en falls) and short enough
# that the clear (at least 200 ns after en falls) never fires between windows.
WINDOW = 3 * PERIOD
PITCH = 6 * PERIOD

# one full 3 us window after the last phase window, in the slot of a 33rd
FULL_WINDOW = 48 * PERIOD

# sampling edges of the carrier source, at half supply
RISING = EDGE / 2
FALLING = PERIOD / 2 + EDGE / 2
NEAR = 0.15e-9

# the full window's phase, 0.15 periods after a rising edge as in the short burst
FULL_PHASE = RISING + 0.15 * PERIOD


def phases():
    """32 phases over one period; four of them 0.15 ns either side of the two sampling edges."""
    spread = [index * PERIOD / COUNT for index in range(COUNT)]
    close = [FALLING - NEAR, FALLING + NEAR, RISING + PERIOD - NEAR, RISING + NEAR]
    for target in close:
        free = [index for index, value in enumerate(spread) if value not in close]
        index = min(free, key=lambda k: abs(spread[k] - target))
        spread[index] = target
    return sorted(spread)


def windows():
    """Rise and fall of en in each window: one at each phase, then the full window."""
    found = [(START + index * PITCH + phase, WINDOW) for index, phase in enumerate(phases())]
    found.append((START + COUNT * PITCH + FULL_PHASE, FULL_WINDOW))
    return [(rise, rise + length) for rise, length in found]


def counted():
    """The window groups that the post-processor counts, as its --windows arguments.

    Each phase window is counted from the start of its slot, before en rises, to the start
    of the next. The full window is counted over its 48 periods and 3 more."""
    full_start = START + COUNT * PITCH
    return [f"phases:{START:.6g}:{PITCH:.6g}:{COUNT}",
            f"full:{full_start:.6g}:{FULL_WINDOW + PITCH - WINDOW:.6g}:1"]


def source():
    points = ["0 0"]
    for rise, fall in windows():
        points.append(f"{rise - EDGE / 2:.6e} 0 {rise + EDGE / 2:.6e} {{vddl}} "
                      f"{fall - EDGE / 2:.6e} {{vddl}} {fall + EDGE / 2:.6e} 0")
    return "ven en 0 pwl(" + "\n+ ".join(points) + ")\n"


if __name__ == "__main__":
    sys.stdout.write(source())
