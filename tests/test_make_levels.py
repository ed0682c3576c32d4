"""Tests of the generated level netlists."""

import re

import pytest

from scripts import make_levels

# ngspice 45 cut the vdd port of a subcircuit loose at about 100 ports
MOST_PORTS = 90


def cards(text):
    """Join continuation lines into whole cards."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


NETLISTS = {
    "quantizer_main": make_levels.quantizer("quantizer_main", "ring31", make_levels.MAIN_CELLS, "inp inn"),
    "quantizer_aux": make_levels.quantizer("quantizer_aux", "ring7", make_levels.AUX_CELLS, "inp inn"),
    "modulator": make_levels.modulator("modulator", True),
    "modulator_noassist": make_levels.modulator("modulator_noassist", False),
}


@pytest.mark.parametrize("name", NETLISTS)
def test_ports_stay_below_the_ngspice_limit(name):
    header = next(card for card in cards(NETLISTS[name]) if card.startswith(".subckt"))
    ports = header.split()[2:]
    assert len(ports) < MOST_PORTS
    assert ports[-2:] == ["vdd", "vss"]


@pytest.mark.parametrize("name, paths", [("quantizer_main", {"xdac1": 31, "xeld": 31}),
                                         ("quantizer_aux", {"xdac3": 28, "xdac2": 28})])
def test_every_unit_takes_its_gates_from_its_sampler(name, paths):
    lines = cards(NETLISTS[name])
    samplers = {}
    for card in lines:
        fields = card.split()
        if fields and fields[-1] == "sampler":
            samplers[fields[4]] = fields[1:]
    units = [card.split() for card in lines if card.split() and card.split()[-1] == "dac_unit"]
    counts = {prefix: 0 for prefix in paths}
    for fields in units:
        assert not any(field.startswith("m=") for field in fields)
        assert len(fields) == 12
        prefix = fields[0].split("_")[0]
        counts[prefix] += 1
        # the four gate lines are exactly those of one sampler, in port order
        sampler = samplers[fields[1]]
        assert fields[1:5] == sampler[3:7]
    assert counts == paths


def test_sampler_ports_match_the_gate_lines():
    text = NETLISTS["quantizer_aux"]
    first = next(card for card in cards(text) if card.startswith("xs0 "))
    assert first.split() == ["xs0", "ph0", "clk", "d0", "dp0", "dpb0", "dn0", "dnb0", "pd", "vdd", "vss",
                             "sampler"]


def test_quantizers_share_the_modulator_loop_nets():
    modulator = cards(NETLISTS["modulator"])
    for instance in ["xqm", "xqa"]:
        card = next(line for line in modulator if line.startswith(instance + " "))
        assert re.search(r"\bsumn sump an ap vbp1 vbn1 vbpe vbne\b", card)
    noassist = cards(NETLISTS["modulator_noassist"])
    assert not any(line.startswith("xqa ") for line in noassist)
