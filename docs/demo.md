# Demonstrator `itrim_demo` (not built yet)

The demonstrator is the retiming path of *Design of Multi-GHz Data Converter Components*,
chapter 5, in Itrim cells: a 4-bit input register, the row/column thermometer decoder, 15
retiming DFFs, the clock tree, a divide-by-two trigger output, bias and reset. It is not
placed, routed or measured yet (`signoff/pending`, rows `demo:*` and `unbuilt:demo`). This
page holds what is fixed already.

## Decoder equation
With the row code r = (B3 B2) and the column code c = (B1 B0), R[i] = 1 when r >= i and
C[j] = 1 when c >= j (equations 5.2 and 5.3; R[0] = C[0] = 1, R[4] = 0). Output k = 4 i + j
(k = 1 to 15) is

    Q[i,j] = R[i] C[j] + R[i+1]

Equation 5.1 as printed, R[i] C[j] + R[i-1], reduces to R[i-1], because R[i] implies R[i-1].
Itrim builds the corrected form. `itrim/decoder.py` is the logic model;
`tests/test_decoder.py` checks it against the thermometer code for all 16 codes, and shows
that the printed form is wrong for each of the 15 outputs.

## Skew bench code sequence
Requirements of the `skew` bench (architecture section 4), in priority order:
1. The code sequence visits all 16 codes, and every one of the 15 outputs rises and falls at
   least once. `itrim.decoder.bench_sequence()` gives such a sequence (0, 15, 1, 14, ... 7,
   8, 0); `check_sequence()` refuses one that misses a code or an edge.
2. Each retimed word is compared with the thermometer code of the code applied at the
   block's input (`decode_errors()`), and the count is the figure `skew.errors`.
3. Skew is the worst spread over outputs, both edges and all codes of the sequence.

Why (second plan review, case 2): a netlist that swaps C[1] and C[3] gives the right word
for codes 0 and 15, so a sequence 0, 15, 0 counts no error, while code 1 sets output 3
instead of output 1. LVS cannot see it, since the layout follows the same netlist.
`tests/test_decoder.py` holds that case: 0 errors on 0, 15, 0, and errors on
`bench_sequence()`; every swap of two column signals is caught the same way.
