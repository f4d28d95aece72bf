# Device variants

Every device in an Itrim cell is a variant: one IHP SG13G2 KLayout PCell (library
`SG13_dev`) with fixed parameters. Magic places the variants as read-only subcells, so the
cells' GDS carries the kit's own PCell geometry.

## Build

`make devices` runs both steps from the project's root:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
      klayout -zz -r devices/make_devices.py -rd out=build/devices
    PDK=ihp-sg13g2 magic -dnull -noconsole \
      -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
      devices/import.tcl </dev/null

`make_devices.py` writes `build/devices/<variant>.gds`, whose top cell has the variant's
name and holds the flattened PCell with no subcells. Run with the klayout Python module
(`$PYTHON_EXE devices/make_devices.py build/devices`, `PDK_ROOT` set), it gives
byte-identical files. `-rd only=a,b` builds a subset.

`import.tcl` then writes `build/devices/<variant>.mag` with `gds readonly true`, and
`GDS_FILE` holds the bare file name. Magic finds that file through its search path, so every
Magic run that writes GDS of a cell using these devices must `addpath build/devices`.
Without it, `gds write` stops with `Calma output error: Can't find GDS file`.

We add a variant with one line in `VARIANTS` at the top of `make_devices.py`. A parameter
the PCell does not declare is an error. A variant may also list shapes drawn over the
PCell (only Metal1 so far): `rppd_w10_l0p825_lead`, the planted fault's half-length
resistor, has a Metal1 lead from its upper contact bar to where `rppd_w10_l1p65` has its
own, so that a cell can take either variant in the same place. `rsil` has no `b` (bends) parameter in this kit,
and every `rppd` variant sets `b=0`.

## Variants

Numbers are in um, in the variant's own coordinates (origin 0,0). "Magic bbox" is what
Magic reports for the cell (`box values` after `select top cell`), the bbox of Magic's own
layers. "GDS extent" is the bbox of all GDS layers, as pSD, SalBlock and EXTBlock reach
further. Other shapes must stay clear of the GDS extent where the rules say so.

