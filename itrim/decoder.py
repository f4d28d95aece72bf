"""Row/column thermometer decoder of the demonstrator, as a logic model.

Design of Multi-GHz Data Converter Components, section 5.2.2.1: with the row code
r = (B3 B2) and the column code c = (B1 B0),
  R[i] = 1 when r >= i (R[0] = 1, R[4] = 0)         equation 5.2
  C[j] = 1 when c >= j (C[0] = 1)                   equation 5.3
and output k = 4 i + j (k = 1 to 15). Equation 5.1 as printed, R[i] C[j] + R[i-1], reduces
to R[i-1] (R[i] implies R[i-1]); Itrim builds the corrected form
  Q[i,j] = R[i] C[j] + R[i+1].
The skew bench of the demonstrator uses bench_sequence(): every code, and every output
rising and falling, so that a swapped row or column signal cannot pass unseen.
"""

CODES = range(16)
OUTPUTS = range(1, 16)


class SequenceError(ValueError):
    """A bench code sequence that cannot show every decoder fault."""


def rows(code):
    r = code >> 2
    return [int(r >= i) for i in range(5)]


def cols(code):
    c = code & 3
    return [int(c >= j) for j in range(4)]


def decode(code, col_order=(0, 1, 2, 3), printed=False):
    """The 15 outputs (index 0 is output 1) for a 4-bit code. col_order names which column
    signal feeds each column position (a netlist that swaps C[1] and C[3] is (0, 3, 2, 1));
    printed=True gives equation 5.1 as printed."""
    if code not in CODES:
        raise ValueError(f"not a 4-bit code: {code!r}")
    R, C = rows(code), cols(code)
    C = [C[col_order[j]] for j in range(4)]
    out = []
    for k in OUTPUTS:
        i, j = divmod(k, 4)
        other = R[i - 1] if printed else R[i + 1]
        out.append(int((R[i] and C[j]) or other))
    return out


def thermometer(code):
    """The thermometer code: output k is 1 when code >= k."""
    if code not in CODES:
        raise ValueError(f"not a 4-bit code: {code!r}")
    return [int(code >= k) for k in OUTPUTS]


def bench_sequence():
    """The skew bench's code sequence: alternating low and high codes, so that most
    outputs switch at each step, ending where it started."""
    seq = []
    for lo in range(8):
        seq += [lo, 15 - lo]
    return [0] + seq[1:] + [0]


def check_sequence(seq):
    """Raises SequenceError unless seq visits all 16 codes and every output rises and
    falls at least once between consecutive codes."""
    seq = list(seq)
    missing = sorted(set(CODES) - set(seq))
    if missing:
        raise SequenceError(f"codes never applied: {missing}")
    for k in OUTPUTS:
        levels = [int(code >= k) for code in seq]
        pairs = list(zip(levels, levels[1:]))
        if (0, 1) not in pairs or (1, 0) not in pairs:
            raise SequenceError(f"output {k} does not both rise and fall")
    return seq


def decode_errors(seq, words):
    """Outputs that differ from the thermometer code of the applied code: words[n] is the
    retimed 15-output word for seq[n] (already aligned for latency)."""
    seq, words = list(seq), list(words)
    if len(seq) != len(words):
        raise ValueError(f"{len(seq)} codes but {len(words)} words")
    errors = 0
    for code, word in zip(seq, words):
        if len(word) != 15:
            raise ValueError(f"a word of {len(word)} outputs")
        errors += sum(a != b for a, b in zip(thermometer(code), word))
    return errors
