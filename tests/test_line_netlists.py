"""Line netlists"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
from mismatch import MismatchError, cell_lines  # noqa: E402

CASES = ROOT / "tests" / "cases"
MODELS = {f"{kind}mos_{flavour}" for kind in "np" for flavour in ("lvt", "rvt", "slvt", "sram")}
SUPPLIES = {"vdd", "vss", "0"}
LINE_CELLS = 34

# Replica devices in line_bias and the cell devices they copy
REPLICA = {"nprd1": "npdn1", "nprd2": "npdn2", "nprd3": "npdn3", "nprd4": "npdn4", "nprd5": "npdn5",
           "nprb": "npbn", "nmri1": "nmn1", "nmri2": "nmn2", "nmrt": "nmt"}


def devices(text, cell):
    """Each device line of one subcircuit as (words, reason), with the port names."""
    lines = cell_lines(text, cell)
    ports = lines[0].split()[2:]
    body = []
    for line in lines[1:-1]:
        code, _, reason = line.partition("$")
        if code.strip() and not code.lstrip().startswith("*"):
            body.append((code.split(), reason.strip()))
    return ports, body


def netlist_faults(text, cell):
    """The rule breaks of one subcircuit, as 'device: problem' strings."""
    ports, body = devices(text, cell)
    faults = []
    nets, wired = set(), set()

    # Check each device
    for words, reason in body:
        name, letter = words[0], words[0][0].lower()
        params = " ".join(words[1:]).lower()
        if name.lower().startswith("cw_"):
            if words[3:] != ["{cwire}"]:
                faults.append(f"{name}: wire load not {{cwire}}")
            wired.add(words[1])
            continue
        if not reason and letter != "x":
            faults.append(f"{name}: no reason")
        if re.search(r"\bm\s*=", params):
            faults.append(f"{name}: m=")
        if letter == "n":
            fins = re.search(r"\bnfin\s*=\s*(\S+)", params)
            if words[5] not in MODELS:
                faults.append(f"{name}: model {words[5]}")
            if not fins or not re.fullmatch(r"[1-9][0-9]*", fins.group(1)):
                faults.append(f"{name}: fins")
            nets.update(words[1:5])
        elif letter == "r":
            if not re.fullmatch(r"\{[^}]*\*rscale\}", words[3]):
                faults.append(f"{name}: value without rscale")
            nets.update(words[1:3])
        elif letter == "c":
            if not re.fullmatch(r"\{[^}]*\*cscale\}", words[3]):
                faults.append(f"{name}: value without cscale")
            nets.update(words[1:3])
        elif letter == "x":
            nets.update([word for word in words[1:] if "=" not in word][:-1])
        else:
            faults.append(f"{name}: not a device name this kit takes")

    # Check the local wire loads
    for net in sorted(nets - set(ports) - SUPPLIES - wired):
        faults.append(f"{net}: no wire load")
    return faults


def netlist(cell):
    return (ROOT / "spice" / f"{cell}.sp").read_text()


@pytest.mark.parametrize("cell", ["delay_cell", "line_bias", "delay_line"])
def test_line_netlists_keep_the_rules(cell):
    faults = netlist_faults(netlist(cell), cell)
    print(f"{cell}: {len(devices(netlist(cell), cell)[1])} lines, faults {faults}")
    assert faults == []


def test_faults_case_finds_each_break():
    text = (CASES / "line_netlist_faults.sp").read_text()
    assert netlist_faults(text, "good_cell") == []
    faults = netlist_faults(text, "bad_cell")
    print("\n".join(faults))
    assert faults == ["pm1: not a device name this kit takes", "nm2: no reason", "nm3: m=", "nm4: fins",
                      "nm5: model pmos_xvt", "rl: value without rscale", "cl: value without cscale", "xg: m=",
                      "cw_out: wire load not {cwire}"]
    assert netlist_faults(text, "open_cell") == ["mid: no wire load"]


@pytest.mark.parametrize("text", ["", ".subckt line_bias iin en vbn vbp vdd vss\nnm1 a b c d nmos_lvt nfin=1 $ x\n"])
def test_missing_or_open_netlist_fails(text):
    with pytest.raises(MismatchError):
        netlist_faults(text, "line_bias")


def fins(text, cell):
    return {words[0]: int(re.search(r"nfin=(\d+)", " ".join(words)).group(1))
            for words, _ in devices(text, cell)[1] if words[0][0] == "n"}


def replica_ratios(bias_text, cell_text):
    """Fins of each replica device over those of the cell device it copies."""
    bias, cell = fins(bias_text, "line_bias"), fins(cell_text, "delay_cell")
    return {name: bias[name] / cell[copied] for name, copied in REPLICA.items()}


def test_replica_scales_every_cell_device_alike():
    ratios = replica_ratios(netlist("line_bias"), netlist("delay_cell"))
    print(f"replica over cell: {ratios}")
    assert len(set(ratios.values())) == 1


@pytest.mark.parametrize("device", ["nmrt", "nprb"])
def test_replica_with_one_device_off_scale_is_caught(device):
    text = re.sub(rf"^({device} .*nfin=)(\d+)", lambda found: found.group(1) + str(2 * int(found.group(2))),
                  netlist("line_bias"), flags=re.M)
    ratios = replica_ratios(text, netlist("delay_cell"))
    print(f"{device} doubled: {ratios}")
    assert ratios[device] == 2 * ratios["nprd1"]
    assert len(set(ratios.values())) == 2


def test_line_chains_its_cells():
    _, body = devices(netlist("delay_line"), "delay_line")
    cells = [words for words, _ in body if words[0].startswith("x")]
    print(f"{len(cells)} cells")
    assert len(cells) == LINE_CELLS
    assert all(words[-1] == "delay_cell" and words[5:7] == ["vbn", "vbp"] for words in cells)
    assert cells[0][1:3] == ["inp", "inn"] and cells[-1][3:5] == ["outp", "outn"]
    for previous, following in zip(cells, cells[1:]):
        assert previous[3:5] == following[1:3]
