from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3, "cap_cmim": 2}


def subcircuits(texts):
    """Ports and instance lines of every .subckt in the texts."""
    found = {}
    for text in texts:
        name = None
        for line in text.replace("\n+", " ").splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name = words[1].lower()
                ports = [word for word in words[2:] if "=" not in word]
                found[name] = (ports, [])
            elif words[0].lower().startswith(".ends"):
                name = None
            elif name and words[0][0].lower() == "x":
                nodes = [word for word in words[1:] if "=" not in word]
                found[name][1].append((words[0], nodes[:-1], nodes[-1].lower()))
    return found


def design():
    netlists = sorted((ROOT / "build" / "netlist").glob("*.spice"))
    if not netlists:
        pytest.fail("no netlists in build/netlist: run make netlists first")
    texts = [path.read_text() for path in netlists]
    texts += [path.read_text() for path in sorted((ROOT / "spice").rglob("*.spice"))]
    return subcircuits(texts)


@pytest.mark.parametrize("top", ["pll", "divider", "monitor", "diavern"])
def test_every_instance_is_defined_with_its_port_count(top):
    cells = design()
    assert top in cells
    seen, pending = set(), [top]
    while pending:
        name = pending.pop()
        if name in seen:
            continue
        seen.add(name)
        for instance, nodes, target in cells[name][1]:
            if target in KIT:
                assert len(nodes) == KIT[target], f"{name}/{instance}"
                continue
            assert target in cells, f"{name}/{instance} uses undefined {target}"
            assert len(nodes) == len(cells[target][0]), f"{name}/{instance}: {len(nodes)} nodes for {target}"
            pending.append(target)


def test_every_cell_port_is_used_inside_it():
    cells = design()
    for name, (ports, instances) in cells.items():
        if not instances:
            continue
        used = {node for _, nodes, _ in instances for node in nodes}
        unused = [port for port in ports if port not in used]
        # the oscillator core's vdd port only follows the plan: its tank is fed through the coil
        assert not unused or (name, unused) == ("vco", ["vdd"]), f"{name}: ports {unused} unused"


def test_pll_has_no_ideal_element_between_blocks():
    text = (ROOT / "spice" / "pll.spice").read_text() + (ROOT / "spice" / "divider.spice").read_text()
    for line in text.splitlines():
        words = line.split()
        if words and not words[0].startswith(("*", ".", "+")):
            assert words[0][0].lower() == "x", f"not a subcircuit instance: {line}"
