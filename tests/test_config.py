import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def config():
    with open(ROOT / "signoff/itrim.toml", "rb") as f:
        return tomllib.load(f)


def test_headroom_bench_names_every_library_cell():
    # signoff passes a bench only the netlists of the cells its `cell` key names, so a cell
    # left out of the list is never judged (doc/design_review.rst, B4).
    cfg = config()
    bench = [b for b in cfg["bench"] if b["name"] == "headroom"]
    assert len(bench) == 1
    cells = bench[0]["cell"]
    assert isinstance(cells, list)
    assert sorted(cells) == sorted(cfg["library"]["cells"])


def test_every_library_cell_has_its_cell_entry_and_files():
    cfg = config()
    entries = {c["name"] for c in cfg["cell"]}
    for cell in cfg["library"]["cells"]:
        assert cell in entries, cell
        for ext in ("mag", "spice", "v"):
            assert (ROOT / f"cells/{cell}/{cell}.{ext}").is_file(), (cell, ext)
        assert (ROOT / f"lef/{cell}.lef").is_file(), cell


def test_speed_benches_name_the_cells_they_place():
    # Every speed bench places itrim_bias, and the dff and meta benches load itrim_dff with
    # eight itrim_latch.
    benches = {b["name"]: b for b in config()["bench"]}
    assert sorted(benches["toggle"]["cell"]) == ["itrim_bias", "itrim_dff"]
    assert sorted(benches["dff"]["cell"]) == ["itrim_bias", "itrim_dff", "itrim_latch"]
    assert sorted(benches["latch"]["cell"]) == ["itrim_bias", "itrim_latch"]
    assert sorted(benches["meta"]["cell"]) == ["itrim_bias", "itrim_dff", "itrim_latch"]
