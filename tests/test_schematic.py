import glob
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import REPO

CASES = os.path.join(REPO, "tests", "cases", "schematic")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_SYMBOLS = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "xschem")
XSCHEMRC = os.path.join(KIT_SYMBOLS, "xschemrc")
SYMBOLS = {
    "sg13_lv_nmos": "sg13g2_pr/sg13_lv_nmos.sym",
    "sg13_lv_pmos": "sg13g2_pr/sg13_lv_pmos.sym",
    "rhigh": "sg13g2_pr/rhigh.sym",
    "cap_cmim": "sg13g2_pr/cap_cmim.sym",
    "cparasitic": "sg13g2_pr/cap_cpara.sym",
}
GOOD = ["inverter", "passives"]
BAD = [
    ("unknown_model", "no symbol for model sg13_hv_nmos"),
    ("extra_parameter", "takes exactly"),
    ("missing_parameter", "takes exactly"),
    ("wrong_nodes", "takes 4 nodes, got 3"),
    ("no_subckt", "no .subckt line"),
    ("misnamed", "does not match the file name"),
    ("primitive", "only kit subcircuits"),
    ("unplaced", "devices not placed: MN"),
    ("garbled_place", "expected 'rails TOP BOTTOM' or 'DEVICE X Y [mirror]'"),
]
CELLS = sorted(os.path.splitext(os.path.basename(path))[0]
               for path in glob.glob(os.path.join(REPO, "cells", "*.spice")))


def schematic(source, out, cwd=REPO):
    return subprocess.run([sys.executable, os.path.join(REPO, "tools", "schematic.py"), source, "--out", str(out)],
                          cwd=cwd, capture_output=True, text=True)


def netlist(folder, cell):
    assert shutil.which("xschem"), "xschem is not on the PATH"
    os.makedirs(os.path.join(os.path.expanduser("~"), ".xschem"), exist_ok=True)
    out = os.path.join(folder, "netlist")
    result = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", XSCHEMRC,
         "--tcl", "set top_is_subckt 1; set undo_type memory",
         "-o", out, "-N", f"{cell}.spice", f"{cell}.sch"],
        cwd=folder, capture_output=True, text=True)
    path = os.path.join(out, f"{cell}.spice")
    assert result.returncode == 0 and os.path.getsize(path) > 0, result.stdout + result.stderr
    return path


def read_spice(path):
    """Ports, devices and comments of a subcircuit, as name -> (nodes, model, params)."""
    ports, devices, comments = None, {}, []
    lines = []
    with open(path) as handle:
        for line in handle:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())
    for line in lines:
        if not line or line.startswith("**"):
            continue
        if line.startswith("*"):
            if not line.startswith("*."):
                comments.append(line.lstrip("* "))
            continue
        head, _, comment = line.partition(" ; ")
        words = head.split()
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0].lower() == ".ends":
            break
        else:
            positional = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            devices[words[0]] = (positional[:-1], positional[-1], params)
            if comment.strip():
                comments.append(comment.strip())
    return ports, devices, comments


def braced(text, start):
    """The text inside the braces that open at start, unescaped, and the index after them."""
    assert text[start] == "{"
    depth, index, out = 0, start, []
    while True:
        char = text[index]
        if char == "\\":
            out.append(text[index + 1])
            index += 2
            continue
        if char == "{":
            depth += 1
            if depth == 1:
                index += 1
                continue
        elif char == "}":
            depth -= 1
            if depth == 0:
                return "".join(out), index + 1
        out.append(char)
        index += 1


def read_sch(path):
    components, texts = [], []
    with open(path) as handle:
        for line in handle:
            line = line.rstrip("\n")
            if line.startswith("C "):
                symbol, end = braced(line, 2)
                fields = line[end:].split(None, 4)
                attributes, _ = braced(fields[4], 0)
                components.append({
                    "symbol": symbol, "x": float(fields[0]), "y": float(fields[1]),
                    "rotation": int(fields[2]), "flip": int(fields[3]),
                    "attributes": dict(word.split("=", 1) for word in attributes.split()),
                })
            elif line.startswith("T "):
                texts.append(braced(line, 2)[0])
    return components, texts


def kit_pins(symbol):
    """Pin centres of a kit symbol in netlist order."""
    pins = []
    with open(os.path.join(KIT_SYMBOLS, symbol)) as handle:
        for line in handle:
            if line.startswith("B 5 "):
                x1, y1, x2, y2 = (float(value) for value in line.split()[2:6])
                number = re.search(r"sim_pinnumber=(\d+)", line)
                pins.append((int(number.group(1)) if number else len(pins) + 1, ((x1 + x2) / 2, (y1 + y2) / 2)))
    return [centre for _, centre in sorted(pins)]


@pytest.fixture(params=GOOD)
def case(request, tmp_path):
    cell = request.param
    result = schematic(os.path.join(CASES, f"{cell}.spice"), tmp_path)
    assert result.returncode == 0, result.stderr
    return cell, tmp_path


def test_devices(case):
    cell, folder = case
    _, devices, _ = read_spice(os.path.join(CASES, f"{cell}.spice"))
    components, _ = read_sch(folder / f"{cell}.sch")
    placed = {"X" + part["attributes"]["name"]: part for part in components if part["symbol"].startswith("sg13g2_pr/")}
    assert sorted(placed) == sorted(devices)
    for name, (nodes, model, params) in devices.items():
        part = placed[name]
        assert part["symbol"] == SYMBOLS[model]
        assert part["attributes"]["model"] == model
        assert part["attributes"]["spiceprefix"] == "X"
        for key, value in params.items():
            assert part["attributes"].get(key) == value, f"{name} {key}"


