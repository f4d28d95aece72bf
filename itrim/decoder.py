CODES = range(16)
OUTPUTS = range(1, 16)


class SequenceError(ValueError):
    """A bench code sequence that cannot show every decoder fault."""


# ROW AND COLUMN DECODER
# Design of Multi-GHz Data Converter Components, section 5.2.2.1.

def rows(code):
    """Row signals R[0] to R[4] of equation 5.2, R[4] always 0."""
    r = code >> 2
    return [int(r >= i) for i in range(5)]


def cols(code):
    """Column signals C[0] to C[3] of equation 5.3."""
    c = code & 3
    return [int(c >= j) for j in range(4)]


def decode(code, col_order=(0, 1, 2, 3), printed=False):
    """The 15 outputs for a 4-bit code, index 0 being output 1."""
    if code not in CODES:
        raise ValueError(f"not a 4-bit code: {code!r}")
    R, C = rows(code), cols(code)

    # col_order models a miswired netlist, for example (0, 3, 2, 1) swaps C[1] and C[3]
    C = [C[col_order[j]] for j in range(4)]

    out = []
    for k in OUTPUTS:
        i, j = divmod(k, 4)
        # Equation 5.1 as printed, R[i] C[j] + R[i-1], reduces to R[i-1] because R[i]
        # implies R[i-1]. The cells build R[i] C[j] + R[i+1], and printed=True models
        # the printed form.
        other = R[i - 1] if printed else R[i + 1]
        out.append(int((R[i] and C[j]) or other))
    return out


def thermometer(code):
    if code not in CODES:
        raise ValueError(f"not a 4-bit code: {code!r}")
    return [int(code >= k) for k in OUTPUTS]


# SKEW BENCH SEQUENCE

def bench_sequence():
    """Alternating low and high codes from 0 back to 0."""
    seq = []
    for lo in range(8):
        seq += [lo, 15 - lo]
    return [0] + seq[1:] + [0]


def check_sequence(seq):
    seq = list(seq)
    missing = sorted(set(CODES) - set(seq))
    if missing:
        raise SequenceError(f"codes never applied: {missing}")

    # A swapped row or column signal can pass unseen unless every output both rises and falls.
    for k in OUTPUTS:
        levels = [int(code >= k) for code in seq]
        pairs = list(zip(levels, levels[1:]))
        if (0, 1) not in pairs or (1, 0) not in pairs:
            raise SequenceError(f"output {k} does not both rise and fall")
    return seq


def decode_errors(seq, words):
    """Count of output bits unlike the thermometer code, words aligned to seq for latency."""
    seq, words = list(seq), list(words)
    if len(seq) != len(words):
        raise ValueError(f"{len(seq)} codes but {len(words)} words")
    errors = 0
    for code, word in zip(seq, words):
        if len(word) != 15:
            raise ValueError(f"a word of {len(word)} outputs")
        errors += sum(a != b for a, b in zip(thermometer(code), word))
    return errors
