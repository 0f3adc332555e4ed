import pytest

from dholp.primitives.arrange import abba, common_centroid, offsets, pitches, spread, symmetric


def names(counts):
    return ["D%d" % device for device in range(len(counts))]


@pytest.mark.parametrize("counts", [[1, 4], [4, 1], [2, 2, 4], [4, 2, 2], [3, 2], [2, 3], [2, 6, 1]])
def test_even_counts_and_one_odd_share_the_centre(counts):
    order = common_centroid(counts, names(counts))
    assert sorted(order) == sorted(device for device, count in enumerate(counts) for _ in range(count))
    assert offsets(order) == [0] * len(counts)


def test_common_centroid_orders():
    assert common_centroid([1, 4], ["A", "B"]) == [1, 1, 0, 1, 1]
    assert common_centroid([4, 1], ["A", "B"]) == [0, 0, 1, 0, 0]
    assert common_centroid([2, 2, 2, 2], names([2] * 4)) == [0, 1, 2, 3, 3, 2, 1, 0]


@pytest.mark.parametrize("counts, worst", [
    ([3, 5], 1 / 6), ([5, 3], 1 / 6), ([3, 3], 1 / 6),
    ([5, 5, 5, 5, 5], 0.4),               # largest offset that five odd devices give, below the limit
    ([5, 5, 7, 10, 5], 0.3),
])
def test_odd_counts_within_half_a_pitch_are_taken(counts, worst):
    order = common_centroid(counts, names(counts))
    assert [order.count(device) for device in range(len(counts))] == counts
    assert max(abs(value) for value in offsets(order)) == pytest.approx(worst)


@pytest.mark.parametrize("counts, found", [
    ([1, 1], "D0 -0.50, D1 0.50"),        # exactly half a pitch: refused
    ([1, 3], "D0 -0.50, D1 0.17"),
    ([3, 1], "D0 0.17, D1 -0.50"),
    ([3, 3, 3, 3], "D2 -0.50"),
    ([1, 1, 1, 1], "D2 -1.50"),
])
def test_off_centre_counts_are_refused_with_their_offsets(counts, found):
    with pytest.raises(ValueError, match="less than 0.5 pitch") as refusal:
        common_centroid(counts, names(counts))
    assert found in str(refusal.value)
    doubled = ", ".join("D%d %d" % (device, 2 * count) for device, count in enumerate(counts))
    assert "counts %s (each doubled)" % doubled in str(refusal.value)
    common_centroid([2 * count for count in counts], names(counts))


def test_refusal_takes_the_callers_remedy():
    with pytest.raises(ValueError, match="units=2 would work"):
        common_centroid([1, 1], ["D0", "D1"], "units=2 would work")


@pytest.mark.parametrize("counts, labels", [([], []), ([1, 2], ["A"]), ([1, 0], ["A", "B"]), ([1, 2.5], ["A", "B"]),
                                            ([2, 2], None)])
def test_garbled_counts(counts, labels):
    with pytest.raises(ValueError):
        common_centroid(counts, labels)


def test_offsets_in_both_orders():
    assert offsets([0, 1, 1, 0]) == [0, 0]
    assert offsets([0, 1]) == [-0.5, 0.5]
    assert offsets([1, 0]) == [0.5, -0.5]
    assert offsets([1, 0, 1, 1]) == pytest.approx([-0.5, 1 / 6])


def test_printed_offsets():
    assert pitches(-0.004) == "0.00"
    assert pitches(3 / 14) == "0.21"
    assert pitches(-0.3) == "-0.30"
    assert pitches(1.5) == "1.50"


def test_spread_both_orders():
    assert spread([1, 3]) == [1, 0, 1, 1]
    assert spread([3, 1]) == [0, 0, 1, 0]
    assert spread([1, 1, 2]) == [2, 0, 1, 2]


def test_abba():
    assert abba(2) == [0, 1, 1, 0]
    assert abba(4) == [0, 1, 1, 0, 0, 1, 1, 0]
    assert offsets(abba(6)) == [0, 0]


def test_oscillator_order_is_kept():
    order = symmetric([5, 5, 7, 10, 5])
    assert order == [3, 2, 0, 1, 4, 3, 2, 3, 3, 0, 1, 4, 2, 3, 4, 0, 1, 2, 3, 2, 4, 1, 0, 3, 3, 2, 3, 4, 1, 0, 2, 3]
    assert [pitches(value) for value in offsets(order)] == ["-0.10", "0.10", "0.21", "0.00", "-0.30"]


def test_fewer_units_sit_nearer_the_centre():
    for counts in ([3, 5, 9], [9, 5, 3]):
        order = symmetric(counts)
        assert order[len(order) // 2] == counts.index(3)
    for counts in ([3, 9], [9, 3]):
        order = symmetric(counts)
        assert order[len(order) // 2 - 1: len(order) // 2 + 1].count(counts.index(3)) == 1
