# DEVICE VARIANTS
# Variant name to (SG13_dev PCell, parameters), with values as the PCell form takes them
# ('2u' = 2 um), and optionally a list of (layer, box in um) drawn over the PCell. Unset
# parameters keep the PCell default, and a name the PCell does not declare is an error.
VARIANTS = {
    'npn13G2_nx1':  ('npn13G2', {'Nx': 1}),
    'npn13G2_nx2':  ('npn13G2', {'Nx': 2}),
    'npn13G2_nx4':  ('npn13G2', {'Nx': 4}),
    'rppd_w2_l1':   ('rppd', {'w': '2u', 'l': '1u',   'b': 0}),
    'rppd_w1_l2':   ('rppd', {'w': '1u', 'l': '2u',   'b': 0}),
    'rppd_w1_l9':   ('rppd', {'w': '1u', 'l': '9u',   'b': 0}),
    'rppd_w1_l4p5': ('rppd', {'w': '1u', 'l': '4.5u', 'b': 0}),
    'rppd_w2_l0p5': ('rppd', {'w': '2u', 'l': '0.5u', 'b': 0}),
    # rsil has no b (bends) parameter in this kit
    'rsil_w1_l10':  ('rsil', {'w': '1u', 'l': '10u'}),
    # itrim_latch RL, RE and RF
    'rppd_w4p5_l1p46': ('rppd', {'w': '4.5u', 'l': '1.46u', 'b': 0}),
    'rppd_w2p8_l1p77': ('rppd', {'w': '2.8u', 'l': '1.77u', 'b': 0}),
    'rppd_w1p5_l9p66': ('rppd', {'w': '1.5u', 'l': '9.66u', 'b': 0}),
    # itrim_latch_s RF, the resistance of 1.5 x 6.4 um, wide enough for 2.4 mA
    'rppd_w2p2_l9p5': ('rppd', {'w': '2.2u', 'l': '9.5u', 'b': 0}),
    # itrim_latch_s RL, the resistance of rppd_w4p5_l1p46 on a larger body
    'rppd_w5p4_l1p805': ('rppd', {'w': '5.4u', 'l': '1.805u', 'b': 0}),
    # itrim_bias: Q2 of the reference pair, R2 (two rsil and a short rppd), R1, and the
    # bias resistors
    'npn13G2_nx8':  ('npn13G2', {'Nx': 8}),
    'rsil_w1_l10p35':  ('rsil', {'w': '1u', 'l': '10.35u'}),
    'rppd_w6_l0p5':    ('rppd', {'w': '6u', 'l': '0.5u', 'b': 0}),
    'rppd_w1_l3p95':   ('rppd', {'w': '1u', 'l': '3.95u', 'b': 0}),
    'rppd_w0p5_l10':   ('rppd', {'w': '0.5u', 'l': '10u', 'b': 0}),
    'rppd_w0p5_l5p5':  ('rppd', {'w': '0.5u', 'l': '5.5u', 'b': 0}),
    'rppd_w0p5_l6p5':  ('rppd', {'w': '0.5u', 'l': '6.5u', 'b': 0}),
    # itrim_term RP and RN
    'rppd_w10_l1p65':  ('rppd', {'w': '10u', 'l': '1.65u', 'b': 0}),
    # Half the length for the planted fault term_half_length, with a Metal1 lead from its upper
    # contact bar to where rppd_w10_l1p65 has its own, so that the two are placed alike.
    'rppd_w10_l0p825_lead': ('rppd', {'w': '10u', 'l': '0.825u', 'b': 0},
                             [('Metal1', (0.02, 0.955, 9.98, 2.08))]),
    # 0.78u is the kit's ptap1_minLW (sg13g2_tech.json)
    'ptap1_1x1':    ('ptap1', {'w': '0.78u', 'l': '0.78u'}),
    # Ring taps, with Activ as wide as the npn13G2 substrate ring (0.5 um). Placed on the
    # ring, their contacts tie it to VEE. _v goes on a left or right side, _h on the bottom
    # or top.
    'ptap1_ring_v': ('ptap1', {'w': '0.5u', 'l': '1u'}),
    'ptap1_ring_h': ('ptap1', {'w': '1u', 'l': '0.5u'}),
    'ntap1_1x1':    ('ntap1', {'w': '1u', 'l': '1u'}),
}

