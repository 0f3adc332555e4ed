"""Orders of unit devices along a row, as lists of device indices."""


def whole(value, least, what):
    if not isinstance(value, int) or isinstance(value, bool) or value < least:
        raise ValueError("%s must be a whole number of %d or more, not %r" % (what, least, value))
    return value


def named_counts(entries, what, unit, supply):
    """Checks a list of (name, count) pairs, such as the resistors of an array, and returns it as tuples."""
    if not isinstance(entries, (list, tuple)) or not entries:
        raise ValueError("a %s array needs a list of (name, count) pairs, not %r" % (what, entries))
    names = []
    for entry in entries:
        if not isinstance(entry, (list, tuple)) or len(entry) != 2:
            raise ValueError("each %s is a (name, count) pair, not %r" % (what, entry))
        label, count = entry
        if not isinstance(label, str) or not label.isidentifier() or label == supply:
            raise ValueError("%s name must be an identifier other than %s, not %r" % (what, supply, label))
        whole(count, 1, "the %s count of %s" % (unit, label))
        names.append(label)
    if len(set(names)) != len(names):
        raise ValueError("%s names repeat: %s" % (what, ", ".join(names)))
    return [(label, count) for label, count in entries]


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