def test_pin_labels(case):
    cell, folder = case
    _, devices, _ = read_spice(os.path.join(CASES, f"{cell}.spice"))
    components, _ = read_sch(folder / f"{cell}.sch")
    labels = [part for part in components if part["symbol"] == "lab_pin.sym"]
    used = 0
    for part in components:
        if not part["symbol"].startswith("sg13g2_pr/"):
            continue
        nodes, model, _ = devices["X" + part["attributes"]["name"]]
        assert (part["rotation"], part["flip"]) == (0, 0)
        pins = kit_pins(part["symbol"])
        if model == "rhigh":
            assert part["attributes"]["body"] == nodes[-1]
            nodes = nodes[:-1]
        assert len(pins) == len(nodes)
        for (pin_x, pin_y), node in zip(pins, nodes):
            found = [label["attributes"]["lab"] for label in labels
                     if (label["x"], label["y"]) == (part["x"] + pin_x, part["y"] + pin_y)]
            assert found == [node], f"{part['attributes']['name']} pin at {pin_x} {pin_y}"
            used += 1
    assert used == len(labels)


def test_ports(case):
    cell, folder = case
    ports, _, _ = read_spice(os.path.join(CASES, f"{cell}.spice"))
    components, _ = read_sch(folder / f"{cell}.sch")
    assert [part["attributes"]["lab"] for part in components if part["symbol"] == "iopin.sym"] == ports
    with open(folder / f"{cell}.sym") as handle:
        symbol = handle.read()
    assert "type=subcircuit" in symbol
    assert re.findall(r"^B 5 .*\{name=(\S+) dir=inout\}$", symbol, re.M) == ports


def test_comments(case):
    cell, folder = case
    _, _, comments = read_spice(os.path.join(CASES, f"{cell}.spice"))
    _, texts = read_sch(folder / f"{cell}.sch")
    assert comments
    for comment in comments:
        assert comment in texts


def test_known_inverter(tmp_path):
    result = schematic(os.path.join(CASES, "inverter.spice"), tmp_path)
    assert result.returncode == 0, result.stderr
    components, texts = read_sch(tmp_path / "inverter.sch")
    pull_up = [part for part in components if part["attributes"].get("name") == "MP"][0]
    assert pull_up["attributes"]["ng"] == "2" and pull_up["attributes"]["w"] == "2u"
    drain = [part for part in components if part["symbol"] == "lab_pin.sym"
             and (part["x"], part["y"]) == (pull_up["x"] + 20, pull_up["y"] + 30)]
    assert drain[0]["attributes"]["lab"] == "out"
    assert "pull-up, twice the nmos width for equal edges" in texts
    assert "output stage" in texts


@pytest.mark.parametrize("cell,message", BAD)
def test_bad_input(tmp_path, cell, message):
    result = schematic(os.path.join(CASES, f"{cell}.spice"), tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not glob.glob(str(tmp_path / "*.sch"))


@pytest.mark.parametrize("cell", GOOD)
def test_xschem_netlist(tmp_path, cell):
    source = os.path.join(CASES, f"{cell}.spice")
    result = schematic(source, tmp_path)
    assert result.returncode == 0, result.stderr
    ports, devices, _ = read_spice(source)
    netlist_ports, netlist_devices, _ = read_spice(netlist(str(tmp_path), cell))
    assert netlist_ports == ports
    assert netlist_devices == devices


def test_cells_present():
    assert CELLS, "no cells/*.spice in the repository"


@pytest.mark.parametrize("cell", CELLS)
def test_committed_schematic(tmp_path, cell):
    result = schematic(f"cells/{cell}.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    for suffix in [".sch", ".sym"]:
        committed = os.path.join(REPO, "xschem", cell + suffix)
        assert os.path.exists(committed), f"xschem/{cell}{suffix} is missing, run make schematics"
        with open(committed) as handle, open(tmp_path / (cell + suffix)) as fresh:
            assert handle.read() == fresh.read(), f"xschem/{cell}{suffix} is stale, run make schematics"


@pytest.mark.parametrize("cell", CELLS)
def test_build_netlist(cell):
    path = os.path.join(REPO, "build", "netlist", f"{cell}.spice")
    assert os.path.exists(path), f"build/netlist/{cell}.spice is missing, run make netlists"
    ports, devices, _ = read_spice(os.path.join(REPO, "cells", f"{cell}.spice"))
    netlist_ports, netlist_devices, _ = read_spice(path)
    assert netlist_ports == ports
    assert netlist_devices == devices


def wires(path):
    with open(path) as handle:
        return [tuple(float(value) for value in line.split()[1:5]) for line in handle if line.startswith("N ")]


def test_placed_stack_is_wired(tmp_path):
    source = os.path.join(CASES, "stack.spice")
    result = schematic(source, tmp_path)
    assert result.returncode == 0, result.stderr
    segments = wires(tmp_path / "stack.sch")
    # pmos source up to the vdd rail, nmos source down to the vss rail, the drains joined
    assert (20.0, -200.0, 20.0, -90.0) in segments
    assert (20.0, 200.0, 20.0, 90.0) in segments
    assert (20.0, -30.0, 20.0, 0.0) in segments and (20.0, 0.0, 20.0, 30.0) in segments
    components, _ = read_sch(tmp_path / "stack.sch")
    labels = sorted(part["attributes"]["lab"] for part in components if part["symbol"] == "lab_pin.sym")
    assert labels == ["in", "in", "out", "vdd", "vdd", "vss", "vss"]
    ports, devices, _ = read_spice(source)
    netlist_ports, netlist_devices, _ = read_spice(netlist(str(tmp_path), "stack"))
    assert netlist_ports == ports
    assert netlist_devices == devices
