"""Common-centroid order of the units of several devices in one row."""

from __future__ import annotations


def centroid_order(units: dict[str, int]) -> list[str]:
    """A row of units, symmetric about its middle, that alternates the
    devices from the middle outwards. At most one device may have an odd
    count, and its odd unit takes the middle place."""
    if not units or any(isinstance(count, bool) or not isinstance(count, int) or count < 1
                        for count in units.values()):
        raise ValueError(f"every device needs a whole number of units, got {units}")
    odd = [name for name, count in units.items() if count % 2]
    total = sum(units.values())
    if len(odd) > 1 or (odd and total % 2 == 0):
        raise ValueError(f"no symmetric order exists for {units}")

    remaining = dict(units)
    row: list[str | None] = [None] * total
    middle = total // 2
    if odd:
        row[middle] = odd[0]
        remaining[odd[0]] -= 1

    # fill mirrored places from the middle outwards, the device with the
    # largest share still to place first, and on a tie not the last one placed
    last = None
    for offset in range(total // 2):
        left, right = middle - 1 - offset, middle + offset + (1 if odd else 0)
        candidates = [name for name in units if remaining[name] >= 2]
        name = max(candidates, key=lambda n: (remaining[n] / units[n], n != last))
        row[left] = row[right] = name
        remaining[name] -= 2
        last = name
    return [name for name in row if name is not None]
