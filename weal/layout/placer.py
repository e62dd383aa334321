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
