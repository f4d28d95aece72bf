# Test cases

`itrim_latch_ptap_gap.mag` is `cells/itrim_latch/itrim_latch.mag` without the `use ptap1_1x1  ptap2` block and without the generator line. Its ties ptap1 and ptap3 stand 18.44 um apart, so tests/test_template.py expects the template check to fail on it.
