import itertools
import os
import subprocess
import sys

import pytest

from ucan import ROOT
from ucan import transitions

FLIPS = [
    ((0, 0), (0, 1)), ((0, 0), (1, 0)),  # strong 1 to 0
    ((1, 1), (0, 1)), ((1, 1), (1, 0)),  # weak 1 to 0
    ((0, 1), (0, 0)), ((1, 0), (0, 0)),  # 0 to strong 1
    ((0, 1), (1, 1)), ((1, 0), (1, 1)),  # 0 to weak 1
]


def expected_items():
    items = {("vector", vector) for vector in range(64)}
    for index, state, (source, target) in itertools.product(range(3), itertools.product((0, 1), repeat=2), FLIPS):
        items.add(("flip", index, state, source, target))
    for old, new in itertools.permutations(range(8), 2):
        items.add(("pair", old, new))
    return items


def sole_covers(vectors):
    """Steps (by the position they end at) that alone cover some flip, with that flip."""
    owners = {}
    for position in range(1, len(vectors)):
        for item in transitions.step_items(vectors[position - 1], vectors[position]):
            owners.setdefault(item, []).append(position)
    return {positions[0]: item for item, positions in owners.items()
            if item[0] == "flip" and len(positions) == 1}


# ENCODING

def test_product_follows_the_pin_order():
    assert transitions.product(0b000000) == 0b111
    assert transitions.product(0b111111) == 0b111
    assert transitions.product(0b100000) == 0b011  # A0 alone
    assert transitions.product(0b000100) == 0b101  # W1 alone
    assert transitions.product(0b000010) == 0b110  # A2 alone


def test_weak_source_is_a_separate_item():
    strong = transitions.step_items(0b000000, 0b010000)
    weak = transitions.step_items(0b110000, 0b010000)
    assert ("flip", 0, (1, 1), (0, 0), (0, 1)) in strong
    assert ("flip", 0, (1, 1), (1, 1), (0, 1)) in weak


def test_two_input_change_is_no_flip():
    assert not any(item[0] == "flip" for item in transitions.step_items(0b000000, 0b110000))
    assert not any(item[0] == "flip" for item in transitions.step_items(0b000000, 0b100010))


# COVERAGE SETS

def test_required_items_are_complete():
    items = transitions.required_items()
    assert set(items) == expected_items()
    assert sum(item[0] == "flip" for item in items) == 96
    assert sum(item[0] == "pair" for item in items) == 56


def test_walk_covers_everything():
    vectors = transitions.walk()
    assert transitions.missing(vectors) == []
    assert all(0 <= vector < 64 for vector in vectors)
    assert all(before != after for before, after in zip(vectors, vectors[1:]))


def test_walk_is_near_the_lower_bound():
    # 96 flips need one-input steps and 32 product changes of two or more bits need steps of their own.
    steps = len(transitions.walk()) - 1
    assert 128 <= steps <= 140


# DETERMINISM

def test_walk_is_deterministic():
    assert transitions.walk() == transitions.walk()


def test_walk_ignores_hash_seed():
    listings = []
    for seed in ("0", "1"):
        environment = dict(os.environ, PYTHONHASHSEED=seed)
        run = subprocess.run([sys.executable, "-m", "ucan.transitions", "--list"], cwd=ROOT,
                             env=environment, capture_output=True, text=True, check=True)
        listings.append(run.stdout)
    assert listings[0] == listings[1]
    assert len(listings[0].split()) == len(transitions.walk())


# CHECKER

def test_removed_step_is_reported():
    vectors = transitions.walk()
    owners = sole_covers(vectors)
    assert owners

    for position, item in owners.items():
        shortened = vectors[:position] + vectors[position + 1:]
        assert item in transitions.missing(shortened), (position, item)


@pytest.mark.parametrize("value", [64, -1, 2.0, None])
def test_garbled_walk_is_reported(value):
    vectors = transitions.walk()
    garbled = vectors[:10] + [value] + vectors[11:]
    gaps = transitions.missing(garbled)
    assert ("invalid", 10, value) in gaps


def test_empty_walk_misses_everything():
    assert len(transitions.missing([])) == len(expected_items())


# BUDGET

def test_budget_arithmetic():
    figures = transitions.budget(64 * 63)
    assert figures["simulated_us"] == pytest.approx(31.248)
    assert figures["cpu_s_per_corner"] == pytest.approx(31.248 * 20 * 3)
    assert figures["wall_s"] == pytest.approx(31.248 * 20 * 3 * 6 / 2)
