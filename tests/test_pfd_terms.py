# ------------------------------------------------------------------------------
# test_pfd_terms.py  detector bench terminal list against the detector cell
# ------------------------------------------------------------------------------
import pathlib
import re

from benches import pump_terms

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "pfd.sp"


def bench_list():
    text = BENCH.read_text()
    body = re.search(r"^set lvterms = \(\n(.*?)^\+ \)", text, re.S | re.M).group(1)
    return [line[1:].split() for line in body.splitlines()]


def cell_list():
    ports, devices = pump_terms.read_cell(ROOT / "cells" / "pfd.spice", cell="pfd")
    instance = next(tokens for tokens in pump_terms.logical_lines(BENCH)
                    if tokens[0].lower() == "xdut")
    nets = dict(zip(ports, [token.lower() for token in instance[1:-1]]))
    nets = {port: ("zero" if net == "0" else net) for port, net in nets.items()}
    return [[nets.get(node, f"xdut.{node}") for node in nodes] for _, _, nodes in devices]


def test_pfd_terms_match_the_cell():
    assert bench_list() == cell_list()
