import re

from ngspice_deck import ROOT

SIZE = r"sky130_fd_pr__res_high_po w=(\S+) l=(\S+)"


def size(path, instance):
    found = re.findall(rf"(?m)^{instance} \S+ \S+ \S+ {SIZE}\s*$", path.read_text())
    assert len(found) == 1, f"{path}: expected one {instance}, found {found}"
    return tuple(float(number) for number in found[0])


def test_replica_has_the_size_of_the_bias_resistor():
    bias = size(ROOT / "cells" / "hb_bias.spice", "xr1")
    replica = size(ROOT / "benches" / "lib" / "bias_design.inc", "xreplica")
    assert replica == bias, f"the state window's replica is {replica}, hb_bias's xr1 is {bias}"
