import re
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def subckt_ports(cell):
    text = (ROOT / "cells" / cell / f"{cell}.spice").read_text()
    m = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    assert m, f"no .subckt {cell}"
    return m.group(1).split()


def verilog_instances(text):
    text = re.sub(r"//[^\n]*", "", text)
    body = text[text.index(");") + 2:]
    insts = {}
    for cell, name, conns in re.findall(r"(\w+)\s+(\w+)\s*\((.*?)\);", body, re.S):
        pins = dict(re.findall(r"\.(\w+)\(\s*(\w*)\s*\)", conns))
        insts[name] = (cell, pins)
    return insts


def spice_instances(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    insts = {}
    ports = None
    for line in lines:
        f = line.split()
        if f[0].lower() == ".subckt":
            ports = f[2:]
        elif f[0].upper().startswith("X"):
            cell = f[-1]
            insts[f[0][1:]] = (cell, dict(zip(subckt_ports(cell), f[1:-1])))
    return ports, insts


def verilog_ports(text):
    text = re.sub(r"//[^\n]*", "", text)
    head = text[text.index("module itrim_demo") : text.index(");")]
    names = []
    for decl in re.findall(r"(?:input|output|inout)\s+([^;]*?)(?=,\s*(?:input|output|inout)|\s*$)", head + "\n", re.S):
        names += [n.strip() for n in decl.split(",") if n.strip()]
    return names


def test_same_instances_and_connections():
    vtext = (ROOT / "demo" / "itrim_demo.v").read_text()
    stext = (ROOT / "demo" / "itrim_demo.spice").read_text()
    vinst = verilog_instances(vtext)
    ports, sinst = spice_instances(stext)
    assert set(vinst) == set(sinst)
    assert len(vinst) == 10
    # Net use counts in the SPICE
    uses = Counter(net for _, pins in sinst.values() for net in pins.values())
    for name, (cell, vpins) in vinst.items():
        scell, spins = sinst[name]
        assert cell == scell, name
        for pin, snet in spins.items():
            # The Verilog leaves VCC and VEE to the rails.
            if pin in ("VCC", "VEE"):
                assert snet == pin, (name, pin)
                continue
            vnet = vpins[pin]
            # An unconnected Verilog pin must be a SPICE net that only this pin touches.
            if vnet == "":
                assert uses[snet] == 1 and snet not in ports, (name, pin, snet)
            else:
                assert vnet == snet, (name, pin, vnet, snet)
    assert sorted(ports) == sorted(verilog_ports(vtext))


def test_divider_feedback_is_inverting():
    # The trigger divides by two only if the master takes the slave's inverted output.
    _, sinst = spice_instances((ROOT / "demo" / "itrim_demo.spice").read_text())
    m = sinst["u_trig_m"][1]
    s = sinst["u_trig_s"][1]
    assert (m["D"], m["DN"]) == (s["QN"], s["Q"])
    assert (s["D"], s["DN"]) == (m["Q"], m["QN"])
    # Master clocked twisted, slave straight
    assert (m["CK"], m["CKN"]) == ("CKN", "CK")
    assert (s["CK"], s["CKN"]) == ("CK", "CKN")


def test_each_row_net_has_one_bias_cell_and_no_vbias_port():
    vtext = (ROOT / "demo" / "itrim_demo.v").read_text()
    ports, sinst = spice_instances((ROOT / "demo" / "itrim_demo.spice").read_text())
    assert "VBIAS" not in ports and "VBIAS" not in verilog_ports(vtext)
    nets = {}
    for name, (cell, pins) in sinst.items():
        nets.setdefault(pins["VBIAS"], []).append(cell)
    assert len(nets) == 2
    for net, cells in nets.items():
        assert net not in ports, net
        assert cells.count("itrim_bias") == 1, (net, cells)
        assert sorted(cells) == ["itrim_bias", "itrim_dff", "itrim_dff", "itrim_latch", "itrim_term"], (net, cells)
    # The trigger's two latches are in different rows.
    assert sinst["u_trig_m"][1]["VBIAS"] != sinst["u_trig_s"][1]["VBIAS"]


def test_each_termination_is_on_a_data_pair_of_its_own_row():
    # P on the D and N on the DN of one retiming DFF, from block pins, on that DFF's VBIAS net.
    # Never on the clock, which a termination would pull from L2 to L1 (design review E1).
    ports, sinst = spice_instances((ROOT / "demo" / "itrim_demo.spice").read_text())
    terms = {name: pins for name, (cell, pins) in sinst.items() if cell == "itrim_term"}
    assert len(terms) == 2
    clock = {"CK", "CKN"}
    rows = set()
    for name, pins in terms.items():
        assert {pins["P"], pins["N"]}.isdisjoint(clock), name
        dffs = [d for d, (cell, dpins) in sinst.items()
                if cell == "itrim_dff" and (dpins["D"], dpins["DN"]) == (pins["P"], pins["N"])]
        assert len(dffs) == 1, name
        assert pins["P"] in ports and pins["N"] in ports, name
        assert pins["VBIAS"] == sinst[dffs[0]][1]["VBIAS"], name
        rows.add(pins["VBIAS"])
    assert len(rows) == 2
