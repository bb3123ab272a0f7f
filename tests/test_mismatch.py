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


TRIAL_BODY = """vsup vdd 0 {vdd}
xdco dco_en c0 f0 dco_clk tap_fine tap_return vdd 0 dco
xrep rep_en r0 rep_clk vdd 0 dco_replica
.tran 2p 3n uic
.control
run
wrdata early.txt v(early)
.endc"""

PERIOD_BODY = """vsup vdd 0 {vdd}
xdco dco_en c0 f0 dco_clk tap_fine tap_return vdd 0 dco
xcell1 dco_clk nsel0 mod2_b div_rst rst_b a1 mod1_b vdd 0 mmd_cell
.tran 2p 3n
.control
run
wrdata clock.txt v(dco_clk)
.endc"""

TRIAL_DEVICES = [("n.xdco.xcell0.nn", 6.0, 40e-9), ("n.xdco.xcell0.np", 6.0, 40e-9), ("n.xrep.xcell0.nn", 6.0, 40e-9),
                 ("n.xmmd.xcell1.nab_n", 2.0, 20e-9)]
PERIOD_DEVICES = [("n.xdco.xcell0.np", 6.0, 40e-9), ("n.xdco.xcell0.nn", 6.0, 40e-9), ("n.xcell1.nab_n", 2.0, 20e-9)]


def test_offset_follows_the_name_not_the_list():
    trial = dict(mismatch.SeedOffsets(5, TRIAL_DEVICES).shifts(TRIAL_BODY))
    period = dict(mismatch.SeedOffsets(5, PERIOD_DEVICES).shifts(PERIOD_BODY))
    for name in ("n.xdco.xcell0.nn", "n.xdco.xcell0.np"):
        assert trial[name] == period[name]
    assert trial["n.xdco.xcell0.nn"] != trial["n.xdco.xcell0.np"]
    other = dict(mismatch.SeedOffsets(6, TRIAL_DEVICES).shifts(TRIAL_BODY))
    assert all(other[name] != trial[name] for name in trial)


def test_offset_of_a_stand_in_is_that_of_the_device_it_stands_for():
    aliases = {"xcell1": "xmmd.xcell1"}
    period = dict(mismatch.SeedOffsets(5, PERIOD_DEVICES, aliases).shifts(PERIOD_BODY))
    assert period["n.xcell1.nab_n"] == mismatch.offset("n.xmmd.xcell1.nab_n", 2.0, 20e-9, 5)
    assert period["n.xcell1.nab_n"] != mismatch.offset("n.xcell1.nab_n", 2.0, 20e-9, 5)


def test_offset_sigma_by_fins_and_length():
    name = "n.xdco.xcell0.nn"
    unit = mismatch.offset(name, 1.0, 20e-9, 9)
    assert mismatch.offset(name, 4.0, 40e-9, 9) == pytest.approx(unit / np.sqrt(8), rel=1e-12)
    assert mismatch.offset(name, 2.0, 10e-9, 9) == pytest.approx(unit, rel=1e-12)
    assert mismatch.offset(name, 1.0, 20e-9, 9, sigma=0.030) == pytest.approx(2 * unit, rel=1e-12)
    draws = np.array([mismatch.offset(f"n.xdco.x{index}.nn", 1.0, 20e-9, 9) for index in range(4000)])
    assert draws.std() == pytest.approx(0.015, rel=0.05)
    wide = np.array([mismatch.offset(f"n.xdco.x{index}.nn", 6.0, 40e-9, 9) for index in range(4000)])
    assert wide.std() == pytest.approx(0.015 / np.sqrt(12), rel=0.05)


def test_seeded_deck_sets_every_device_before_the_run():
    seeded = mismatch.SeedOffsets(5, TRIAL_DEVICES)
    body, verify = seeded(TRIAL_BODY)
    control = body[body.index(".control"):]
    assert control.index("alter @n.xdco.xcell0.nn[delvtrand]") < control.index("\nrun\n")
    assert "alter @n.xrep.xcell0.nn[delvtrand]" in control
    # the divider is not in this deck, so it gets no line
    assert "xmmd" not in control
    shifts = seeded.shifts(TRIAL_BODY)
    log = "".join(f"delvt_{index} = {shift:.6e}\n" for index, (_, shift) in enumerate(shifts))
    verify(log, "pass1_10")
    with pytest.raises(spice.SimError):
        verify(log.replace("delvt_2", "delvt_9"), "pass1_10")
    with pytest.raises(spice.SimError):
        verify("", "pass1_10")


@pytest.mark.parametrize("body", [
    TRIAL_BODY.replace("xrep", "xspine"),
    TRIAL_BODY.replace(".control\nrun", "run"),
    TRIAL_BODY + "\n.control\nprint v(early)\n.endc",
    TRIAL_BODY + "\nnload early 0 0 0 nmos_lvt nfin=1 l=20n",
])
def test_seeded_deck_fails_where_a_device_has_no_offset_or_no_place(body):
    with pytest.raises(spice.SimError):
        mismatch.SeedOffsets(5, TRIAL_DEVICES)(body)


def test_seed_offsets_refuse_one_device_listed_with_two_sizes():
    with pytest.raises(spice.SimError):
        mismatch.SeedOffsets(5, TRIAL_DEVICES + [("n.xdco.xcell0.nn", 4.0, 40e-9)])
