# ======================================================================
# test_review_cases.py  Enumerations of the second review's cases
# ======================================================================

import itertools

import pytest


# ----------------------------------------------------------------------
# SR-1, error distance of the approximate compressor
# ----------------------------------------------------------------------

def full_adder(a, b, c):
    return a ^ b ^ c, (a & b) | (a & c) | (b & c)


def exact_compressor(x1, x2, x3, x4, ci):
    """S, C and CO of the exact 4:2 compressor built as two full adders."""
    partial, co = full_adder(x1, x2, x3)
    s, c = full_adder(partial, x4, ci)
    return s, c, co


def approximate_cell(x1, x2, x3, x4):
    """S' and CO' of bo_cmp42a_1 as the review states them; X4 reaches no device."""
    return full_adder(x1, x2, x3)


# X1 to X4, with CI tied to X4
ROWS = list(itertools.product((0, 1), repeat=4))


def distances(row):
    x1, x2, x3, x4 = row
    s, c, co = exact_compressor(x1, x2, x3, x4, x4)
    s_cell, co_cell = approximate_cell(x1, x2, x3, x4)
    plan = abs((2 * co + s) - (2 * co_cell + s_cell))
    corrected = abs((s + 2 * (c + co)) - (s_cell + 2 * co_cell))
    return plan, corrected


def test_exact_compressor_adds_its_five_inputs():
    for row in itertools.product((0, 1), repeat=5):
        s, c, co = exact_compressor(*row)
        assert sum(row) == s + 2 * (c + co), row


def test_plan_distance_reads_zero_in_every_row():
    assert [distances(row)[0] for row in ROWS] == [0] * 16


def test_corrected_distance_is_two_where_x4_is_set():
    corrected = {row: distances(row)[1] for row in ROWS}
    assert all(value == 2 * row[3] for row, value in corrected.items())
    assert sum(1 for value in corrected.values() if value == 2) == 8
    assert sum(corrected.values()) == 16


def test_example_row_of_the_review():
    s, c, co = exact_compressor(0, 0, 0, 1, 1)
    s_cell, co_cell = approximate_cell(0, 0, 0, 1)
    assert (s + 2 * (c + co), s_cell + 2 * co_cell) == (2, 0)


# ----------------------------------------------------------------------
# SR-3, standby reference by least mean against least count
# ----------------------------------------------------------------------

# Leakage in equal units over the eight input states
FULL_ADDER = [9] * 8
CANDIDATE_P = [10] * 6 + [1] * 2
XOR_ADDER = [8] * 4 + [20] * 4


def mean(leakage):
    return sum(leakage) / len(leakage)


def states_below(cell, candidate):
    if len(candidate) != len(cell):
        raise ValueError(f'{len(candidate)} states against {len(cell)}')
    return sum(1 for own, other in zip(cell, candidate) if own < other)


def least_mean_count(cell, candidates):
    return states_below(cell, min(candidates, key=mean))


def least_count(cell, candidates):
    return min(states_below(cell, candidate) for candidate in candidates)


def test_means_and_counts_of_the_example():
    assert (mean(CANDIDATE_P), mean(XOR_ADDER)) == (7.75, 14.0)
    assert states_below(FULL_ADDER, CANDIDATE_P) == 6
    assert states_below(FULL_ADDER, XOR_ADDER) == 4


@pytest.mark.parametrize('candidates', [[CANDIDATE_P, XOR_ADDER], [XOR_ADDER, CANDIDATE_P]],
                         ids=['p-first', 'xor-first'])
def test_least_mean_prints_six_and_least_count_four(candidates):
    assert least_mean_count(FULL_ADDER, candidates) == 6
    assert least_count(FULL_ADDER, candidates) == 4


def test_candidate_with_a_missing_state_fails():
    with pytest.raises(ValueError, match='7 states against 8'):
        least_count(FULL_ADDER, [CANDIDATE_P, XOR_ADDER[:7]])
