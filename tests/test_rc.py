import pytest

from kazdel import rc

CONFIG = '[library]\ncells = ["kazdel_delay"]\nparasitics = "c"\n\n[spice]\noptions = "x"\n'
LOG = "code0_delay_ps = 405.471\nfull_scale_ps = 354.084\nfirst_step_ps = 23.31\ndnl_lsb = 0.165996\n"


def test_config_takes_resistance():
    assert rc.rc_config(CONFIG) == CONFIG.replace('"c"', '"rc"')


def test_config_needs_exactly_one_key():
    with pytest.raises(ValueError):
        rc.rc_config(CONFIG + 'parasitics = "c"\n')
    with pytest.raises(ValueError):
        rc.rc_config(CONFIG.replace('"c"', '"rc"'))


def test_figures_from_log():
    assert rc.figures(LOG) == {"full_scale_ps": 354.084, "code0_delay_ps": 405.471, "dnl_lsb": 0.165996}


def test_missing_figure_fails():
    with pytest.raises(ValueError):
        rc.figures(LOG.replace("dnl_lsb", "dnl"))


def test_ratio_and_worst_corner():
    c = {"full_scale_ps": 100.0, "code0_delay_ps": 400.0, "dnl_lsb": 0.1}
    text, worst = rc.table({"tt": ({**c, "full_scale_ps": 103.0}, c), "ss_cold": ({**c, "full_scale_ps": 94.0}, c)})
    assert worst == pytest.approx(0.06)
    assert "| tt | RC | 103.0 | 400.0 | 0.100 | 1.030 |" in text
