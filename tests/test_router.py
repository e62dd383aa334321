import pytest

from weal.errors import WealError
from weal.layout.router import assign_lanes, assign_tracks


def test_terminals_of_one_net_share_a_lane_where_they_can():
    terminals = [("a.d", "x", 0, 20), ("b.d", "x", 10, 30), ("a.g", "y", 0, 20), ("b.g", "z", 10, 30)]
    owner, chosen = assign_lanes(terminals, [0, 10, 20, 30])
    assert chosen["a.d"] == chosen["b.d"]
    assert len(owner) == 3
    for key, net, low, high in terminals:
        assert owner[chosen[key]] == net and low <= chosen[key] <= high


def test_fixed_lanes_are_kept_and_used():
    owner, chosen = assign_lanes([("a", "x", 0, 10), ("b", "y", 0, 10)], [0, 10], fixed={10: "y"})
    assert owner == {0: "x", 10: "y"} and chosen == {"a": 0, "b": 10}


def test_two_nets_with_one_place_have_no_assignment():
    assert assign_lanes([("a", "x", 0, 5), ("b", "y", 0, 5)], [0, 10]) is None
    assert assign_lanes([("a", "x", 0, 5)], [0], fixed={0: "y"}) is None


def test_nets_kept_apart_have_two_lanes_between_them():
    terminals = [("j0.d", "y0", 0, 30), ("j0.g", "din", 0, 30), ("j0.s", "vss", 0, 30), ("j0.b", "vddl", 0, 30)]
    owner, chosen = assign_lanes(terminals, [0, 10, 20, 30], apart={("din", "y0")})
    assert abs(chosen["j0.d"] - chosen["j0.g"]) == 30
    assert assign_lanes(terminals[:3], [0, 10, 20], apart={("din", "y0")}) is None


def test_search_that_runs_out_of_steps_gives_none():
    # eight nets for seven places: every order fails, and a limit of one step gives up at once
    terminals = [(index, f"n{index}", 0, 60) for index in range(8)]
    assert assign_lanes(terminals, list(range(0, 70, 10)), limit=1) is None


def test_tracks_are_shared_left_to_right_with_their_space():
    tracks, count = assign_tracks({"a": (0, 10), "b": (5, 15), "c": (12, 20), "d": (11, 30)}, 2)
    assert count == 3
    assert tracks["a"] == tracks["c"] == 0 and tracks["b"] != tracks["d"]


def test_backwards_span_is_an_error():
    with pytest.raises(WealError):
        assign_tracks({"a": (10, 0)}, 1)
