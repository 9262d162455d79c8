from pathlib import Path

import pytest

from gelid_quad.mismatch import logical_lines

SPICE = Path(__file__).resolve().parent.parent / "spice"
WIRE_LOAD = "{0.15f*wire_scale}"
SUPPLIES = {"vdd", "vss"}


class NetlistError(Exception):
    pass


# READING

def element(fields):
    """Name, nodes and value of one element line."""
    name = fields[0]
    kind = name[0].upper()
    if kind == "N":
        if len(fields) < 6:
            raise NetlistError(f"device {name} has fewer than four nodes and a model")
        return name, fields[1:5], None
    if kind in "RC":
        if len(fields) < 4:
            raise NetlistError(f"{name} has no value")
        return name, fields[1:3], "".join(fields[3:]).replace(" ", "")
    if kind == "X":
        positional = [field for field in fields[1:] if "=" not in field]
        if len(positional) < 2:
            raise NetlistError(f"instance {name} has no nodes")
        return name, positional[:-1], positional[-1].lower()
    raise NetlistError(f"unknown element {name}")


def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        current = None
        for line in logical_lines(Path(path).read_text()):
            fields = line.split()
            keyword = fields[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise NetlistError(f"{path}: .subckt inside {current['name']}")
                name = fields[1].lower()
                if name in subcircuits:
                    raise NetlistError(f"{path}: {name} defined twice")
                ports = [field.lower() for field in fields[2:] if "=" not in field]
                current = {"name": name, "ports": ports, "elements": [], "instances": []}
                subcircuits[name] = current
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(f"{path}: .ends outside a subcircuit")
                current = None
            elif current is not None:
                if keyword.startswith("."):
                    raise NetlistError(f"{path}: {fields[0]} inside {current['name']}")
                name, nodes, value = element(fields)
                current["elements"].append((name, [node.lower() for node in nodes], value))
                if name[0].upper() == "X":
                    current["instances"].append(value)
        if current is not None:
            raise NetlistError(f"{path}: {current['name']} has no .ends")
    if not subcircuits:
        raise NetlistError("no subcircuit found")
    return subcircuits


# WIRE LOADS

def top_levels(subcircuits):
    used = {name for subcircuit in subcircuits.values() for name in subcircuit["instances"]}
    return {name for name in subcircuits if name not in used}


def wire_loaded(subcircuit):
    loaded = set()
    for name, nodes, value in subcircuit["elements"]:
        if name[0].upper() == "C" and value == WIRE_LOAD:
            first, second = nodes
            if second == "vss":
                loaded.add(first)
            elif first == "vss":
                loaded.add(second)
    return loaded


def nets(subcircuit):
    found = set(subcircuit["ports"])
    for _, nodes, _ in subcircuit["elements"]:
        found.update(nodes)
    return found - SUPPLIES


def bare_nets(subcircuits):
    """(subcircuit, net) for each net without a wire load where it is defined."""
    tops = top_levels(subcircuits)
    bare = []
    for name, subcircuit in sorted(subcircuits.items()):
        defined = nets(subcircuit)
        if name not in tops:
            defined -= set(subcircuit["ports"])
        bare += [(name, net) for net in sorted(defined - wire_loaded(subcircuit))]
    return bare


def loaded_ports(subcircuits):
    """(subcircuit, port) for each wire load that a block puts on its own port below the top level."""
    tops = top_levels(subcircuits)
    return [(name, port) for name, subcircuit in sorted(subcircuits.items()) if name not in tops
            for port in subcircuit["ports"] if port in wire_loaded(subcircuit)]


# SPICE FOLDER

@pytest.fixture(scope="module")
def blocks():
    paths = sorted(SPICE.glob("*.sp"))
    assert len(paths) >= 10
    return read_subcircuits(paths)


def test_every_net_in_spice_has_its_wire_load(blocks):
    assert bare_nets(blocks) == []


def test_no_block_loads_its_own_ports(blocks):
    assert loaded_ports(blocks) == []


def test_the_core_is_the_only_top_level(blocks):
    assert top_levels(blocks) == {"gq_core"}


def test_the_core_loads_its_ports(blocks):
    assert {"ck_in", "out0", "out270", "comp_q", "mon_sel2"} <= wire_loaded(blocks["gq_core"])


# PLANTED CASES

def test_a_bare_net_is_named_with_its_block(cases):
    blocks = read_subcircuits([cases / "wire_load_bare.sp"])
    assert bare_nets(blocks) == [("plain_stage", "middle")]
    assert loaded_ports(blocks) == []


def test_a_load_on_a_port_below_the_top_is_caught(cases):
    blocks = read_subcircuits([cases / "wire_load_port.sp"])
    assert bare_nets(blocks) == []
    assert loaded_ports(blocks) == [("port_stage", "out")]


def test_a_load_of_another_value_does_not_count(cases, tmp_path):
    text = (cases / "wire_load_bare.sp").read_text()
    path = tmp_path / "doubled.sp"
    path.write_text(text.replace("Cwbetween between vss {0.15f*wire_scale}", "Cwbetween between vss {0.3f*wire_scale}"))
    assert bare_nets(read_subcircuits([path])) == [("plain_stage", "middle"), ("plain_top", "between")]


def test_a_load_to_another_node_does_not_count(cases, tmp_path):
    text = (cases / "wire_load_bare.sp").read_text()
    path = tmp_path / "to_vdd.sp"
    path.write_text(text.replace("Cwin in vss", "Cwin in vdd"))
    assert bare_nets(read_subcircuits([path])) == [("plain_stage", "middle"), ("plain_top", "in")]


def test_a_continued_instance_line_is_read(tmp_path):
    path = tmp_path / "continued.sp"
    path.write_text(".subckt leaf a b vdd vss\nRpass a b {1k*res_scale}\n.ends\n"
                    ".subckt top a b vdd vss\nxleaf a\n+ b vdd vss leaf\n"
                    "Cwa a vss {0.15f*wire_scale} $ first\nCwb b vss {0.15f * wire_scale}\n.ends\n")
    blocks = read_subcircuits([path])
    assert blocks["top"]["instances"] == ["leaf"]
    assert bare_nets(blocks) == []


def test_an_unended_subcircuit_fails(cases):
    with pytest.raises(NetlistError, match="no .ends"):
        read_subcircuits([cases / "wire_load_unended.sp"])


def test_an_unknown_element_fails(tmp_path):
    path = tmp_path / "source.sp"
    path.write_text(".subckt stage in out vdd vss\nEgain out vss in vss 2\n.ends\n")
    with pytest.raises(NetlistError, match="unknown element"):
        read_subcircuits([path])


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_subcircuits([tmp_path / "absent.sp"])


def test_an_empty_folder_fails():
    with pytest.raises(NetlistError, match="no subcircuit"):
        read_subcircuits([])
