import sys

import pytest

from kazdel import rc

CONFIG = ('[library]\ncells = ["kazdel_delay"]\nlayout = "build/gds/{cell}.gds"\nparasitics = "c"\n'
          'extracted = "build/extraction/kazdel_delay.spice"\n\n[spice]\noptions = "x"\n')
LOG = "code0_delay_ps = 405.471\nfull_scale_ps = 354.084\nfirst_step_ps = 23.31\ndnl_lsb = 0.165996\n"
NETLIST_C = """* kazdel_delay, extracted by Magic
.subckt kazdel_delay in out line b0 b1 b2 b3 vdd vss
X0 line in vss vss sg13_lv_nmos w=4u l=0.13u
X1 vdd pullup vss rppd l=2u w=35.2u b=0
C0 line vss 1.5e-15
Rfloat0 net_0_1_08 0 1e15
.ends
.subckt kazdel_former in out vdd vss
R1 in out 1k
.ends
"""
NETLIST_RC = NETLIST_C.replace("C0 line vss 1.5e-15", "Rw0 line line__n1 2.2\nRw1 line__n1 line__n2 0.4\nrw2 in in__n1 5.3\nC0 line vss 1.5e-15")
EXTRACT_LOG = "Reading \"flat\".\nExtracting flat into flat.ext:\nexttospice finished.\n\nSCRIPT FINISHED\n"
HIGH_LOG = EXTRACT_LOG.replace("Reading", 'Extraction style is now "ngspice(hrhc)"\nThe current style is "ngspice(hrhc)".\nReading')


# CONFIGURATION AND FIGURES
def test_config_takes_resistance_from_the_extraction_source():
    assert rc.rc_config(CONFIG) == ('[library]\ncells = ["kazdel_delay"]\nlayout = "build/extraction/{cell}.gds"\n'
                                    'parasitics = "rc"\n\n[spice]\noptions = "x"\n')


def test_config_needs_exactly_one_of_each_key():
    for wrong in (CONFIG + 'parasitics = "c"\n', CONFIG.replace('"c"', '"rc"'),
                  CONFIG + 'layout = "build/gds/{cell}.gds"\n', CONFIG.replace("build/gds", "build/other"),
                  CONFIG.replace("extracted", "# extracted"), CONFIG + 'extracted = "x"\n'):
        with pytest.raises(ValueError):
            rc.rc_config(wrong)


def test_figures_from_log():
    assert rc.figures(LOG) == {"full_scale_ps": 354.084, "code0_delay_ps": 405.471, "dnl_lsb": 0.165996}


def test_missing_figure_fails():
    with pytest.raises(ValueError):
        rc.figures(LOG.replace("dnl_lsb", "dnl"))


# VIEW CHECKS
def test_resistors_counted_in_the_element_only():
    assert rc.wiring_resistors(NETLIST_C) == 0
    assert rc.wiring_resistors(NETLIST_RC) == 3


def test_resistance_suffixes():
    assert rc.ohms("2.2") == 2.2
    assert rc.ohms("1.5k") == 1500.0
    assert rc.ohms("3meg") == 3e6
    assert rc.ohms("1e15") == 1e15
    assert rc.ohms("20m") == pytest.approx(0.02, abs=1e-15)
    with pytest.raises(ValueError):
        rc.ohms("{rw}")


def test_netlist_without_the_element_fails():
    with pytest.raises(ValueError):
        rc.wiring_resistors(NETLIST_C.replace("kazdel_delay", "kazdel_other"))


def test_extraction_style_from_log():
    assert rc.extraction_style(EXTRACT_LOG) is None
    assert rc.extraction_style(HIGH_LOG) == "ngspice(hrhc)"


def test_unfinished_extraction_fails():
    with pytest.raises(ValueError):
        rc.extraction_style(HIGH_LOG.replace("SCRIPT FINISHED", "Error: no such cell"))


# RUNS WITH A STAND-IN COMMAND
def run_folder(path, corner, netlist, extract_log, resistance):
    spec = path / "spec" / "delay_block" / corner
    spec.mkdir(parents=True)
    (spec / "run.log").write_text(LOG)
    (spec / "cells.spice").write_text(netlist)
    extraction = path / "cells" / "kazdel_delay" / ("rc" if resistance else "")
    extraction.mkdir(parents=True, exist_ok=True)
    (extraction / "extract.log").write_text(extract_log)


def stand_in(tmp_path, template=None, status=0):
    """A command that copies a prepared run folder to --out, or writes nothing, and exits with status."""
    script = tmp_path / "stand_in.py"
    copy = f"shutil.copytree({str(template)!r}, out)" if template else "pass"
    script.write_text(f"import shutil, sys\nout = sys.argv[sys.argv.index('--out') + 1]\n{copy}\nsys.exit({status})\n")
    return (sys.executable, str(script))


def test_good_rc_run_gives_its_figures(tmp_path):
    run_folder(tmp_path / "template", "tt", NETLIST_RC, EXTRACT_LOG, True)
    figures = rc.simulate("x.toml", "tt", tmp_path / "out", True, command=stand_in(tmp_path, tmp_path / "template"))
    assert figures["full_scale_ps"] == 354.084


def test_failed_command_fails_despite_an_earlier_log(tmp_path):
    run_folder(tmp_path / "out", "tt", NETLIST_RC, EXTRACT_LOG, True)
    with pytest.raises(RuntimeError, match="exited with 1"):
        rc.simulate("x.toml", "tt", tmp_path / "out", True, command=stand_in(tmp_path, status=1))


def test_earlier_log_is_never_read(tmp_path):
    run_folder(tmp_path / "out", "tt", NETLIST_RC, EXTRACT_LOG, True)
    with pytest.raises(RuntimeError, match="left no log"):
        rc.simulate("x.toml", "tt", tmp_path / "out", True, command=stand_in(tmp_path))


