"""Prints the fb source of benches/pfd.sp: two cycles in step with the reference, then each phase in turn."""

EDGE = 0.1
FIRST = 4.0
PERIOD = 20.0
WARM = 2
# 10 ps apart where the zero crossing lies at any corner, 20 ps apart over the 200 ps either side
PHASES_PS = ([-400, -300, -200] + list(range(-160, 0, 20)) + list(range(0, 181, 10)) + list(range(200, 341, 20))
             + [400, 500])
# Phases that a figure reads while the offset lies between 50 and 150 ps: the zero crossing and
# the near slope, and the wide slope 200 ps either side. Each is held for two cycles, and only the
# second enters the figures, so that it follows a cycle of the same phase as in lock. Every other
# phase is held for one cycle.
READ_PS = [(-160, -40), (30, 160), (240, 400)]


def cycles_held(phase):
    return 2 if any(low <= phase <= high for low, high in READ_PS) else 1


def cycle_phases():
    """Phase of each cycle after the warm cycles, in ps."""
    return [phase for phase in PHASES_PS for _ in range(cycles_held(phase))]


def last_cycles():
    """Index among cycle_phases() of the last cycle of each phase, the one that enters the figures."""
    ends, count = [], 0
    for phase in PHASES_PS:
        count += cycles_held(phase)
        ends.append(count - 1)
    return ends


def points():
    phases = [0.0] * WARM + [phase / 1000 for phase in cycle_phases()]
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
