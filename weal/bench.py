"""Bit patterns of the benches and the PWL sources that carry them."""

from dataclasses import dataclass

BIAS_MA = 4.0
SLICES = 7
EDGE_UI = 0.1
STEP_PS = 2
# largest internal step of the driver's transients: a quarter of the 40 ps data edge
MAX_STEP_PS = 10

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


# the driver's transients on this pattern, each with its mod code, and the file their decks write
TRAN_MOD = {"tran": 7, "tran_low": 1}
TRAN_FILE = "tran.txt"
# The transients hold the last bit three UI longer, so that the bit centres can follow the input
# buffer's delay (0.5 to 1.3 UI on the schematic so far) up to three UI.
TRAN_TAIL_UI = 3
# the VCSEL's light: the junction diode's current, without the charge of C_j
JUNCTION = "i(v.xload.vlight)"


def front_bits():
    return PREAMBLE + [1] * RUN + [0] * RUN + [1] * RUN + prbs7()


def front_section(name):
    for title, first, count in FRONT_SECTIONS:
        if title == name:
            return first, count
    raise KeyError(name)


# The codes bench holds one set of HFD codes per segment. Its data is 4 zeros, 8 ones and
# 4 zeros, so the codes change in the middle of 8 zeros and every rising edge meets settled
# codes and a settled output. The lead-in runs at the reference codes and ends with the same
# pattern, so the reference segment has the same history as the others.
CODE_PATTERN = [0] * 4 + [1] * 8 + [0] * 4
CODE_LEAD = PREAMBLE + CODE_PATTERN
CODE_GROUPS = {"p1": 3, "p2": 3, "s": 3, "sdly": 2}


@dataclass(frozen=True)
class Segment:
    name: str
    p1: int
    p2: int
    s: int
    sdly: int
    bits: tuple = tuple(CODE_PATTERN)

    def code(self, group):
        return getattr(self, group)

    @property
    def rise(self):
        """Bit of the segment where its ones start."""
        return self.bits.index(1)

    @property
    def fall(self):
        """Bit of the segment where the zeros after its ones start."""
        return self.bits.index(0, self.rise)


# P2 and S bits one at a time, then all of S at each delay tap
CODE_SEGMENTS = (
    Segment("reference", 7, 0, 0, 0),
    Segment("p2_b0", 7, 1, 0, 0),
    Segment("p2_b1", 7, 2, 0, 0),
    Segment("p2_b2", 7, 4, 0, 0),
    Segment("s_b0", 7, 0, 1, 0),
    Segment("s_b1", 7, 0, 2, 0),
    Segment("s_b2", 7, 0, 4, 0),
    Segment("tap0", 7, 0, 7, 0),
    Segment("tap1", 7, 0, 7, 1),
    Segment("tap2", 7, 0, 7, 2),
    Segment("tap3", 7, 0, 7, 3),
)


def code_segments():
    """(first bit, segment) of every segment of the codes bench, after the lead-in."""
    placed, first = [], len(CODE_LEAD)
    for segment in CODE_SEGMENTS:
        placed.append((first, segment))
        first += len(segment.bits)
    return placed


def code_bits():
    bits = list(CODE_LEAD)
    for segment in CODE_SEGMENTS:
        bits += list(segment.bits)
    return bits


def code_levels(group, bit):
    """Per-bit level (0 or 1) of one code input, for example code_levels("p2", 1) for p2[1].
    The lead-in holds the reference segment's codes, and each segment's codes change at its
    first bit boundary, with the same edges as the data."""
    if group not in CODE_GROUPS or not 0 <= bit < CODE_GROUPS[group]:
        raise KeyError(f"{group}[{bit}]")
    levels = [(CODE_SEGMENTS[0].code(group) >> bit) & 1] * len(CODE_LEAD)
    for segment in CODE_SEGMENTS:
        levels += [(segment.code(group) >> bit) & 1] * len(segment.bits)
    return levels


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
