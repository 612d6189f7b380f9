"""Enable waveform of the re-timer window bench."""

import sys

PERIOD = 62.5e-9
EDGE = 0.2e-9
WINDOW = 3e-6
PITCH = 52 * PERIOD
START = 3 * PERIOD
COUNT = 32

# sampling edges of the carrier source, at half supply
RISING = EDGE / 2
FALLING = PERIOD / 2 + EDGE / 2
NEAR = 0.15e-9


def phases():
    """32 phases over one period; four of them 0.15 ns either side of the two sampling edges."""
    spread = [index * PERIOD / COUNT for index in range(COUNT)]
    close = [FALLING - NEAR, FALLING + NEAR, RISING + PERIOD - NEAR, RISING + NEAR]
    for target in close:
        free = [index for index, value in enumerate(spread) if value not in close]
        index = min(free, key=lambda k: abs(spread[k] - target))
        spread[index] = target
    return sorted(spread)


def source():
    points = ["0 0"]
    for index, phase in enumerate(phases()):
        rise = START + index * PITCH + phase
        fall = rise + WINDOW
        points.append(f"{rise - EDGE / 2:.6e} 0 {rise + EDGE / 2:.6e} {{vddl}} "
                      f"{fall - EDGE / 2:.6e} {{vddl}} {fall + EDGE / 2:.6e} 0")
    return "ven en 0 pwl(" + "\n+ ".join(points) + ")\n"


if __name__ == "__main__":
    sys.stdout.write(source())
