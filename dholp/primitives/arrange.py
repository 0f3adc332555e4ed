"""Orders of unit devices along a row, as lists of device indices."""

# Centroid offset from the row centre, in pitches, at which common_centroid refuses counts. The
# limit itself is refused, because a lone unit beside the centre (AB) sits exactly there.
OFFSET_LIMIT = 0.5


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


def symmetric(counts):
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


def offsets(order):
    """Centroid of every device less the centre of the row, in pitches, by device index."""
    centre = (len(order) - 1) / 2
    slots = {}
    for slot, device in enumerate(order):
        slots.setdefault(device, []).append(slot)
    return [sum(slots[device]) / len(slots[device]) - centre for device in sorted(slots)]


def pitches(value):
    """An offset as the netlist header prints it, without a negative zero."""
    return "%.2f" % (round(value, 2) + 0.0)


def doubled(counts, names):
    """Every count doubled, as a refusal names them."""
    return ", ".join("%s %d" % (name, 2 * count) for name, count in zip(names, counts))


def common_centroid(counts, names, remedy=None):
    """The symmetric order, refused where a centroid lies OFFSET_LIMIT or more from the centre.

    remedy is the text that says what would work, by default the doubled counts.
    """
    if not isinstance(names, (list, tuple)) or not counts or len(names) != len(counts):
        raise ValueError("common centroid needs one name for each of the counts %r, not %r" % (counts, names))
    for count in counts:
        whole(count, 1, "a unit count")
    order = symmetric(counts)
    found = offsets(order)
    if max(abs(value) for value in found) < OFFSET_LIMIT - 1e-9:
        return order
    listed = ", ".join("%s %s" % (name, pitches(value)) for name, value in zip(names, found))
    if remedy is None:
        remedy = "counts %s (each doubled) would put every centroid on the centre" % doubled(counts, names)
    raise ValueError("common centroid needs every centroid less than %g pitch from the row centre, "
                     "and these counts give %s pitch; %s" % (OFFSET_LIMIT, listed, remedy))


def abba(fingers):
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 2 or fingers % 2:
        raise ValueError("an ABBA pair needs an even finger count of 2 or more for each side, not %r"
                         % (fingers,))
    return [0, 1, 1, 0] * (fingers // 2)
