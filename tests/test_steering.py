"""Noise steering read from listings with known answers."""

import pytest

from singlespike.headroom import HeadroomError, read_show
from singlespike.steering import SteeringError, gm_ratio, read_parts, share


def device(name, model, current, gm, length):
    return (f"m.xfix.xdut.xch.xota.{name}.msky130_fd_pr__{model}:\n"
            f"    model              = xfix.xdut.xch.xota.{name}:model.1\n"
            f"         id           {current:g}\n         gm           {gm:g}\n          l           {length:g}\n")


LISTING = "".join([
    device("x1", "nfet_01v8_lvt", 2.5e-7, 6e-6, 6e-6),
    device("x2", "nfet_01v8_lvt", 2.5e-7, 6e-6, 6e-6),
    device("x3", "nfet_01v8_lvt", 2.5e-7, 6e-6, 6e-6),
    device("x4", "nfet_01v8_lvt", 2.5e-7, 6e-6, 6e-6),
    device("x5", "nfet_01v8_lvt", 0.0, 0.0, 6e-6),
    device("x6", "pfet_01v8_lvt", -5e-7, 3e-6, 18e-6),
    device("x7", "pfet_01v8_lvt", -5e-7, 3e-6, 18e-6),
    device("x8", "pfet_01v8_lvt", -5e-7, 9e-6, 1e-6),
    device("x9", "pfet_01v8_lvt", -5e-7, 9e-6, 1e-6),
    device("x10", "nfet_01v8", 1e-6, 20e-6, 4e-6),
])


def test_ratio_takes_the_long_loads_over_one_side_of_the_pair():
    devices = read_show(LISTING, ("id", "gm", "l"))
    assert gm_ratio(devices, ".xota.") == pytest.approx(3e-6 / 12e-6)


def test_ratio_outside_the_ota_fails():
    with pytest.raises(SteeringError):
        gm_ratio(read_show(LISTING, ("id", "gm", "l")), ".xbuf.")


def test_listing_without_gm_fails():
    with pytest.raises(HeadroomError):
        read_show(LISTING.replace("gm", "gx"), ("id", "gm", "l"))


PARTS = """inoise_total = 5.0e-06
inoise_total.m.xfix.xdut.xch.xota.x1.msky130_fd_pr__nfet_01v8_lvt = 4.0e-06
inoise_total.m.xfix.xdut.xch.xota.x1.msky130_fd_pr__nfet_01v8_lvt.1overf = 9.0e-12
inoise_total.m.xfix.xdut.xch.xota.x6.msky130_fd_pr__pfet_01v8_lvt = 2.0e-06
inoise_total.m.xfix.xdut.xbuf.xmf.msky130_fd_pr__pfet_01v8_lvt = 1.0e-06
inoise_total.m.xfix.xdut.xch.xota.x7.msky130_fd_pr__pfet_01v8_lvt = 2.0e-06
"""


def test_share_of_the_loads():
    parts, total = read_parts(PARTS)
    assert total == pytest.approx(25e-12)
    assert share(parts, total, ".xota.") == pytest.approx(8e-12 / 25e-12)
    assert share(parts, total, ".xota.", "nfet_01v8_lvt".join(["sky130_fd_pr__", ""])) == pytest.approx(16e-12 / 25e-12)


def test_parts_in_the_wrong_unit_fail():
    squared = "\n".join(line.replace("e-06", "e-12") if "." in line.split("=")[0].replace("inoise_total", "") else line
                        for line in PARTS.splitlines())
    with pytest.raises(SteeringError):
        read_parts(squared)


def test_parts_without_a_total_fail():
    with pytest.raises(SteeringError):
        read_parts(PARTS.split("\n", 1)[1])


def test_garbled_part_fails():
    with pytest.raises(SteeringError):
        read_parts(PARTS.replace("= 2.0e-06", "= 2.0e-0x", 1))
