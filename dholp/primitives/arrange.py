"""Orders of unit devices along a row, as lists of device indices."""


def whole(value, least, what):
    if not isinstance(value, int) or isinstance(value, bool) or value < least:
        raise ValueError("%s must be a whole number of %d or more, not %r" % (what, least, value))
    return value


def spread(counts):
    """Units of every device spread evenly along the row."""
    total = sum(counts)
    slots = []
    for device, count in enumerate(counts):
        for unit in range(count):
            slots.append(((unit + 0.5) * total / count, device))
    return [device for _, device in sorted(slots)]


def halves(counts):
    half = [count // 2 for count in counts]
    return spread(half) if any(half) else []


def common_centroid(counts):
    """A row symmetric about its centre, so that every device has its centroid there."""
    odd = [device for device, count in enumerate(counts) if count % 2]
    if len(odd) > 1:
        raise ValueError("common centroid in one row takes at most one odd unit count, not %s"
                         % ", ".join(str(counts[device]) for device in odd))
    half = halves(counts)
    return half + odd + half[::-1]


def interleave(counts):
    """Symmetric pairs about the centre, with the odd units of every device in the middle.

    The middle unit of the device with the fewest units sits nearest the centre, because its
    centroid moves most for each slot of offset.
    """
    odd = sorted((device for device, count in enumerate(counts) if count % 2),
                 key=lambda device: (counts[device], device))
    middle = []
    for rank, device in enumerate(odd):
        if rank % 2 == (len(odd) + 1) % 2:
            middle.append(device)
        else:
            middle.insert(0, device)
    half = halves(counts)
    return half + middle + half[::-1]


def abba(fingers):
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 2 or fingers % 2:
        raise ValueError("an ABBA pair needs an even finger count of 2 or more for each side, not %r"
                         % (fingers,))
    return [0, 1, 1, 0] * (fingers // 2)
