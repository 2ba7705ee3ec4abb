"""The nodeloop bench against the filter it stands for."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# Node networks that the bench repeats: terminations, top-ups and cmc networks
NETWORK = re.compile(r"^(X(?:R11[pn]|Cm1|R44|Ct[123][pn]|Rcm[1-4]|Ccm[1-4]|Cp2))\s+(?:\S+\s+){2,3}?"
                     r"(sky130_fd_pr__\w+)\s+(.*)$", re.M | re.I)


# Common-mode stages that it repeats, with their finger counts
STAGE = re.compile(r"^(Xamp[1-4])\s+(?:\S+\s+){6}(cmamp)\s+(.*)$", re.M | re.I)


def networks(text):
    found = {}
    for name, model, sizes in NETWORK.findall(text) + STAGE.findall(text):
        if name in found:
            raise ValueError(f"{name} is written twice")
        found[name] = (model, sizes.split())
    return found


def test_networks_parsed():
    text = "XCt2p x2p vss sky130_fd_pr__cap_mim_m3_1 w=11.19 l=11.19\n"
    assert networks(text) == {"XCt2p": ("sky130_fd_pr__cap_mim_m3_1", ["w=11.19", "l=11.19"])}
    with pytest.raises(ValueError):
        networks(text + text)


def test_nodeloop_networks_are_the_filters():
    print("comparing benches/nodeloop.sp with cells/bessel_lpf.spice")
    filter_networks = networks((ROOT / "cells" / "bessel_lpf.spice").read_text())
    bench_networks = networks((ROOT / "benches" / "nodeloop.sp").read_text())
    assert len(filter_networks) == 23
    assert bench_networks == filter_networks
