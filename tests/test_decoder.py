import pytest

from itrim import decoder as dec

SWAP_C1_C3 = (0, 3, 2, 1)


@pytest.mark.parametrize("code", list(range(16)))
def test_corrected_equation_gives_the_thermometer_code(code):
    assert dec.decode(code) == dec.thermometer(code)


def test_printed_equation_is_wrong_for_every_output():
    # doc/design_review.rst, D3
    wrong = {k for code in range(16)
             for k, (a, b) in enumerate(zip(dec.decode(code, printed=True), dec.thermometer(code)), 1)
             if a != b}
    assert wrong == set(range(1, 16))


def test_thermometer_hand_values():
    assert dec.thermometer(0) == [0] * 15
    assert dec.thermometer(15) == [1] * 15
    assert dec.thermometer(5) == [1] * 5 + [0] * 10


def test_bench_sequence_covers_every_code_and_edge():
    seq = dec.check_sequence(dec.bench_sequence())
    assert sorted(set(seq)) == list(range(16))


def test_swapped_columns_pass_0_15_0_but_not_the_bench_sequence():
    # C[1] and C[3] swapped in the netlist (doc/design_review.rst, R2)
    short = [0, 15, 0]
    words = [dec.decode(c, SWAP_C1_C3) for c in short]
    assert dec.decode_errors(short, words) == 0
    with pytest.raises(dec.SequenceError):
        dec.check_sequence(short)
    seq = dec.bench_sequence()
    words = [dec.decode(c, SWAP_C1_C3) for c in seq]
    assert dec.decode_errors(seq, words) > 0


def test_every_single_column_or_row_swap_is_caught():
    seq = dec.bench_sequence()
    for a in range(1, 4):
        for b in range(a + 1, 4):
            order = list(range(4)); order[a], order[b] = order[b], order[a]
            words = [dec.decode(c, tuple(order)) for c in seq]
            assert dec.decode_errors(seq, words) > 0, (a, b)


@pytest.mark.parametrize("seq", [[], [0, 15, 0], list(range(16)), list(range(15, -1, -1))])
def test_sequences_that_miss_a_code_or_an_edge_fail(seq):
    with pytest.raises(dec.SequenceError):
        dec.check_sequence(seq)


def test_one_wrong_output_counts_once():
    seq = [3, 12]
    words = [dec.thermometer(3), dec.thermometer(12)]
    words[1] = words[1][:4] + [1 - words[1][4]] + words[1][5:]
    assert dec.decode_errors(seq, words) == 1


@pytest.mark.parametrize("words", [[[0] * 15], [[0] * 14, [0] * 15]])
def test_missing_or_short_words_fail(words):
    with pytest.raises(ValueError):
        dec.decode_errors([0, 0], words)


@pytest.mark.parametrize("code", [-1, 16, "3", None])
def test_not_a_code_fails(code):
    with pytest.raises(ValueError):
        dec.thermometer(code)
