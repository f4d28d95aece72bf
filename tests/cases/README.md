# Test cases

`itrim_latch_ptap_gap.mag` is `cells/itrim_latch/itrim_latch.mag` without the `use ptap1_1x1  ptap2` block and without the generator line. Its ties ptap1 and ptap3 stand 18.44 um apart, so tests/test_template.py expects the template check to fail on it.

`char_latch.json` is a characteriser figure file of `itrim_latch` at tt in the format of `char/char.tcl`, with round numbers, so that each figure of the Liberty that tests/test_char.py expects can be worked out in a hand calculation. `char_lef/` holds two LEF abstracts of the real cells' sizes, and `char_nosize.lef` and `char_two_macros.lef` a macro without SIZE, alone and before another macro.

`specify_small.lib` is a Liberty of `itrim_dff` and `itrim_latch` with a 2 x 3 delay grid and a 2 x 2 constraint grid, whose rise and fall values differ in both orders, for tests/test_specify.py.

`yosys_register.v` is a single-ended register and `yosys_dfflibmap.ys` the Yosys script that maps it onto a Liberty, for tests/test_yosys_map.py.
