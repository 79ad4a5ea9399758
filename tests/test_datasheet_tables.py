import hashlib
import importlib.util
import os
import subprocess
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("datasheet_tables", ROOT / "doc" / "datasheet_tables.py")
tables = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tables)

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 85

[[spec]]
name = "full_scale"
figure = "codes.full_scale_ps"
min = 80
max = 240
unit = "ps"
about = "code 15 less code 0"

[[spec]]
name = "model_full_scale"
figure = "model.full_scale_error_pct"
max = 5
unit = "%"
"""


def project(monkeypatch, tmp_path, values, extracted=True):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "kazdel.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n')
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True, exist_ok=True)
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    for corner in ("tt", "ss"):
        folder = run / "spec" / "codes" / corner
        folder.mkdir(parents=True, exist_ok=True)
        mark = tables.EXTRACTED_MARK if extracted else "kazdel_delay"
        (folder / "cells.spice").write_text(f"* The cells of bench codes\n* {mark}\n")
    monkeypatch.setattr(tables, "RUNS", {"kazdel": run})
    monkeypatch.setattr(tables, "CONFIGS", {"kazdel": tmp_path / "kazdel.toml"})


def rows(lines):
    """The list-table's rows as lists of cells."""
    table, current = [], None
    for line in lines:
        if line.startswith("   * - "):
            current = [line[7:]]
            table.append(current)
        elif line.startswith("     - "):
            current.append(line[7:])
    return table


def test_worst_is_the_least_margin_in_both_orders(monkeypatch, tmp_path):
    for values in ("full_scale,tt,100,ps,schematic\nfull_scale,ss,230,ps,schematic\n",
                   "full_scale,ss,230,ps,schematic\nfull_scale,tt,100,ps,schematic\n"):
        project(monkeypatch, tmp_path, values)
        table = rows(tables.specification_table(["kazdel"])[0])
        assert table[1][2:8] == ["100", "230", "230", "ss", "10 ps (4 percent)", "extracted element, schematic neighbours"]


def test_a_missed_limit_reads_as_missed(monkeypatch, tmp_path):
    project(monkeypatch, tmp_path, "full_scale,tt,70,ps,schematic\nfull_scale,ss,200,ps,schematic\n")
    table = rows(tables.specification_table(["kazdel"])[0])
    assert table[1][4:7] == ["70", "tt", "missed by 10 ps"]


def test_missing_figures_are_not_run_and_never_zero(monkeypatch, tmp_path):
    project(monkeypatch, tmp_path, "full_scale,tt,100,ps,schematic\n")
    table = rows(tables.specification_table(["kazdel"])[0])
    assert table[1][3] == tables.MISSING
    model = table[2]
    assert model[2:] == [tables.MISSING] * 5 + ["model against the extracted element"]
    assert "0" not in model[2:]


def test_schematic_runs_are_not_called_extracted(monkeypatch, tmp_path):
    project(monkeypatch, tmp_path, "full_scale,tt,100,ps,schematic\nfull_scale,ss,200,ps,schematic\n", extracted=False)
    assert rows(tables.specification_table(["kazdel"])[0])[1][-1] == "schematic"


def test_garbled_or_missing_values_fail(monkeypatch, tmp_path):
    project(monkeypatch, tmp_path, "full_scale,tt,abc,ps,schematic\n")
    with pytest.raises(tables.RunError):
        tables.specification_table(["kazdel"])
    project(monkeypatch, tmp_path, "")
    (tmp_path / "run" / "spec" / "values.csv").unlink()
    with pytest.raises(tables.RunError):
        tables.specification_table(["kazdel"])


def test_net_wiring_counts_both_ends(tmp_path):
    netlist = tmp_path / "element.spice"
    netlist.write_text("* extracted\nC0 line vss 1e-15\nC1 line in 2.5f\nM1 a b c d nmos\n")
    totals = tables.net_wiring(netlist)
    assert totals["line"] == pytest.approx(3.5)
    assert totals["in"] == pytest.approx(2.5) and totals["vss"] == pytest.approx(1.0)
    netlist.write_text("C0 line vss 1.0q\n")
    with pytest.raises(tables.RunError):
        tables.net_wiring(netlist)


@pytest.mark.parametrize("value, text", [(100, "20 ps (25 percent)"), (200, "40 ps (17 percent)"), (70, "missed by 10 ps")])
def test_margin_percent_is_of_the_nearer_limit(value, text):
    row = {"min": 80, "max": 240, "unit": "ps"}
    assert tables.margin_text(row, value) == text
    assert tables.margin_text({"max": 0, "unit": "steps"}, 0) == "0 steps"


def test_readme_tables_split_locked_and_own_rows(monkeypatch, tmp_path):
    project(monkeypatch, tmp_path, "full_scale,tt,100,ps,schematic\nfull_scale,ss,230,ps,schematic\n"
            "timing_edges,tt,16,edges,schematic\ntiming_edges,ss,15,edges,schematic\n")
    (tmp_path / "kazdel.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n'
                                          '[[spec]]\nname = "timing_edges"\nfigure = "timing.good_edges"\nmin = 16\nunit = "edges"\n')
    locked = tables.readme_table("kazdel", "locked")
    assert locked[0] == "| Row | Limit | tt | ss | Worst | At | Margin |"
    assert locked[2] == "| Code 15 less code 0 (`full_scale`) | 80 to 240 ps | 100 | 230 | 230 | ss | 10 ps (4 percent) |"
    assert not any("timing_edges" in line for line in locked)
    timing = tables.readme_table("kazdel", "own", tables.timing_row)
    assert timing[2] == "| `timing_edges` | at least 16 edges | 16 | 15 | 15 | ss | missed by 1 edges |"
    with pytest.raises(tables.RunError):
        tables.readme_table("kazdel", "own", lambda row: not tables.timing_row(row))


