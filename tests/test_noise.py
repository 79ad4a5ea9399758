import math
import shutil
import subprocess

import pytest

from kazdel import netlist, noise
from kazdel.waveform import MeasurementError

CASES = __import__("pathlib").Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23

SUMMARY = """\
onoise_total = 5.0e-04
onoise_total_n.xdut.xn1.nsg13_lv_nmos = 9.9e-03
onoise_total_n.xdut.xn1.nsg13_lv_nmos_idid = 3.0e-04
onoise_total_n.xdut.xn1.nsg13_lv_nmos_flicker = 0.0
onoise_total_n.xdut.xr1.nr1 = 8.0e-03
onoise_total_n.xdut.xr1.nr1_body thermal noise = 4.0e-04
onoise_total_rload = 0.0
onoise_total_rload_thermal = 0.0
"""


def test_summary_keeps_leaves_and_adds_to_total():
    total, leaves = noise.read_summary(SUMMARY.split("\n"))
    assert total == 5e-4
    devices = noise.by_device(leaves)
    assert devices["xdut.xn1"] == pytest.approx(3e-4)
    assert devices["xdut.xr1"] == pytest.approx(4e-4)
    assert "rload" in devices


def test_own_noise_subtracts_upstream_power():
    total, leaves = noise.read_summary(SUMMARY.split("\n"))
    devices = noise.by_device(leaves)
    assert noise.own_noise(total, devices, {"xdut.xn1"}) == pytest.approx(4e-4)
    assert noise.own_noise(total, devices, {"xdut.xr1"}) == pytest.approx(3e-4)
    assert noise.own_noise(total, devices, set()) == pytest.approx(5e-4)


def test_summary_that_does_not_add_up_fails():
    with pytest.raises(MeasurementError):
        noise.read_summary(SUMMARY.replace("5.0e-04", "9.0e-04").split("\n"))


@pytest.mark.parametrize("text", ["", "onoise_total_x = 1e-4\n", "onoise_total = abc\n", "onoise_total = nan\n"])
def test_missing_or_garbled_summary_fails(text):
    with pytest.raises(MeasurementError):
        noise.read_summary(text.split("\n"))


def test_jitter_and_sum():
    assert noise.jitter(64e-6, 1e9) == pytest.approx(64e-15, rel=1e-6, abs=0)
    assert noise.jitter(64e-6, -1e9) == pytest.approx(64e-15, rel=1e-6, abs=0)
    assert noise.root_sum_square([3e-15, 4e-15]) == pytest.approx(5e-15, rel=1e-6, abs=0)
    with pytest.raises(MeasurementError):
        noise.jitter(64e-6, 0)
    with pytest.raises(MeasurementError):
        noise.root_sum_square([])


def test_ngspice_rc_noise_is_kt_over_c():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH, so the known-answer noise run cannot be made")
    result = subprocess.run(["ngspice", "-b", "rc_noise.sp"], cwd=CASES, capture_output=True, text=True)
    total, leaves = noise.read_summary(result.stdout.split("\n"))
    expected = math.sqrt(BOLTZMANN * 300.15 / 1e-12)
    assert total == pytest.approx(expected, rel=0.01)
    devices = noise.by_device(leaves)
    assert devices["r1"] == pytest.approx(expected / math.sqrt(2), rel=0.01)
    # a 1 V/ns slew at this noise is 64 fs
    assert noise.jitter(total, 1e9) == pytest.approx(64.4e-15, rel=0.01, abs=0)


def test_channel_groups_and_upstream():
    text = (CASES / "two_inverters.spice").read_text()
    devices = netlist.flatten(netlist.parse(text))
    paths = {path for path, _, _ in devices}
    assert {"xdut.xp1", "xdut.xn1", "xdut.xr1", "xdut.xc1", "xdut.xp2", "xdut.xn2", "rin", "rload", "vdd", "vin"} <= paths
    boundary = {"0"} | {net for _, model, nets in devices if model == "v" for net in nets}
    find = netlist.channel_groups(devices, boundary)
    assert find("xdut.tail") == find("xdut.mid")
    assert find("xdut.mid") != find("out")
    first = netlist.devices_on(devices, find, ["in", "xdut.mid"], boundary)
    assert first == {"rin", "xdut.xp1", "xdut.xn1", "xdut.xr1"}
    second = netlist.devices_on(devices, find, ["out"], boundary)
    assert second == {"xdut.xp2", "xdut.xn2", "rload"}


def test_upstream_on_extracted_netlist():
    # flat, finger by finger, with coupling capacitors and a floating net as signoff extract writes them
    text = (CASES / "two_inverters_extracted.spice").read_text()
    devices = netlist.flatten(netlist.parse(text))
    boundary = {"0"} | {net for _, model, nets in devices if model == "v" for net in nets}
    find = netlist.channel_groups(devices, boundary)
    assert find("xdut.x1_tail") == find("xdut.mid")
    first = netlist.devices_on(devices, find, ["in", "xdut.mid"], boundary)
    assert first == {"rin", "xdut.x0", "xdut.x1", "xdut.x2", "xdut.x3"}
    second = netlist.devices_on(devices, find, ["out"], boundary)
    assert second == {"xdut.x6", "xdut.x7", "rload"}


def test_hold_cuts_drivers_not_gates():
    text = (CASES / "two_inverters.spice").read_text()
    held = netlist.hold_net(text, "pair", "mid", 0)
    assert "vhold_mid mid vss 0" in held
    devices = dict((path, nets) for path, _, nets in netlist.flatten(netlist.parse(held)))
    assert devices["xdut.xp1"][0] == "xdut.mid_cut"
    assert devices["xdut.xp2"][1] == "xdut.mid"
    with pytest.raises(MeasurementError):
        netlist.hold_net(text, "nocell", "mid", 0)
    with pytest.raises(MeasurementError):
        netlist.hold_net(text, "pair", "nowhere", 0)


def test_unknown_device_kind_fails():
    text = ".subckt odd a b\nxq a b 0 npn13g2\n.ends odd\nxdut n1 n2 odd\n"
    devices = netlist.flatten(netlist.parse(text))
    with pytest.raises(MeasurementError):
        netlist.channel_groups(devices, {"0"})
