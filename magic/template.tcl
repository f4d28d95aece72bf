# Itrim cell template: the numbers of docs/template.md, in um, for the Magic scripts.
# Every drawn cell and the site LEF read them from here; docs/template.md gives the reasons.
namespace eval itrim {
    # Site: one Metal2 pitch wide, seven kit rows (7 x 3.78 um) high.
    variable site_w 0.48
    variable site_h 26.46
    # VEE rail along the bottom edge and VCC rail along the top edge, Metal1, inside the cell.
    variable rail_w 3.0
    # Tail-bias track: Metal3, edge to edge, its lower edge vbias_y above VEE (the cell's y = 0).
    variable vbias_y 3.36
    variable vbias_w 2.1
    # Signal pins: Metal2, centred on x = (k + 0.5) * site_w, pin_w wide.
    variable pin_w 0.2
    # Substrate ties: one ptap1 under the VEE rail at most ptap_pitch apart.
    variable ptap_pitch 10.0
}
