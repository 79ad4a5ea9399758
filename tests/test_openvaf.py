import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from kazdel import spice
from kazdel.waveform import MeasurementError, column, crossings, read_table
from verilog_a import compile_module

MODULE = Path(__file__).parent / "cases" / "rc_delay.va"
LEVEL = 1.0
START = 0.2e-9


def step_response(folder, osdi, resistance, capacitance):
    """Input and output of the compiled RC under a 1 ps step from an ideal source, over ten time constants."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH, so the Verilog-A path cannot be tested")
    tau = resistance * capacitance
    circuit = "\n".join([f"vin in 0 pulse(0 {LEVEL:g} {START:g} 1p 1p 1 2)", "n1 in out 0 rc",
                         f".model rc rc_delay r={resistance:g} c={capacitance:g}"])
    # The library is loaded with pre_osdi, because a plain osdi command runs after the netlist is parsed
    # and the model is then undefined.
    control = [f"pre_osdi {osdi.name}", "set num_threads=1", f"tran {tau / 1000:g} {START + 10 * tau:g} 0 {tau / 1000:g}",
               "set wr_singlescale", "set wr_vecnames", "set numdgt=12", "wrdata step.txt v(in) v(out)"]
    spice.run(folder, "step", "rc_delay step response", circuit, "\n".join(control))
    table = read_table(folder / "step.txt")
    return column(table, "time"), column(table, "v(in)"), column(table, "v(out)")


def crossing(time, value, share):
    found = crossings(time, value, share * LEVEL, rising=True)
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} rising crossings of {share:.0%}, not one")
    return found[0]


# STEP RESPONSE AGAINST THE ANALYTIC RC
# The two products differ by a factor of 2.5 and every value differs from the module's default. A swapped pair, a
# halved value or a parameter that never reaches the model then moves a figure far past 1 percent.
@pytest.mark.parametrize("resistance, capacitance", [(2e3, 0.5e-12), (250.0, 10e-12)])
def test_compiled_rc_has_analytic_delay_and_rise(tmp_path, resistance, capacitance):
    osdi = compile_module(MODULE, tmp_path)
    time, vin, vout = step_response(tmp_path, osdi, resistance, capacitance)
    tau = resistance * capacitance
    delay = crossing(time, vout, 0.5) - crossing(time, vin, 0.5)
    rise = crossing(time, vout, 0.9) - crossing(time, vout, 0.1)
    assert delay == pytest.approx(tau * math.log(2), rel=0.01, abs=0)
    assert rise == pytest.approx(tau * math.log(9), rel=0.01, abs=0)
    assert vout[-1] == pytest.approx(LEVEL * (1 - math.exp(-10)), rel=0.01)
    assert np.all(np.diff(vout) >= -1e-9)


# COMPILE FAILURE
def test_module_without_a_semicolon_fails_to_compile(tmp_path):
    text = MODULE.read_text()
    garbled = text.replace("V(in, out) / r;", "V(in, out) / r", 1)
    assert garbled != text
    source = tmp_path / "rc_delay.va"
    source.write_text(garbled)
    with pytest.raises(MeasurementError, match="expected ';'"):
        compile_module(source, tmp_path)
    assert not (tmp_path / "rc_delay.osdi").exists()
