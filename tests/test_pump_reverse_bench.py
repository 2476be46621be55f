"""Tests of the pump backward-charge bench: its switch replicas match the pump's schematic"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "xschem" / "pump.sch"
BENCH = ROOT / "benches" / "pump_reverse.sp"

# schematic switch -> bench replica, and the replica's terminals (d g s b) for the switch's (d g s b)
REPLICAS = {"MN1": "xrn1", "MN2": "xrn2", "MP1": "xrp1", "MP2": "xrp2"}
NETS = {"f1": "cp_f1", "f2": "cp_f2", "VIN": "cp_vin", "VPUMP": "cp_vp", "VSS": "0"}
TERMINALS = {
    "MN1": ("f1", "f2", "VIN", "VSS"),
    "MN2": ("f2", "f1", "VIN", "VSS"),
    "MP1": ("f1", "f2", "VPUMP", "VPUMP"),
    "MP2": ("f2", "f1", "VPUMP", "VPUMP"),
}


class BenchError(ValueError):
    pass


def schematic_switches(text):
    """name -> (model, W, L, nf) of each switch in the pump's schematic."""
    found = {}
    for match in re.finditer(r"C \{sky130_fd_pr/(\w+)\.sym\} [^{]*\{name=(\w+) L=([\d.]+) W=([\d.]+) nf=(\d+)", text):
        model, name, length, width, fingers = match.groups()
        if name in REPLICAS:
            found[name] = (model, float(width), float(length), int(fingers))
    missing = set(REPLICAS) - set(found)
    if missing:
        raise BenchError(f"schematic: no switch {sorted(missing)}")
    return found


def bench_replicas(text):
    """replica name -> (nodes, model, parameters) of each replica line in the bench."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in REPLICAS.values():
            if len(words) < 6:
                raise BenchError(f"bench: short replica line {line!r}")
            params = {}
            for word in words[6:]:
                key, _, value = word.partition("=")
                try:
                    params[key.lower()] = float(value)
                except ValueError:
                    raise BenchError(f"bench: {words[0]}: not a number in {word!r}") from None
            found[words[0]] = (tuple(words[1:5]), words[5], params)
    missing = set(REPLICAS.values()) - set(found)
    if missing:
        raise BenchError(f"bench: no replica {sorted(missing)}")
    return found


def check(schematic_text, bench_text):
    """Raise BenchError unless every replica is its switch: model, size, junctions and terminals."""
    switches = schematic_switches(schematic_text)
    replicas = bench_replicas(bench_text)
    for name, replica in REPLICAS.items():
        model, width, length, fingers = switches[name]
        nodes, subckt, params = replicas[replica]
        if subckt != f"sky130_fd_pr__{model}":
            raise BenchError(f"{replica}: {subckt}, but {name} is {model}")
        for key, want in (("w", width), ("l", length), ("nf", fingers),
                          ("ad", width * 0.29), ("as", width * 0.29),
                          ("pd", 2 * (width + 0.29)), ("ps", 2 * (width + 0.29))):
            if key not in params or abs(params[key] - want) > 1e-9:
                raise BenchError(f"{replica}: {key} = {params.get(key)}, but {name} has {want:g}")
        want_nodes = tuple(NETS[net] for net in TERMINALS[name])
        if nodes != want_nodes:
            raise BenchError(f"{replica}: terminals {nodes}, but {name} needs {want_nodes}")


def test_replicas_match_the_schematic():
    check(SCHEMATIC.read_text(), BENCH.read_text())


def test_a_wider_switch_fails():
    text = SCHEMATIC.read_text().replace("{name=MP2 L=0.35 W=2 ", "{name=MP2 L=0.35 W=4 ")
    assert text != SCHEMATIC.read_text()
    with pytest.raises(BenchError, match="xrp2: w"):
        check(text, BENCH.read_text())


def test_swapped_gate_and_drain_fail():
    bench = BENCH.read_text()
    line = next(line for line in bench.splitlines() if line.startswith("xrn1 "))
    swapped = line.replace("xrn1 cp_f1 cp_f2 ", "xrn1 cp_f2 cp_f1 ")
    assert swapped != line
    with pytest.raises(BenchError, match="xrn1: terminals"):
        check(SCHEMATIC.read_text(), bench.replace(line, swapped))


def test_missing_replica_fails():
    bench = "\n".join(line for line in BENCH.read_text().splitlines() if not line.startswith("xrp1 "))
    with pytest.raises(BenchError, match="no replica"):
        check(SCHEMATIC.read_text(), bench)


def test_garbled_parameter_fails():
    bench = BENCH.read_text().replace("xrn2 cp_f2 cp_f1 cp_vin 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1",
                                      "xrn2 cp_f2 cp_f1 cp_vin 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=one")
    with pytest.raises(BenchError, match="not a number"):
        check(SCHEMATIC.read_text(), bench)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        check((tmp_path / "pump.sch").read_text(), BENCH.read_text())
