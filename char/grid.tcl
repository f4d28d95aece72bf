# CORNERS
# The model sections are those of signoff's header for the locked corners, and lib is the
# Liberty file's name, as the kit names its own. tests/test_char.py holds the corners and
# levels against signoff/itrim.toml.
set corners {
    tt {vdd 3.3 temp 25 lib itrim_typ_3p30V_25C
        models {cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerRES.lib res_typ
                cornerCAP.lib cap_typ cornerHBT.lib hbt_typ cornerDIO.lib dio_tt}}
    ss {vdd 2.97 temp 125 lib itrim_slow_2p97V_125C
        models {cornerMOSlv.lib mos_ss cornerMOShv.lib mos_ss cornerRES.lib res_wcs
                cornerCAP.lib cap_wcs cornerHBT.lib hbt_wcs cornerDIO.lib dio_ss}}
}

# LEVELS
# Volts below vdd of the low and high drive, as `levels` in signoff/itrim.toml: L1 for the
# data pair, L2 for the clock pair.
set l1 {0.3 0.0}
set l2 {1.2 0.9}

# TABLE GRID
# Input transition, 20 to 80 % of the input pair, in ps: from a sharp edge to the 50 ps
# max_transition, at which every mismatch sample of the race bench stores (row dff_race).
set slews {5 14 30 50}
# Load on each output, in fF: one CML data input (6 fF) to eight clock inputs (8 x 40 fF).
set loads {6 25 80 160 320}
# A table event is measured over `window` ps from its edge, and the next edge follows
# `dwell` ps later.
set window 300
set dwell 300
# max_transition of the clock and data pins: the table's slowest edge
set max_transition 50

# CONSTRAINTS
# Setup and hold are searched at each pair of clock and data edges, at one load.
set constraint_slews {5 50}
set constraint_load 25
# Bracket of the offset in ps, steps of bisection, and the push-out of the output's delay
# (ps) that still counts as storing correctly
set bracket {-20 40}
set steps 8
set pushout 1.0
# The reference run of each search has its data edge this far (ps) from the clock's, so the
# cell has the same history as in the search's runs.
set ref_offset 90

# PINS AND ENERGY
# Edge of the capacitance and energy runs (ps) and the step on VBIAS (V)
set pin_slew 14
set vbias_step 0.02
# signoff's energy window: from 100 ps before the input's crossing to 2 ns after it
set energy_before 100
set energy_after 2000

# CELLS
# flop: clocked on the rising CK edge. latch: transparent while CK is high.
set kinds {itrim_dff flop itrim_latch latch}
