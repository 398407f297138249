"""Block netlists built from the primitives"""

import re

import pytest

from groundwork_agc import blocks, cells, tech
from groundwork_agc.blocks import Block

PORTS = {
    "agc_bias": "iref vcascn vcasc_load vcasc_ctrl vcascp vcm vgn ib_ctrl ib_peak ib_int vdd vss",
    "agc_vga_ctrl": "vctrl vcm itp itn vtp vtn vpf ibias vcasc_ctrl vcascn vcasc_load vcascp vdd vss",
    "agc_vga_stage": "inp inn outp outn vtp vtn vpf vgn vcm vcascn vcasc_load vcascp vdd vss",
    "agc_vga_out": "inp inn outp outn outcm vdd vss",
    "agc_peak": "inp inn outcm hp hn ref zp zn ib vdd vss",
    "agc_integrator": "hp hn ref vctrl ib vdd vss",
    "agc_vga": "inp inn outp outn outcm vctrl iref ibd ibi vdd vss",
    "agc": "inp inn outp outn vctrl iref vdd vss",
}


def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in TEXT."""
    found = {}
    for match in re.finditer(r"^\.subckt (\S+) ([^\n]*)\n(.*?)^\.ends \1$", text, re.M | re.S):
        body = [line for line in match[3].splitlines() if line.strip() and not line.startswith("*")]
        found[match[1]] = (match[2].strip(), body)
    return found


@pytest.mark.parametrize("name", sorted(PORTS))
def test_block_holds_only_primitive_and_block_instances(name):
    block = blocks.blocks()[name]
    found = subcircuits(block.netlist())
    ports, body = found[name]
    print(name, len(body), "instances of", ", ".join(block.primitives()))
    assert ports == PORTS[name]
    known = set(cells.library()) | {inner.name for inner in block.inner()}
    for line in body:
        fields = line.split()
        assert fields[0][0] in "xX", f"{name}: {line!r} is no subcircuit instance"
        assert fields[-1] in known, f"{name}: {fields[-1]} is neither a primitive nor a block inside"
        assert not re.search(r"\bm\s*=", line, re.I)


@pytest.mark.parametrize("name", sorted(PORTS))
def test_block_file_defines_each_primitive_once(name):
    block = blocks.blocks()[name]
    text = block.netlist()
    for primitive in block.primitives():
        assert len(re.findall(rf"^\.subckt {primitive} ", text, re.M)) == 1
    for inner in block.inner():
        assert len(re.findall(rf"^\.subckt {inner.name} ", text, re.M)) == 1
    assert set(subcircuits(text)) == {name, *(inner.name for inner in block.inner()), *block.primitives()}


def test_instance_ports_match_the_primitive_or_block():
    library = cells.library()
    library.update(blocks.blocks())
    for block in blocks.blocks().values():
        ports, body = subcircuits(block.netlist())[block.name]
        for line in body:
            fields = line.split()
            expected = subcircuits(library[fields[-1]].netlist())[fields[-1]][0].split()
            assert len(fields) - 2 == len(expected), f"{block.name}: {line!r}"


def test_unknown_primitive_and_kit_are_refused():
    with pytest.raises(tech.ParameterError, match="no primitive named current_mirror_n9_q"):
        Block("agc_test", "agc_vga_ctrl", {"tail": "current_mirror_n9_q"})
    with pytest.raises(tech.KitError, match="nokit"):
        Block("agc_test", "agc_vga_ctrl", {"tail": "current_mirror_n4_m"}, kit="nokit")
    with pytest.raises(tech.ParameterError):
        Block("Bad-Name", "agc_vga_ctrl", {})


def test_block_build_writes_its_netlist(tmp_path):
    # agc has no layout yet, so its build writes the netlist alone
    path = blocks.blocks()["agc"].build(tmp_path)
    assert path == tmp_path / "netlists" / "agc.spice"
    assert path.read_text().startswith("* agc:")
    assert not (tmp_path / "gds").exists()


def test_vga_holds_each_inner_block_once_with_three_stages():
    vga = blocks.blocks()["agc_vga"]
    ports, body = subcircuits(vga.netlist())["agc_vga"]
    used = [line.split()[-1] for line in body]
    print("agc_vga instances:", " ".join(used))
    assert used.count("agc_vga_stage") == 3
    assert [inner.name for inner in vga.inner()] == ["agc_bias", "agc_vga_ctrl", "agc_vga_out", "agc_vga_stage"]


def test_peak_detector_replicas_keep_the_followers_density():
    # eight follower pairs on the common mode against one on the outputs; each replica side is
    # sunk by a source of eight units on g2, whose reference of four units takes a 1:4 PMOS copy
    peak = blocks.blocks()["agc_peak"]
    ports, body = subcircuits(peak.netlist())["agc_peak"]
    followers = [line.split() for line in body if line.split()[-1] == peak.cells["follower"]]
    zero = [fields for fields in followers if fields[3:7] == ["outcm", "outcm", "zp", "zn"]]
    assert len(zero) == 8
    assert [fields[3:7] for fields in followers].count(["inp", "inn", "hp", "hn"]) == 1
    sources = {line.split()[0]: line.split() for line in body if line.split()[-1].startswith("current_")}
    assert sources["xsink"][1:4] == ["g", "hp", "hn"]
    assert sources["xfeed"][1:3] == ["vbp2", "g2"] and sources["xfeed"][-1].startswith("current_mirror_p4")
    assert sources["xzero"][1:4] == ["g2", "zp", "zn"] and sources["xg2ref"][1:3] == ["g2", "g2"]
    assert peak.library[peak.cells["zero_sink"]].units == 2 * peak.library[peak.cells["zero_ref"]].units


def gate_lines(block):
    """{gate net: (references, outputs)} of the current sources directly in BLOCK; a source whose
    output is its own gate is the line's reference, and a mirror's reference side is one too."""
    ports, body = subcircuits(block.netlist())[block.name]
    lines = {}
    for line in body:
        fields = line.split()
        cell = fields[-1]
        if cell.startswith("current_source"):
            refs, outs = lines.setdefault(fields[1], ([], []))
            (refs if fields[2] == fields[1] else outs).append(fields[0])
        elif cell.startswith("current_mirror"):
            lines.setdefault(fields[1], ([], []))[0].append(fields[0])
    return lines


@pytest.mark.parametrize("name", ["agc_bias", "agc_vga_ctrl", "agc_vga_stage", "agc_peak", "agc_integrator"])
def test_each_gate_line_has_one_reference(name):
    block = blocks.blocks()[name]
    ports = subcircuits(block.netlist())[name][0].split()
    for net, (refs, outs) in sorted(gate_lines(block).items()):
        print(f"{name}: {net} reference {refs}, outputs {outs}")
        if net in ports and not refs:
            continue        # the reference lies in the block that drives the port
        assert len(refs) == 1, f"{name}: line {net} has references {refs}"


def test_stage_takes_its_lines_from_outside_but_the_trim_line():
    stage = blocks.blocks()["agc_vga_stage"]
    lines = gate_lines(stage)
    assert {net for net, (refs, _) in lines.items() if refs} == {"vpt"}
    assert set(lines) == {"vtp", "vtn", "vpf", "vgn", "vpt"}


@pytest.mark.parametrize("name", ["agc_peak", "agc_integrator"])
def test_line_g_holds_only_one_source_geometry(name):
    # sources of unlike length share a line in a ratio that moves with the corner
    block = blocks.blocks()[name]
    ports, body = subcircuits(block.netlist())[name]
    on_g = {line.split()[-1] for line in body if line.split()[0].startswith("x") and line.split()[1] == "g"
            and line.split()[-1].startswith("current_")}
    assert len(on_g) >= 2
    assert len({(block.library[cell].w, block.library[cell].l) for cell in on_g}) == 1


def test_integrator_halves_each_compare_one_hold_node_with_ref():
    # two separate degenerated pairs, never one shared source for both hold nodes (finding 16)
    integrator = blocks.blocks()["agc_integrator"]
    ports, body = subcircuits(integrator.netlist())["agc_integrator"]
    pairs = [line.split() for line in body if line.split()[0].startswith("xpair")]
    gates = sorted((fields[3], fields[4], fields[5], fields[6]) for fields in pairs)
    assert gates == [("hn", "ref", "san", "sbn")] * 2 + [("hp", "ref", "sap", "sbp")] * 2
    assert all(fields[1] == "vctrl" for fields in pairs)

    # the clamp sees vctrl and its own levels, never a hold node or ref
    clamps = [line.split() for line in body if line.split()[0].startswith("xclamp")]
    assert len(clamps) == 3
    assert not {"hp", "hn", "ref"} & {net for fields in clamps for net in fields[1:-1]}


def test_loop_takes_one_reference_and_each_block_its_own_branch():
    # the loop's only current input is iref; the detector and the integrator are fed from the VGA's
    # bias block, each from branches of its own on the head line
    loop = blocks.blocks()["agc"]
    ports, body = subcircuits(loop.netlist())["agc"]
    assert "iref" in ports.split() and not {"ibd", "ibi"} & set(ports.split())
    instances = {line.split()[0]: line.split() for line in body}
    assert instances["xvga"][8:10] == ["ibd", "ibi"]
    assert instances["xpeak"][9] == "ibd" and instances["xint"][5] == "ibi"

    bias = blocks.blocks()["agc_bias"]
    ports, body = subcircuits(bias.netlist())["agc_bias"]
    on_head = [line.split() for line in body if line.split()[1] == "vbph" and line.split()[-1].startswith("current_")]
    outputs = sorted(fields[2] for fields in on_head)
    print("sources on the head line:", outputs)
    assert outputs == ["ib_int", "ib_peak", "vbph", "vcascn"]
    assert len({(bias.library[fields[-1]].w, bias.library[fields[-1]].l) for fields in on_head}) == 1

    # the head's 1:N output into the reference's units, then each branch's units
    head = next(line.split() for line in body if line.split()[0] == "xhead")
    reference = next(fields for fields in on_head if fields[2] == "vbph")
    per_unit = 10 * bias.library[head[-1]].ratio / bias.library[reference[-1]].units
    branch = {fields[2]: per_unit * bias.library[fields[-1]].units for fields in on_head if fields is not reference}
    assert branch == {"vcascn": 10, "ib_peak": 30, "ib_int": 40}
