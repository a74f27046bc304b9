# ==============================================================================
# test_replicas.py    Threshold replicas of vref.sp against the blocks
# ==============================================================================

import math
import re

import pytest

from indigo_vref.vbic import spice_number

from support import ROOT, case

BENCH = ROOT / "benches" / "vref.sp"
IP = ROOT / "ip"

MOS = re.compile(r"sg13_(?:lv|hv)_[np]mos", re.I)
VALUE = re.compile(r"((?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?", re.I)
CONTROL = re.compile(r"^\.control\b.*?^\.endc\b", re.M | re.S | re.I)

# Each replica names the devices it copies by their drain and gate nets in
# the block (None matches any drain). A renamed device is still found, and a
# removed or rewired one fails the test for want of a device.
REPLICAS = {
    "XRP1": ("vref_amp.spice",    "ND",  "INN"),
    "XRP2": ("vref_amp.spice",    "N1",  "INP"),
    "XRT":  ("vref_amp.spice",    "NT",  "NB"),
    "XRL":  ("vref_amp.spice",    None,  "ND"),
    "XR6":  ("vref_amp.spice",    "OUT", "N1"),
    "XR7":  ("vref_amp.spice",    "OUT", "NB"),
    "XRMA": ("vref_mirror.spice", "DA",  "PG"),
    "XRMB": ("vref_mirror.spice", "DB",  "PG"),
    "XRMO": ("vref_mirror.spice", "NO",  "PG"),
}


class NetlistError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Netlist reader
# ------------------------------------------------------------------------------

def instance_lines(text):
    text = CONTROL.sub("", text)
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return [line for line in lines if line[0] in "Xx"]


def number(text, line):
    match = VALUE.fullmatch(text)
    if not match:
        raise NetlistError(f"'{text}' is not a number: {line}")
    return spice_number(match.group(1), match.group(2) or "")


def mos_devices(text):
    """MOS instances of a netlist: {NAME: (nodes, model, {param: value})}."""
    devices = {}
    for line in instance_lines(text):
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        named = [index for index, token in enumerate(tokens) if "=" in token]
        first = named[0] if named else len(tokens)
        if len(named) != len(tokens) - first or first < 2:
            raise NetlistError(f"cannot read instance: {line}")
        *nodes, model = tokens[1:first]
        if not MOS.fullmatch(model):
            continue
        if len(nodes) != 4:
            raise NetlistError(f"MOS with {len(nodes)} nodes: {line}")
        params = {}
        for token in tokens[first:]:
            key, value = token.split("=", 1)
            params[key.lower()] = number(value, line)
        for key in ("w", "l"):
            if key not in params:
                raise NetlistError(f"no {key.upper()} on {line}")
        name = tokens[0].upper()
        if name in devices:
            raise NetlistError(f"{name} appears twice")
        devices[name] = ([node.upper() for node in nodes], model.lower(), params)
    return devices


def copied_devices(devices, drain, gate):
    found = {name: device for name, device in devices.items()
             if (drain is None or device[0][0] == drain) and device[0][1] == gate}
    if not found:
        raise NetlistError(f"no MOS with drain {drain or 'any'} and gate {gate}")
    return found


def shown(value):
    return "none" if value is None else f"{value:.6g}"


def differences(replica, devices):
    """Every way in which the copied devices differ from the replica."""
    _, model, params = replica
    found = []
    for name, (_, other_model, other_params) in sorted(devices.items()):
        if other_model != model:
            found.append(f"{name} is {other_model}, replica {model}")
        for key in sorted(set(params) | set(other_params)):
            mine, theirs = params.get(key), other_params.get(key)
            if mine is None or theirs is None or not math.isclose(mine, theirs, rel_tol=1e-9):
                found.append(f"{name} has {key}={shown(theirs)}, replica {key}={shown(mine)}")
    return found


# ------------------------------------------------------------------------------
# Reader and comparison, known answers
# ------------------------------------------------------------------------------

def test_reader_gives_nodes_model_and_sizes():
    devices = mos_devices(case("replicas_block.spice"))
    assert sorted(devices) == ["XMA", "XU1", "XU2", "XU3"]
    nodes, model, params = devices["XMA"]
    assert nodes == ["D1", "G1", "VSS", "VSS"]
    assert model == "sg13_lv_nmos"
    assert params == {"w": pytest.approx(2e-6), "l": pytest.approx(0.13e-6)}
    assert devices["XU3"][2]["l"] == pytest.approx(4e-6)


def test_units_found_by_nets():
    devices = mos_devices(case("replicas_block.spice"))
    assert sorted(copied_devices(devices, "OUT", "G2")) == ["XU1", "XU2", "XU3"]
    assert sorted(copied_devices(devices, None, "G1")) == ["XMA"]
    with pytest.raises(NetlistError, match="drain D9 and gate G1"):
        copied_devices(devices, "D9", "G1")


def test_matching_replica_has_no_differences():
    replicas = mos_devices(case("replicas_bench.sp"))
    devices = mos_devices(case("replicas_block.spice"))
    assert differences(replicas["XRA"], copied_devices(devices, "D1", "G1")) == []
    assert differences(replicas["XRU"], copied_devices(devices, "OUT", "G2")) == []


def changed(text, unit, old, new):
    lines = text.splitlines()
    index = next(index for index, line in enumerate(lines) if line.startswith(unit + " "))
    assert old in lines[index]
    lines[index] = lines[index].replace(old, new)
    return "\n".join(lines)


@pytest.mark.parametrize("unit, old, new", [
    ("XU1", "w=4u", "w=8u"),
    ("XU3", "w=4u", "w=2u"),
    ("XU1", "l=4u", "l=4.5u"),
    ("XU3", "sg13_lv_pmos", "sg13_lv_nmos"),
    ("XU2", "l=4u", "l=4u ng=2"),
])
def test_one_unit_off_is_found(unit, old, new):
    devices = mos_devices(changed(case("replicas_block.spice"), unit, old, new))
    replica = mos_devices(case("replicas_bench.sp"))["XRU"]
    found = differences(replica, copied_devices(devices, "OUT", "G2"))
    assert len(found) == 1 and found[0].startswith(unit)


@pytest.mark.parametrize("name, message", [
    ("replicas_garbled.spice", "not a number"),
    ("replicas_no_width.spice", "no W"),
    ("replicas_short.spice", "3 nodes"),
    ("replicas_loose_word.spice", "cannot read"),
])
def test_bad_netlist_fails(name, message):
    with pytest.raises(NetlistError, match=message):
        mos_devices(case(name))


# ------------------------------------------------------------------------------
# Replicas of benches/vref.sp against ip/
# ------------------------------------------------------------------------------

def test_every_replica_is_mapped():
    assert sorted(mos_devices(BENCH.read_text())) == sorted(REPLICAS)


@pytest.mark.parametrize("name", sorted(REPLICAS))
def test_replica_matches_block(name):
    block, drain, gate = REPLICAS[name]
    replica = mos_devices(BENCH.read_text())[name]
    devices = copied_devices(mos_devices((IP / block).read_text()), drain, gate)
    assert differences(replica, devices) == []
