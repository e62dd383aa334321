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