def test_capacitance_only_run_fails_as_rc_view(tmp_path):
    run_folder(tmp_path / "template", "ss_cold", NETLIST_C, EXTRACT_LOG, True)
    with pytest.raises(RuntimeError, match="no wiring resistor"):
        rc.simulate("x.toml", "ss_cold", tmp_path / "out", True, command=stand_in(tmp_path, tmp_path / "template"))


def test_rc_run_fails_as_capacitance_only_view(tmp_path):
    run_folder(tmp_path / "template", "ss_cold", NETLIST_RC, EXTRACT_LOG, False)
    with pytest.raises(RuntimeError, match="3 resistors"):
        rc.simulate("x.toml", "ss_cold", tmp_path / "out", False, command=stand_in(tmp_path, tmp_path / "template"))


def test_high_style_must_be_the_one_extracted(tmp_path):
    run_folder(tmp_path / "typical", "ss_cold", NETLIST_RC, EXTRACT_LOG, True)
    run_folder(tmp_path / "high", "ss_cold", NETLIST_RC, HIGH_LOG, True)
    with pytest.raises(RuntimeError, match="style default"):
        rc.simulate("x.toml", "ss_cold", tmp_path / "out", True, rc.HIGH_STYLE, command=stand_in(tmp_path, tmp_path / "typical"))
    with pytest.raises(RuntimeError, match="not default"):
        rc.simulate("x.toml", "ss_cold", tmp_path / "out", True, command=stand_in(tmp_path, tmp_path / "high"))
    assert rc.simulate("x.toml", "ss_cold", tmp_path / "out", True, rc.HIGH_STYLE,
                       command=stand_in(tmp_path, tmp_path / "high"))["dnl_lsb"] == 0.165996


def test_missing_extraction_log_fails(tmp_path):
    run_folder(tmp_path / "template", "tt", NETLIST_RC, EXTRACT_LOG, True)
    (tmp_path / "template" / "cells" / "kazdel_delay" / "rc" / "extract.log").unlink()
    with pytest.raises(RuntimeError, match="no extraction log"):
        rc.simulate("x.toml", "tt", tmp_path / "out", True, command=stand_in(tmp_path, tmp_path / "template"))


# STYLE KIT
def test_style_kit_links_the_kit_and_selects_the_style(tmp_path):
    magic = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "magic"
    magic.mkdir(parents=True)
    (magic / "ihp-sg13g2.magicrc").write_text("tech load x\n")
    (magic / "ihp-sg13g2.tech").write_text("tech\n")
    (tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice").mkdir()
    (tmp_path / "pdk" / "ihp-sg13g2" / "libs.ref").mkdir()
    kit = rc.style_kit(tmp_path / "pdk", tmp_path / "kit", "ngspice(hrhc)")
    copy = kit / "ihp-sg13g2" / "libs.tech" / "magic"
    assert (copy / "ihp-sg13g2.tech").resolve() == (magic / "ihp-sg13g2.tech").resolve()
    assert (kit / "ihp-sg13g2" / "libs.tech" / "ngspice").is_symlink()
    assert (kit / "ihp-sg13g2" / "libs.ref").is_symlink()
    assert not (copy / "ihp-sg13g2.magicrc").is_symlink()
    assert (copy / "ihp-sg13g2.magicrc").read_text().splitlines() == [
        f"source {(magic / 'ihp-sg13g2.magicrc').resolve()}", "extract style ngspice(hrhc)"]
    assert (magic / "ihp-sg13g2.magicrc").read_text() == "tech load x\n"


def test_style_kit_needs_the_start_up_file(tmp_path):
    (tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "magic").mkdir(parents=True)
    with pytest.raises(FileNotFoundError):
        rc.style_kit(tmp_path / "pdk", tmp_path / "kit", "ngspice(hrhc)")


# LIMITS
def test_full_scale_and_dnl_limits_both_ways():
    c = {"full_scale_ps": 100.0, "code0_delay_ps": 400.0, "dnl_lsb": 0.10}
    assert rc.compare({**c, "full_scale_ps": 104.9, "dnl_lsb": 0.149}, c) == []
    assert rc.compare({**c, "full_scale_ps": 95.1, "dnl_lsb": 0.051}, c) == []
    assert rc.compare({**c, "full_scale_ps": 106.0}, c) == ["full scale +6.0 percent"]
    assert rc.compare({**c, "full_scale_ps": 94.0}, c) == ["full scale -6.0 percent"]
    assert rc.compare({**c, "dnl_lsb": 0.20}, c) == ["DNL +0.100 LSB"]
    assert rc.compare({**c, "dnl_lsb": 0.04}, c) == ["DNL -0.060 LSB"]


def test_table_names_each_miss_and_its_corner():
    c = {"full_scale_ps": 100.0, "code0_delay_ps": 400.0, "dnl_lsb": 0.1}
    for first, second in (("tt", "ss_cold"), ("ss_cold", "tt")):
        results = {first: {"C": c, "RC": {**c, "full_scale_ps": 103.0}},
                   second: {"C": c, "RC": {**c, "full_scale_ps": 94.0}, "RC high": {**c, "dnl_lsb": 0.2}}}
        text, misses = rc.table(results)
        assert misses == [f"{second} RC: full scale -6.0 percent", f"{second} RC high: DNL +0.100 LSB"]
        assert f"| {first} | RC | 103.0 | 400.0 | 0.100 | 1.030 | +0.000 |" in text
        assert f"| {second} | RC high | 100.0 | 400.0 | 0.200 | 1.000 | +0.100 |" in text
