# Itrim cell template: the numbers of doc/template.md, in um, for the Magic scripts.
# Every drawn cell and the site LEF read them from here; doc/template.md gives the reasons.
namespace eval itrim {
    # Site: one Metal2 pitch wide, seven kit rows (7 x 3.78 um) high.
    variable site_w 0.48
    variable site_h 26.46
    # VEE rail along the bottom edge and VCC rail along the top edge, Metal1, inside the cell.
    variable rail_w 3.0
    # Tail-bias track: Metal3, edge to edge, its lower edge vbias_y above VEE (the cell's y = 0).
    variable vbias_y 3.36
    variable vbias_w 2.1
    # Signal pins: Metal2, centred on x = (k + 0.5) * site_w, pin_w wide (a 0.2 um Via1 area
    # and 0.005 um of Metal2 each side).
    variable pin_w 0.21
    # Substrate ties: one ptap1 (0.78 um square) under the VEE rail at most ptap_pitch apart,
    # its Activ from ptap_y up; 0.22 um below the lower band's npn13G2 ring, so that the two
    # pSD shapes merge and the Activ gap keeps Act.b (0.21 um).
    variable ptap_pitch 10.0
    variable ptap_y 1.2
    # Two device bands: the origin (emitter centre) y of the npn13G2 devices of each band.
    # Lower band (clock pairs, tail sources, followers): ring from 2.20 to 8.91 um.
    # Upper band (data and hold pairs): ring from 11.87 to 18.58 um.
    variable band1_y 5.33
    variable band2_y 15.0
}