| variant | PCell, parameters | Magic bbox (x1,y1)-(x2,y2) | GDS extent |
|---|---|---|---|
| npn13G2_nx1 | npn13G2 Nx=1, le=0.9u we=0.07u | (-3.28,-3.26)-(3.28,3.71) | (-3.35,-3.33)-(3.35,3.78) |
| npn13G2_nx2 | npn13G2 Nx=2 | (-3.28,-3.26)-(5.13,3.71) | (-3.35,-3.33)-(5.20,3.78) |
| npn13G2_nx4 | npn13G2 Nx=4 | (-3.28,-3.26)-(8.83,3.71) | (-3.35,-3.33)-(8.90,3.78) |
| rppd_w2_l1 | rppd w=2u l=1u b=0 | (0,-0.43)-(2,1.43) | (-0.20,-0.61)-(2.20,1.61) |
| rppd_w1_l2 | rppd w=1u l=2u b=0 | (0,-0.43)-(1,2.43) | (-0.20,-0.61)-(1.20,2.61) |
| rppd_w1_l9 | rppd w=1u l=9u b=0 | (0,-0.43)-(1,9.43) | (-0.20,-0.61)-(1.20,9.61) |
| rppd_w1_l4p5 | rppd w=1u l=4.5u b=0 | (0,-0.43)-(1,4.93) | (-0.20,-0.61)-(1.20,5.11) |
| rppd_w2_l0p5 | rppd w=2u l=0.5u b=0 | (0,-0.43)-(2,0.93) | (-0.20,-0.61)-(2.20,1.11) |
| rsil_w1_l10 | rsil w=1u l=10u | (0,-0.35)-(1,10.35) | (-0.18,-0.53)-(1.18,10.53) |
| ptap1_1x1 | ptap1 w=l=0.78u | (-0.13,-0.13)-(0.91,0.91) | (-0.03,-0.03)-(0.81,0.81) |
| ptap1_ring_v | ptap1 w=0.5u l=1u | (-0.13,-0.13)-(0.63,1.13) | (-0.03,-0.03)-(0.53,1.03) |
| ptap1_ring_h | ptap1 w=1u l=0.5u | (-0.13,-0.13)-(1.13,0.63) | (-0.03,-0.03)-(1.03,0.53) |
| ntap1_1x1 | ntap1 w=l=1u | (-0.24,-0.24)-(1.24,1.24) | (-0.24,-0.24)-(1.24,1.24) |
| rppd_w4p5_l1p46 | rppd w=4.5u l=1.46u b=0 | (0,-0.43)-(4.5,1.89) | (-0.20,-0.61)-(4.70,2.07) |
| rppd_w2p8_l1p77 | rppd w=2.8u l=1.77u b=0 | (0,-0.43)-(2.8,2.2) | (-0.20,-0.61)-(3.00,2.38) |
| rppd_w1p5_l9p66 | rppd w=1.5u l=9.66u b=0 | (0,-0.43)-(1.5,10.09) | (-0.20,-0.61)-(1.70,10.27) |
| rppd_w2p2_l9p5 | rppd w=2.2u l=9.5u b=0 | (0,-0.43)-(2.2,9.93) | (-0.20,-0.61)-(2.40,10.11) |
| rppd_w5p4_l1p805 | rppd w=5.4u l=1.805u b=0 | (0,-0.43)-(5.4,2.235) | (-0.20,-0.61)-(5.60,2.415) |
| npn13G2_nx8 | npn13G2 Nx=8 | (-3.28,-3.26)-(16.23,3.71) | (-3.35,-3.33)-(16.30,3.78) |
| rsil_w1_l10p35 | rsil w=1u l=10.35u | (0,-0.35)-(1,10.7) | (-0.18,-0.53)-(1.18,10.88) |
| rppd_w6_l0p5 | rppd w=6u l=0.5u b=0 | (0,-0.43)-(6,0.93) | (-0.20,-0.61)-(6.20,1.11) |
| rppd_w1_l3p95 | rppd w=1u l=3.95u b=0 | (0,-0.43)-(1,4.38) | (-0.20,-0.61)-(1.20,4.56) |
| rppd_w0p5_l10 | rppd w=0.5u l=10u b=0 | (0,-0.43)-(0.5,10.43) | (-0.20,-0.61)-(0.70,10.61) |
| rppd_w0p5_l5p5 | rppd w=0.5u l=5.5u b=0 | (0,-0.43)-(0.5,5.93) | (-0.20,-0.61)-(0.70,6.11) |
| rppd_w0p5_l6p5 | rppd w=0.5u l=6.5u b=0 | (0,-0.43)-(0.5,6.93) | (-0.20,-0.61)-(0.70,7.11) |
| rppd_w10_l1p65 | rppd w=10u l=1.65u b=0 | (0,-0.43)-(10,2.08) | (-0.20,-0.61)-(10.20,2.26) |
| rppd_w10_l0p825_lead | rppd w=10u l=0.825u b=0, Metal1 lead to y = 2.08 | (0,-0.43)-(10,2.08) | (-0.20,-0.61)-(10.20,2.08) |

For the taps and the npn, Magic's bbox includes its `pwell` type, which extends 0.13 um
beyond the p+ Activ.

The terminal rectangles below come from the PCell GDS (KLayout, merged shapes). Magic's own
view has the same geometry. A GDS that Magic writes from its layers (with the `GDS_*`
properties removed) XORs to nothing against the PCell GDS on Metal1, Metal2, Via1, Cont,
Activ, pSD and GatPoly, for every variant.

### npn13G2

The table uses s = 1.85 (Nx - 1), which is 0, 1.85 and 5.55 for Nx = 1, 2 and 4.

| terminal | layer | rectangle |
|---|---|---|
| C, Nx=1 | Metal1 | (-0.925,1.010)-(0.925,1.250) |
| C, Nx=2,4 | Metal1 | (-0.925,1.020)-(0.925+s,1.460) |
| B | Metal1 | (-0.975,-1.260)-(0.975+s,-1.020) |
| E | Metal2 | (-0.925,-0.785)-(0.925+s,0.770) |
| E fingers (under Via1) | Metal1 | (1.85*i-0.35,-0.785)-(1.85*i+0.35,0.770), i=0..Nx-1 |
| substrate ring | Activ+pSD, no Cont, no Metal1 | outer (-3.15,-3.13)-(3.15+s,3.58), inner (-2.65,-2.63)-(2.65+s,3.08), sides 0.50 wide |

The Metal1 pins (GDS 8/2) equal the C and B bars. The E pin is on Metal2 (10/2),
(-0.745,-0.785)-(0.745+s,0.770). TRANS is (-2.45,-2.43)-(2.45+s,2.88). In Magic the C
contact is `ndiffc`, the B contact `pbasec`, the emitter `gemitterc` and the ring
`psubdiff`.

### Tying the npn13G2 ring to VEE

