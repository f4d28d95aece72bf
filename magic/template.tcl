# Template numbers in um (doc/template.md)
namespace eval itrim {
    # Site, one Metal2 pitch by seven kit rows (7 x 3.78 um)
    variable site_w 0.48
    variable site_h 26.46

    # VEE and VCC rails, Metal1, inside the cell
    variable rail_w 3.0

    # VBIAS track, Metal3 edge to edge, lower edge above VEE
    variable vbias_y 3.36
    variable vbias_w 2.1

    # Signal pin stripes, Metal2 on x = (k + 0.5) * site_w, a Via1 area plus 0.005 um each side
    variable pin_w 0.21

    # ptap1 ties (0.78 um square) under the VEE rail, at most ptap_pitch apart
    # ptap_y puts the tie's Activ 0.22 um below the lower band's npn13G2 ring, so that the two
    # pSD shapes merge and the Activ gap keeps Act.b (0.21 um).
    variable ptap_pitch 10.0
    variable ptap_y 1.2

    # npn13G2 origin y per band
    # Lower band (clock pairs, tail sources, followers), ring 2.20 to 8.91 um
    variable band1_y 5.33
    # Upper band (data and hold pairs), ring 11.87 to 18.58 um
    variable band2_y 15.0
}
