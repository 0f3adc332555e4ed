import pytest

from dholp.primitives.arrange import abba, common_centroid, interleave, spread


def centroids(order):
    found = {}
    for slot, device in enumerate(order):
        found.setdefault(device, []).append(slot)
    return {device: sum(slots) / len(slots) for device, slots in found.items()}


@pytest.mark.parametrize("counts", [[1, 4], [4, 1], [2, 2, 4], [4, 2, 2], [3, 2], [2, 3], [2, 6, 1]])
def test_common_centroid(counts):
    order = common_centroid(counts)
    assert sorted(order) == sorted(device for device, count in enumerate(counts) for _ in range(count))
    centre = (len(order) - 1) / 2
    assert all(value == pytest.approx(centre) for value in centroids(order).values())


def test_common_centroid_orders():
    assert common_centroid([1, 4]) == [1, 1, 0, 1, 1]
    assert common_centroid([4, 1]) == [0, 0, 1, 0, 0]


@pytest.mark.parametrize("counts", [[1, 1], [1, 3, 2, 5]])
def test_common_centroid_refuses_two_odd_counts(counts):
    with pytest.raises(ValueError, match="odd"):
        common_centroid(counts)


def test_spread_both_orders():
    assert spread([1, 3]) == [1, 0, 1, 1]
    assert spread([3, 1]) == [0, 0, 1, 0]
    assert spread([1, 1, 2]) == [2, 0, 1, 2]


def test_abba():
    assert abba(2) == [0, 1, 1, 0]
    assert abba(4) == [0, 1, 1, 0, 0, 1, 1, 0]
    order = abba(6)
    assert centroids(order)[0] == centroids(order)[1]


def test_interleave_keeps_counts_and_centres():
    counts = [5, 5, 7, 10, 5]
    order = interleave(counts)
    assert [order.count(device) for device in range(5)] == counts
    centre = (len(order) - 1) / 2
    offsets = {device: value - centre for device, value in centroids(order).items()}
    assert offsets[3] == 0
    assert max(abs(value) for value in offsets.values()) <= 0.3 + 1e-9


def test_interleave_puts_fewer_units_nearer_the_centre():
    for counts in ([3, 5, 9], [9, 5, 3]):
        order = interleave(counts)
        assert order[len(order) // 2] == counts.index(3)
    for counts in ([3, 9], [9, 3]):
        order = interleave(counts)
        assert order[len(order) // 2 - 1: len(order) // 2 + 1].count(counts.index(3)) == 1
