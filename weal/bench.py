"""Bit patterns of the benches and the PWL sources that carry them."""

BIAS_MA = 4.0
SLICES = 7
EDGE_UI = 0.1
STEP_PS = 2

PREAMBLE = [1, 0] * 8
RUN = 32
TOGGLE = [1, 0] * 8

# Sections of the slice pattern, as (name, first bit, bit count). The second run
# of ones follows the zeros so that the gate's drift while off is seen.
SLICE_SECTIONS = (
    ("preamble", 0, len(PREAMBLE)),
    ("ones", len(PREAMBLE), RUN),
    ("zeros", len(PREAMBLE) + RUN, RUN),
    ("ones_after_zeros", len(PREAMBLE) + 2 * RUN, RUN),
    ("toggle", len(PREAMBLE) + 3 * RUN, len(TOGGLE)),
)


def prbs7():
    """One period of PRBS7 (x^7 + x^6 + 1), rotated to start just after its run of seven ones."""
    state, bits = 0x7F, []
    for _ in range(127):
        bits.append((state >> 6) & 1)
        state = ((state << 1) | (((state >> 6) ^ (state >> 5)) & 1)) & 0x7F
    doubled = bits + bits
    start = next(index for index in range(127) if doubled[index:index + 7] == [1] * 7) + 7
    return doubled[start:start + 127]


# Sections of the driver's pattern: the 32-digit runs, with ones both before and after
# the zeros, then one PRBS7 period that starts with a zero so the last run stays 32 long.
FRONT_SECTIONS = (
    ("preamble", 0, len(PREAMBLE)),
    ("ones", len(PREAMBLE), RUN),
    ("zeros", len(PREAMBLE) + RUN, RUN),
    ("ones_after_zeros", len(PREAMBLE) + 2 * RUN, RUN),
    ("prbs7", len(PREAMBLE) + 3 * RUN, 127),
)


def front_bits():
    return PREAMBLE + [1] * RUN + [0] * RUN + [1] * RUN + prbs7()


def front_section(name):
    for title, first, count in FRONT_SECTIONS:
        if title == name:
            return first, count
    raise KeyError(name)


def slice_bits():
    return PREAMBLE + [1] * RUN + [0] * RUN + [1] * RUN + TOGGLE


def section(name):
    for title, first, count in SLICE_SECTIONS:
        if title == name:
            return first, count
    raise KeyError(name)


def pwl_points(bits, ui_ns, edge_ns):
    """Corner points of a 0/1 waveform with linear edges that start at each bit boundary."""
    points = [(0.0, bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            start = index * ui_ns
            points.append((start, bits[index - 1]))
            points.append((start + edge_ns, bits[index]))
    points.append((len(bits) * ui_ns, bits[-1]))
    return points