LIBRARY = 'SG13_dev'
# GDS layer of each name an extra shape may use
LAYERS = {'Metal1': (8, 0)}
TECHNOLOGY = 'sg13g2'

import os
import sys

try:
    import pya                      # inside KLayout
except ImportError:                 # plain Python with the klayout module
    import klayout.db as pya


def _load_library():
    """SG13_dev, registered here if KLayout has not done so."""
    lib = pya.Library.library_by_name(LIBRARY)
    if lib is not None:
        return lib
    # Plain Python has no KLayout autorun, so the kit's PyCell library is imported here
    kpath = os.environ.get('KLAYOUT_PATH')
    if not kpath and os.environ.get('PDK_ROOT'):
        kpath = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout')
    if not kpath:
        raise RuntimeError('SG13_dev not loaded: set KLAYOUT_PATH or PDK_ROOT')
    for d in kpath.split(os.pathsep):
        py = os.path.join(d, 'python')
        if os.path.isdir(os.path.join(py, 'sg13g2_pycell_lib')):
            sys.path.append(py)
            sys.path.append(os.path.join(py, 'pycell4klayout-api', 'source', 'python'))
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    lib = pya.Library.library_by_name(LIBRARY)
    if lib is None:
        raise RuntimeError('SG13_dev library did not register')
    return lib


def make_variant(lib, name, pcell, params, out_dir, extra=()):
    decl = lib.layout().pcell_declaration(pcell)
    if decl is None:
        raise RuntimeError('%s: no PCell %s in %s' % (name, pcell, LIBRARY))
    known = {p.name for p in decl.get_parameters()}
    bad = sorted(set(params) - known)
    if bad:
        raise RuntimeError('%s: PCell %s has no parameter(s) %s' % (name, pcell, ', '.join(bad)))

    layout = pya.Layout()
    layout.dbu = lib.layout().dbu
    layout.technology_name = TECHNOLOGY
    top = layout.create_cell(name)
    dev = layout.create_cell(pcell, LIBRARY, params)
    if dev is None:
        raise RuntimeError('%s: PCell %s could not be instantiated' % (name, pcell))
    top.insert(pya.CellInstArray(dev.cell_index(), pya.Trans()))
    # Flat top cell named as the variant, so that Magic reads the files side by side with no
    # cell-name clash
    top.flatten(-1, True)           # all levels, PCell and library cells pruned
    for ci in [c.cell_index() for c in layout.each_cell() if c.cell_index() != top.cell_index()]:
        layout.delete_cell(ci)
    if top.bbox().empty():
        raise RuntimeError('%s: PCell produced no geometry' % name)
    for layer, box in extra:
        if layer not in LAYERS:
            raise RuntimeError('%s: no GDS layer for %s' % (name, layer))
        x1, y1, x2, y2 = box
        if not (x1 < x2 and y1 < y2):
            raise RuntimeError('%s: empty %s box %s' % (name, layer, box))
        li = layout.layer(*LAYERS[layer])
        top.shapes(li).insert(pya.DBox(x1, y1, x2, y2))

    path = os.path.join(out_dir, name + '.gds')
    opt = pya.SaveLayoutOptions()
    opt.format = 'GDS2'
    opt.gds2_write_timestamps = False   # byte-identical reruns
    layout.write(path, opt)
    b = top.dbbox()
    print('%-14s %-8s bbox (%.3f, %.3f) .. (%.3f, %.3f) um -> %s'
          % (name, pcell, b.left, b.bottom, b.right, b.top, path))


def main(out_dir, only=None):
    lib = _load_library()
    os.makedirs(out_dir, exist_ok=True)
    names = list(VARIANTS)
    if only:
        wanted = [n for n in only.split(',') if n]
        unknown = [n for n in wanted if n not in VARIANTS]
        if unknown:
            raise RuntimeError('unknown variant(s): ' + ', '.join(unknown))
        names = wanted
    for name in names:
        pcell, params, *extra = VARIANTS[name]
        make_variant(lib, name, pcell, params, out_dir, *extra)


# out and only from KLayout's -rd, else from the command line
_g = globals()
if 'out' in _g:
    main(_g['out'], _g.get('only'))
elif __name__ == '__main__':
    if len(sys.argv) < 2:
        sys.exit('usage: %s OUT_DIR [name1,name2,...]' % sys.argv[0])
    main(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None)
else:
    raise RuntimeError('make_devices.py: pass -rd out=DIR')