def test_readme_blocks_are_replaced_once_and_markers_checked():
    text = "head\n<!-- begin results -->\nold\n<!-- end results -->\ntail\n"
    out = tables.replace_blocks(text, {"results": ["| a |"]}, "README")
    assert out == "head\n<!-- begin results -->\n| a |\n<!-- end results -->\ntail\n"
    assert tables.replace_blocks(out, {"results": ["| a |"]}, "README") == out
    for broken in ("head\n", text + text, "<!-- end results -->\n<!-- begin results -->\n"):
        with pytest.raises(tables.RunError):
            tables.replace_blocks(broken, {"results": ["| a |"]}, "README")


# COMMIT CHECK
def git(folder, *arguments):
    subprocess.run(["git", "-c", "user.name=tables test", "-c", "user.email=tables@test", *arguments], cwd=folder,
                   check=True, capture_output=True)


def committed_project(monkeypatch, tmp_path):
    """A repository with one recorded input and one measurement file, and a run made after its commit."""
    monkeypatch.chdir(tmp_path)
    for path, text in {"Makefile": "all:\n", "cells/kazdel_delay.spice": "* cell\n", "kazdel/post.py": "SCALE = 1e12\n",
                       "doc/notes.rst": "Notes\n"}.items():
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text(text)
    git(tmp_path, "init", "-q")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-qm", "first")
    past = time.time() - 100
    for path in tmp_path.rglob("*"):
        if ".git" not in path.parts:
            os.utime(path, (past, past))
    run = tmp_path / "build" / "signoff" / "kazdel"
    run.mkdir(parents=True)
    (run / ".signoff").write_text("")
    os.utime(run / ".signoff", (past + 50, past + 50))
    monkeypatch.setattr(tables, "RUNS", {"kazdel": run})
    digest = hashlib.sha256(b"* cell\n").hexdigest()
    return {"kazdel": {"inputs": {"cells/kazdel_delay.spice": digest, "build/gds/kazdel_delay.gds": "0" * 64}}}


def test_commit_check_passes_an_unchanged_tree(monkeypatch, tmp_path):
    reports = committed_project(monkeypatch, tmp_path)
    (tmp_path / "doc" / "notes.rst").write_text("Notes, changed after the run\n")
    assert len(tables.check_commit("HEAD", reports)) == 7


@pytest.mark.parametrize("change", ["edited", "committed", "untracked", "touched"])
def test_commit_check_fails_on_a_moved_measurement(monkeypatch, tmp_path, change):
    reports = committed_project(monkeypatch, tmp_path)
    post = tmp_path / "kazdel" / "post.py"
    if change == "edited":
        post.write_text("SCALE = 1e9\n")
    elif change == "committed":
        post.write_text("SCALE = 1e9\n")
        git(tmp_path, "commit", "-qam", "second")
    elif change == "untracked":
        (tmp_path / "kazdel" / "extra.py").write_text("")
        os.utime(tmp_path / "kazdel" / "extra.py", (0, 0))
    else:
        post.touch()
    with pytest.raises(tables.RunError, match="post.py|extra.py"):
        tables.check_commit("HEAD", reports)
    if change == "committed":
        with pytest.raises(tables.RunError, match="post.py"):
            tables.check_commit("HEAD~1", reports)


def test_commit_check_takes_the_pending_list_but_not_a_configuration(monkeypatch, tmp_path):
    reports = committed_project(monkeypatch, tmp_path)
    (tmp_path / "signoff").mkdir()
    for name in ("pending", "kazdel.toml"):
        (tmp_path / "signoff" / name).write_text("first\n")
        os.utime(tmp_path / "signoff" / name, (0, 0))
    git(tmp_path, "add", "signoff")
    git(tmp_path, "commit", "-qm", "second")
    (tmp_path / "signoff" / "pending").write_text("first\nrow  a reason\n")
    assert len(tables.check_commit("HEAD", reports)) == 7
    (tmp_path / "signoff" / "kazdel.toml").write_text("changed\n")
    with pytest.raises(tables.RunError, match="kazdel.toml"):
        tables.check_commit("HEAD", reports)


def test_commit_check_fails_on_a_changed_input(monkeypatch, tmp_path):
    reports = committed_project(monkeypatch, tmp_path)
    reports["kazdel"]["inputs"]["cells/kazdel_delay.spice"] = "0" * 64
    with pytest.raises(tables.RunError, match="differs from commit"):
        tables.check_commit("HEAD", reports)


def test_commit_check_fails_on_an_empty_run(monkeypatch, tmp_path):
    reports = committed_project(monkeypatch, tmp_path)
    (tables.RUNS["kazdel"] / ".signoff").unlink()
    with pytest.raises(tables.RunError, match="holds no file"):
        tables.check_commit("HEAD", reports)
