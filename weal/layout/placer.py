"""Common-centroid placement of the mirror units in one row."""

from dataclasses import dataclass

from weal.errors import WealError


@dataclass(frozen=True)
class Slot:
    role: str  # "ref", "out" or "dummy"
    index: int  # 1-based within its role
    column: int  # 0-based position in the row


def mirror_row(references: int, outputs: int, dummies: int = 1) -> list[Slot]:
    """Reference units at the middle, outputs in mirrored pairs, dummies at both ends.

    The row is symmetric about its middle, so both groups share one centroid.
    That needs an even count of the group that does not take the middle column.
    """
    if references < 1 or outputs < 1 or dummies < 1:
        raise WealError("a mirror row needs at least one reference, one output and one dummy a side")
    active = references + outputs
    if active % 2 and references % 2 == 0:
        raise WealError(f"{references} references and {outputs} outputs can't share a centroid in one row")
    if active % 2 == 0 and references % 2:
        raise WealError(f"{references} references and {outputs} outputs can't share a centroid in one row")

    # references spread from the middle outwards, one pair at a time
    middle = (active - 1) / 2
    order = sorted(range(active), key=lambda column: (abs(column - middle), column))
    ref_columns = set(order[:references])
    roles = ["ref" if column in ref_columns else "out" for column in range(active)]
    roles = ["dummy"] * dummies + roles + ["dummy"] * dummies

    counts = {"ref": 0, "out": 0, "dummy": 0}
    slots = []
    for column, role in enumerate(roles):
        counts[role] += 1
        slots.append(Slot(role, counts[role], column))
    return slots


def binary_row(bits: int) -> list[int]:
    """The bit of each unit of a binary-weighted group, 2^bits - 1 units in a row.

    The top bit takes every other place from the first, and the bits below fill the
    places between in the same pattern, so for three bits the row reads 2 1 2 0 2 1 2.
    The places of every bit are symmetric about the middle, so all bits share its centroid.
    """
    if bits < 1:
        raise WealError(f"a binary group needs at least one bit, not {bits}")
    if bits == 1:
        return [0]
    inner = binary_row(bits - 1)
    return [bits - 1 if place % 2 == 0 else inner[place // 2] for place in range(2 ** bits - 1)]


# The LFD's mirror array

@dataclass(frozen=True)
class ArraySlot:
    role: str  # "ref", "out" or "dummy"
    group: str | None  # "s1" to "sN" or "bias"; None for a dummy
    row: int
    column: int  # 0-based, the row-end dummies included


def block_columns(rows: int, ratio: int) -> int:
    """Columns of one block: the fewest, odd, that hold a reference and its outputs on rows rows."""
    if rows < 1 or rows % 2 == 0:
        raise WealError(f"the mirror array needs an odd number of rows for a centred reference, not {rows}")
    if ratio < 2 or ratio % 2:
        raise WealError(f"a block pairs its outputs about the reference, so the mirror ratio must be even, not {ratio}")
    columns = 1
    while rows * columns - 1 < ratio:
        columns += 2
    return columns


def block_pattern(rows: int, ratio: int) -> list[list[str]]:
    """Roles of one block, row by row from the bottom: the reference in the middle, the outputs
    in pairs mirrored through it, nearest first and the middle column first, fillers elsewhere."""
    columns = block_columns(rows, ratio)
    middle_row, middle_column = rows // 2, columns // 2
    places = [(row, column) for row in range(rows) for column in range(columns)
              if (row, column) != (middle_row, middle_column)]

    def distance(place):
        row, column = place
        return (abs(row - middle_row) + abs(column - middle_column), column != middle_column, -row, column)

    pattern = [["dummy"] * columns for _ in range(rows)]
    pattern[middle_row][middle_column] = "ref"
    placed = 0
    for row, column in sorted(places, key=distance):
        if placed == ratio:
            break
        if pattern[row][column] == "out":
            continue
        mirror = (2 * middle_row - row, 2 * middle_column - column)
        pattern[row][column] = pattern[mirror[0]][mirror[1]] = "out"
        placed += 2
    return pattern


def block_fillers(rows: int, ratio: int) -> int:
    return rows * block_columns(rows, ratio) - 1 - ratio


def array_dummies(rows: int, ratio: int, blocks: int) -> int:
    """Dummies of the whole array: one at each end of every row and the fillers of every block.

    weal size gives the schematic this many and the layout writer draws this many.
    """
    return 2 * rows + blocks * block_fillers(rows, ratio)


def block_order(slices: int, bias: int) -> list[str]:
    """Block groups from left to right, the bias blocks spread evenly and as symmetric as the count allows."""
    total = slices + bias
    places = {int((index + 0.5) * total / bias) for index in range(bias)} if bias else set()
    if len(places) != bias:
        raise WealError(f"{bias} bias blocks don't spread over {total} places")
    order, slice_index = [], 0
    for place in range(total):
        if place in places:
            order.append("bias")
        else:
            slice_index += 1
            order.append(f"s{slice_index}")
    return order


def mirror_array(rows: int, ratio: int, order: list[str]) -> list[ArraySlot]:
    """Every unit of the array: the blocks of order side by side, a dummy at both ends of each row."""
    pattern = block_pattern(rows, ratio)
    columns = len(pattern[0])
    slots = []
    for row in range(rows):
        slots.append(ArraySlot("dummy", None, row, 0))
        for block, group in enumerate(order):
            for column, role in enumerate(pattern[row]):
                slots.append(ArraySlot(role, None if role == "dummy" else group, row, 1 + block * columns + column))
        slots.append(ArraySlot("dummy", None, row, 1 + len(order) * columns))
    return slots
