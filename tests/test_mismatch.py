import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import mismatch  # noqa: E402
import spice  # noqa: E402

LISTING = """
* expanded deck of pd at tt
nnfbd fb fb_src 0 0 nmos_lvt nfin=2 l=20n
n.xbbpd.xmuxdat.nna1 xbbpd.xmuxdat.na fb xbbpd.xmuxdat.ma 0 nmos_lvt nfin=4 l=20n
n.xbbpd.xmuxclk.nna1 xbbpd.xmuxclk.na ref xbbpd.xmuxclk.ma 0 nmos_lvt nfin=    4.000000000000000e+00     l=2.0e-08
n.xrefrx.npout ref xrefrx.sx vrx vrx pmos_lvt nfin=4 l=40n
n.xdut.nn leaf0 branch0 0 0 nmos_lvt nfin=1 l=20n
"""


def test_devices_under_the_given_instances():
    devices = mismatch.devices(LISTING, ("n.xbbpd.", "n.xrefrx."))
    assert devices == [("n.xbbpd.xmuxclk.nna1", 4.0, pytest.approx(20e-9)),
                       ("n.xbbpd.xmuxdat.nna1", 4.0, pytest.approx(20e-9)),
                       ("n.xrefrx.npout", 4.0, pytest.approx(40e-9))]
    assert [name for name, _, _ in mismatch.devices(LISTING, ("n.xdut.",))] == ["n.xdut.nn"]


def test_devices_garbled_listing_fails():
    with pytest.raises(spice.SimError):
        mismatch.devices("vsrc vdd_src 0 0.7\n", ("n.xdut.",))
    with pytest.raises(spice.SimError):
        mismatch.devices("n.xdut.nn leaf0 branch0 0 0 nmos_lvt l=20n\n", ("n.xdut.",))
    with pytest.raises(spice.SimError):
        mismatch.devices("n.xdut.nn leaf0 branch0 0 0 nmos_lvt nfin=two l=20n\n", ("n.xdut.",))
    with pytest.raises(spice.SimError):
        mismatch.devices("n.xdut.nn leaf0 branch0 0 0 nokit nfin=1 l=20n\n", ("n.xdut.",))
    with pytest.raises(spice.SimError):
        mismatch.devices("n.xdut.nn a b 0 0 nmos_lvt nfin=1 l=20n\nn.xdut.nn a b 0 0 nmos_lvt nfin=1 l=20n\n",
                         ("n.xdut.",))


@pytest.mark.parametrize("text, value", [("20n", 20e-9), ("2.0e-08", 20e-9), ("1meg", 1e6), ("4", 4.0)])
def test_number(text, value):
    assert mismatch.number(text) == pytest.approx(value)


def test_offset_sigma_scales_with_area():
    devices = [(f"n{i}", 1.0, 20e-9) for i in range(4000)] + [(f"w{i}", 4.0, 40e-9) for i in range(4000)]
    shifts = dict(mismatch.offsets(devices, 7))
    small = np.array([shifts[f"n{i}"] for i in range(4000)])
    large = np.array([shifts[f"w{i}"] for i in range(4000)])
    assert small.std() == pytest.approx(0.015, rel=0.05)
    assert large.std() == pytest.approx(0.015 / np.sqrt(8), rel=0.05)
    assert abs(small.mean()) < 0.001


def test_offsets_repeat_for_a_seed_and_differ_between_seeds():
    devices = [("n.xbbpd.xmuxclk.nna1", 4.0, 20e-9), ("n.xbbpd.xmuxdat.nna1", 4.0, 20e-9)]
    first = mismatch.offsets(devices, 3)
    assert first == mismatch.offsets(devices, 3)
    assert first != mismatch.offsets(devices, 4)
    # the two muxes are separate instances, so they draw separate values
    assert first[0][1] != first[1][1]


def test_control_sets_and_reads_back_every_device():
    text = mismatch.control([("n.xa.nn", 1.5e-3), ("n.xb.np", -2e-3)])
    assert "alter @n.xa.nn[delvtrand] = 1.500000e-03" in text
    assert "alter @n.xb.np[delvtrand] = -2.000000e-03" in text
    assert "let delvt_1 = @n.xb.np[delvtrand]" in text


def test_check_accepts_the_values_it_set():
    shifts = [("n.xa.nn", 1.5e-3), ("n.xb.np", -2e-3)]
    mismatch.check("delvt_0 = 1.500000e-03\ndelvt_1 = -2.000000e-03\n", shifts, "seed1")


@pytest.mark.parametrize("log", [
    "delvt_0 = 1.500000e-03\ndelvt_1 = 2.000000e-03\n",
    "delvt_0 = 1.500000e-03\n",
    "delvt_0 = 1.500000e-03\ndelvt_1 = failed\n",
])
def test_check_fails_on_a_wrong_or_missing_value(log):
    with pytest.raises(spice.SimError):
        mismatch.check(log, [("n.xa.nn", 1.5e-3), ("n.xb.np", -2e-3)], "seed1")
