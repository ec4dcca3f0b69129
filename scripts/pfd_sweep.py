"""Prints the fb source of benches/pfd.sp: two cycles in step with the reference, then each phase held for two cycles."""

EDGE = 0.1
FIRST = 4.0
PERIOD = 20.0
WARM = 2
PHASES_PS = [-400, -300, -200, -150] + list(range(-130, 251, 10)) + [300, 350, 400, 450, 500]


def points():
    phases = [0.0] * WARM + [phase / 1000 for phase in PHASES_PS for _ in range(2)]
    values = ["0 0"]
    for cycle, phase in enumerate(phases):
        rise = FIRST + cycle * PERIOD + phase
        fall = rise + PERIOD / 2
        values += [f"{rise:.3f}n 0", f"{rise + EDGE:.3f}n {{vdd}}", f"{fall:.3f}n {{vdd}}", f"{fall + EDGE:.3f}n 0"]
    return values, FIRST + len(phases) * PERIOD


def main():
    values, stop = points()
    lines = ["vfbsweep fbmid 0 pwl("]
    for start in range(0, len(values), 6):
        lines.append("+ " + " ".join(values[start:start + 6]))
    lines[-1] += ")"
    print("\n".join(lines))
    print(f"* the sweep ends at {stop:.0f} ns")


if __name__ == "__main__":
    main()