The ring has no contact of its own. Two placements pass the KLayout deck (flat run) with
no rule hit except global density.

1. Preferred: a ring tap on the ring, so that its contacts sit on the ring Activ.
   `ptap1_ring_v` goes on the left side (origin x = -3.15) or the right side
   (x = 2.65+s), with y from -3.13 to 2.58. `ptap1_ring_h` goes on the bottom
   (y = -3.13) or the top (y = 3.08), with x from -3.15 to 2.15+s. Magic DRC reports one
   "Can't overlap those layers" error per tap here (`ptapdiff` over `psubdiff` in two
   subcells). Only Magic reports it.
2. `ptap1_1x1` outside the ring, its Activ at least 0.21 um (Act.b) from the ring Activ,
   for example at origin (-4.14,-0.39). KLayout and Magic are both clean. The ring is then
   tied through the substrate only. Magic's connect section joins `pwell`, `*psd` and
   `*ptap`, and the kit LVS connects `npn_sub` to `pwell`
   (lvs/rule_decks/bjt_connections.lvs).

Ring tap origins tested:

| device | side | origins |
|---|---|---|
| nx1 | left | (-3.15,-0.5), (-3.15,-3.13), (-3.15,2.58) |
| nx2 | right | (4.50,-0.5) |
| nx4 | right | (8.20,-3.13), (8.20,2.58) |
| nx1 | bottom | (-3.15,-3.13) |
| nx4 | bottom | (2.0,-3.13) |
| nx1 | top | (-0.5,3.08) |
| nx2 | top | (4.00,3.08) |

A `ptap1_1x1` (0.78 um Activ) must not overlap the ring. The merged Activ then sticks out
of the ring's pSD and hits npnG2.c ("pSD enclosure of Activ inside NPN Substrate-Tie =
0.20", sg13g2_maximal.drc). An Activ gap of 0.20 um hits Act.b.

### Resistors

Contact ends on Metal1:

| variant | end 1 (bottom) | end 2 (top) |
|---|---|---|
| rppd_w2_l1 | (0.02,-0.43)-(1.98,-0.13) | (0.02,1.13)-(1.98,1.43) |
| rppd_w1_l2 | (0.02,-0.43)-(0.98,-0.13) | (0.02,2.13)-(0.98,2.43) |
| rppd_w1_l9 | (0.02,-0.43)-(0.98,-0.13) | (0.02,9.13)-(0.98,9.43) |
| rppd_w1_l4p5 | (0.02,-0.43)-(0.98,-0.13) | (0.02,4.63)-(0.98,4.93) |
| rppd_w2_l0p5 | (0.02,-0.43)-(1.98,-0.13) | (0.02,0.63)-(1.98,0.93) |
| rsil_w1_l10 | (0.02,-0.33)-(0.98,-0.07) | (0.02,10.07)-(0.98,10.33) |

In general an rppd has its ends at (0.02,-0.43)-(w-0.02,-0.13) and
(0.02,l+0.13)-(w-0.02,l+0.43) and its body (PolyRes) at (0,0)-(w,l). The contacts are
contact bars (Magic `polycont`).

### Taps

| variant | Metal1 | Activ |
|---|---|---|
| ptap1_1x1 | (0.14,0.09)-(0.64,0.69) | (0,0)-(0.78,0.78), pSD -0.03..0.81 |
| ptap1_ring_v | (0.17,0.03)-(0.33,0.97) | (0,0)-(0.5,1.0) |
| ptap1_ring_h | (0.08,0.12)-(0.92,0.38) | (0,0)-(1.0,0.5) |
| ntap1_1x1 | (0.08,0.03)-(0.92,0.97) | (0,0)-(1,1), NWell = nBuLay = (-0.24,-0.24)-(1.24,1.24) |

## Magic layer names

From the `types` and `contact` sections of ihp-sg13g2.tech:

| kit layer (GDS) | Magic type (aliases) |
|---|---|
| Metal1 (8/0) | `metal1` (m1, met1) |
| Metal2 (10/0) | `metal2` (m2, met2) |
| Metal3 (30/0) | `metal3` (m3, met3) |
| Via1 (19/0) | `via1` (m2contact, m2cut, m2c, via, v, v1) |
| Via2 (29/0) | `via2` (m3contact, m3cut, m3c, v2) |
| Cont (6/0) | No single type. One contact type per lower layer: `pc`/`polycont` (poly), `ndc`, `pdc`, `nsc`, `psc`, `ptapc`/`ptapdiffcont`, `ntapc`/`ntapdiffcont`, `ndic`, `pdic`, `nec` and the `hv*` forms |

Magic draws a via or contact as an area, and GDS output fills it with cuts
(ihp-sg13g2-cifout.tech). Via1 and Via2 use `squares-grid 5 190 220`, which gives 0.19 um
cuts with a 0.005 um border and 0.22 um between cuts (0.29 um in arrays of 4x4 or more).
Cont uses `squares-grid 0 160 180`.

## Wiring rules (um)

Magic values are from `$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-drc.tech`, with
line numbers. The units were checked: Magic reports 0.15 um Metal1 as M1.a < 0.16, and two
Metal2 wires 0.21 um apart as clean but 0.20 um apart as M2.b. KLayout values are from
`libs.tech/klayout/tech/drc/rule_decks/` (which take them from
`python/sg13g2_pycell_lib/sg13g2_tech_mod.json`, key `drc_rules`) and from
`sg13g2_maximal.drc`, with line numbers.

| rule | Magic (drc.tech) | KLayout deck |
|---|---|---|
| Metal1 min width M1.a | 0.16 (l.378) | 0.16 (beol/5_16_metal1.drc, M1_a) |
| Metal1 min space M1.b | 0.18 (l.379) | 0.18 (M1_b) |
| Metal1 space, width>0.3 and run>1.0, M1.e | 0.22 (l.391) | 0.22 (M1_e) |
| Metal1 min area M1.d | 0.09 um2 (l.381) | 0.09 um2 (maximal l.2325) |
| Metal1 endcap over Cont M1.c1 | 0.05 (l.330-341) | 0.05 (maximal l.2322); side M1.c 0.00 (l.2316) |
| Metal2 min width M2.a | 0.20 (l.437) | 0.20 (beol/5_17_metaln.drc, Mn_a) |
| Metal2 min space M2.b | 0.21 (l.438) | 0.21 (Mn_b) |
| Metal2 space, width>0.39 and run>1.0, M2.e | 0.24 (l.449) | 0.24 (Mn_e) |
| Metal2 min area M2.d | 0.144 um2 (l.439) | 0.144 um2 (maximal l.2338) |
| Metal3 min width / space / area | 0.20 / 0.21 / 0.144 um2 (l.495-497) | 0.20 / 0.21 (Mn_a, Mn_b) / 0.144 um2 (maximal l.2351) |
| Via1 size V1.a | via1 area >= 0.20 (l.420, = V1.a + 2*M2.c) | cut exactly 0.19 (beol/5_19_via1.drc) |
| Via1 space V1.b | via1 areas >= 0.21 apart (l.421) | 0.22 between cuts; 0.29 in arrays > 3x3 (V1.b1, maximal l.2450) |
| Metal1 enclosure of Via1 V1.c / V1.c1 | 0.005 all sides, 0.045 on two opposite sides, both beyond the via1 area (l.422-425) | 0.01 all sides (V1_c); 0.05 endcap (maximal l.2457) |
| Metal2 enclosure of Via1 M2.c / M2.c1 | 0.045 on two opposite sides beyond the via1 area (l.426) | 0.005 (maximal l.2329); 0.05 endcap (l.2335) |
| Via2 size / space | area >= 0.20 / 0.21 (l.478, 480) | 0.19 exact / 0.22 (beol/5_20_vian.drc, Vn_a, Vn_b) |
| Metal2 / Metal3 enclosure of Via2 | 0.045 in one direction each (l.482-485) | V2.c 0.005 (Vn_c), V2.c1 0.05 (maximal l.2475); M3.c 0.005, M3.c1 0.05 (l.2342, 2348) |

This Via1 stack passes both Magic DRC and the KLayout deck: `via1` area (0,0)-(0.2,0.2),
`metal1` (-1,-0.045)-(0.205,0.245) and `metal2` (-0.045,-0.005)-(0.245,1.5). Its GDS
output has the Via1 cut at (0.005,0.005)-(0.195,0.195). The same pattern works for `via2`
with `metal2` and `metal3`.

## Known messages

- Loading an npn or resistor .mag prints "Mask-hint property number of values is not
  divisible by four. Truncated." The stored MASKHINTS_CONTBAR values read back correctly
  (4 or 8 values). GDS output copies the PCell GDS, so the hint is not used.
- A lone device in the KLayout deck hits only the global density rules (AFil.g/g1, GFil.g,
  M1.j to M5.j, TM1.c, TM2.c), which apply to a full chip.
