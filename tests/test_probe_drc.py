"""Template DRC probe tests"""

import os
import shutil
import subprocess
import sys
import textwrap

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "template"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import probe_drc as pd  # noqa: E402
import wovix_template as wt  # noqa: E402


# Write a .lyrdb as the kit deck does: plain category names, quoted references.
def write_lyrdb(path, declared, markers, quote="'"):
    cats = "".join(
        "  <category>\n   <name>%s</name>\n   <description>%s</description>\n"
        "   <categories>\n   </categories>\n  </category>\n" % (c, c) for c in declared)
    items = "".join(
        " <item>\n   <tags />\n   <category>%s%s%s</category>\n   <cell>probe</cell>\n"
        "   <visited>false</visited>\n   <multiplicity>1</multiplicity>\n"
        "   <values>\n    <value>polygon: (0,0;0,1;1,1;1,0)</value>\n   </values>\n"
        "  </item>\n" % (quote, m, quote) for m in markers)
    path.write_text(
        "<?xml version='1.0' encoding='utf-8'?>\n<report-database>\n"
        " <description>Main DRC Run Report at</description>\n <original-file />\n"
        " <generator>drc</generator>\n <top-cell>probe</top-cell>\n <tags>\n </tags>\n"
        " <categories>\n%s </categories>\n <cells>\n </cells>\n <items>\n%s </items>\n"
        "</report-database>\n" % (cats, items), encoding="utf-8")
    return path


RULES = ["NW.c", "NW.d", "pSD.j", "LU.a"]


def evaluate(kind, rules, path):
    declared, counts = pd.read_lyrdb(path)
    return pd.judge(kind, rules, declared, counts), counts


def test_past_probe_with_expected_rule_is_met(tmp_path):
    rdb = write_lyrdb(tmp_path / "a.lyrdb", RULES, ["NW.c", "LU.a"])
    met, counts = evaluate("past", ["NW.c"], rdb)
    assert met
    assert counts == {"NW.c": 1, "LU.a": 1}


def test_past_probe_with_other_rule_is_not_met(tmp_path):
    rdb = write_lyrdb(tmp_path / "a.lyrdb", RULES, ["NW.d", "LU.a", "LU.a"])
    met, counts = evaluate("past", ["NW.c"], rdb)
    assert not met
    assert counts == {"NW.d": 1, "LU.a": 2}


def test_empty_report_at_value_is_met(tmp_path):
    rdb = write_lyrdb(tmp_path / "a.lyrdb", RULES, [])
    assert evaluate("at", ["NW.c"], rdb) == (True, {})


def test_empty_report_past_value_is_not_met(tmp_path):
    rdb = write_lyrdb(tmp_path / "a.lyrdb", RULES, [])
    assert evaluate("past", ["NW.c"], rdb) == (False, {})


def test_at_value_with_rule_in_question_is_not_met(tmp_path):
    rdb = write_lyrdb(tmp_path / "a.lyrdb", RULES, ["pSD.j"])
    assert evaluate("at", ["pSD.j"], rdb)[0] is False


def test_at_value_with_other_rule_only_is_met(tmp_path):
    rdb = write_lyrdb(tmp_path / "a.lyrdb", RULES, ["LU.a"])
    assert evaluate("at", ["NW.c"], rdb) == (True, {"LU.a": 1})


def test_any_of_several_rules(tmp_path):
    rdb = write_lyrdb(tmp_path / "a.lyrdb", RULES, ["LU.a"])
    with pytest.raises(pd.ReportError, match="LU.b"):
        evaluate("past", ["LU.a", "LU.b"], rdb)
    rdb = write_lyrdb(tmp_path / "b.lyrdb", RULES + ["LU.b"], ["LU.a"])
    assert evaluate("past", ["LU.a", "LU.b"], rdb)[0] is True
    assert evaluate("at", ["LU.a", "LU.b"], rdb)[0] is False


def test_missing_report_is_an_error(tmp_path):
    with pytest.raises(pd.ReportError, match="no readable report"):
        evaluate("at", ["NW.c"], tmp_path / "none.lyrdb")


@pytest.mark.parametrize("text, message", [
    ("", "no readable report"),
    ("not xml at all", "no readable report"),
    ("<?xml version='1.0'?>\n<report-database>\n <categories>\n", "no readable report"),
    ("<?xml version='1.0'?>\n<layout/>\n", "not a marker database"),
    ("<?xml version='1.0'?>\n<report-database><items/></report-database>\n", "not a marker database"),
])
def test_garbled_report_is_an_error(tmp_path, text, message):
    rdb = tmp_path / "bad.lyrdb"
    rdb.write_text(text, encoding="utf-8")
    with pytest.raises(pd.ReportError, match=message):
        evaluate("at", ["NW.c"], rdb)


def test_marker_of_undeclared_rule_is_an_error(tmp_path):
    rdb = write_lyrdb(tmp_path / "a.lyrdb", ["NW.d"], ["NW.c"])
    with pytest.raises(pd.ReportError, match="does not declare"):
        pd.read_lyrdb(rdb)


def test_rule_not_checked_is_an_error_not_a_pass(tmp_path):
    rdb = write_lyrdb(tmp_path / "a.lyrdb", ["M1.b"], [])
    with pytest.raises(pd.ReportError, match="not checked"):
        evaluate("at", ["NW.c"], rdb)


def test_category_references(tmp_path):
    rdb = write_lyrdb(tmp_path / "a.lyrdb", ["NW.c", "Act"], ["'NW.c'", "Act"], quote="")
    assert pd.read_lyrdb(rdb)[1] == {"NW.c": 1, "Act": 1}


# A nested or broken reference is never counted under a rule it might mean.
@pytest.mark.parametrize("ref", ["'NW.c", "'a.b'.c", "", "'"])
def test_unreadable_category_reference_is_an_error(tmp_path, ref):
    rdb = write_lyrdb(tmp_path / "a.lyrdb", ["NW.c", "a.b", "c"], [ref], quote="")
    with pytest.raises(pd.ReportError, match="does not declare"):
        pd.read_lyrdb(rdb)


def test_expectation_kind_is_checked():
    with pytest.raises(KeyError):
        pd.judge("near", ["NW.c"], {"NW.c"}, {})


def test_format_counts():
    assert pd.format_counts({}) == "none"
    assert pd.format_counts({"pSD.c": 1, "LU.a": 2}) == "LU.a 2, pSD.c 1"


# Write a report with KLayout's own rdb module; argv[1] is the .lyrdb.
KLAYOUT_RDB = textwrap.dedent("""\
    import sys
    import klayout.db as db
    import klayout.rdb as rdb
    report = rdb.ReportDatabase("probe")
    cell = report.create_cell("probe")
    for name in ("NW.c", "pSD.j"):
        report.create_category(name)
    category = report.category_by_path("'NW.c'")
    item = report.create_item(cell.rdb_id(), category.rdb_id())
    item.add_value(db.DBox(0, 0, 1, 1))
    report.save(sys.argv[1])
""")


# The unit tests' python3 may lack klayout; $PYTHON_EXE has it.
def test_report_written_by_klayout_rdb(tmp_path):
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    assert shutil.which(python), f"PYTHON_EXE {python} is missing"
    path = tmp_path / "k.lyrdb"
    proc = subprocess.run([python, "-c", KLAYOUT_RDB, str(path)], capture_output=True,
                          text=True, timeout=60)
    assert proc.returncode == 0, proc.stderr
    declared, counts = pd.read_lyrdb(path)
    assert {"NW.c", "pSD.j"} <= declared
    assert counts == {"NW.c": 1}


# A stand-in for the kit's run_drc.py: behaviour chosen by FAKE_MODE.
FAKE_RUN_DRC = textwrap.dedent("""\
    import os, sys
    args = dict(a[2:].split("=", 1) for a in sys.argv[1:] if "=" in a)
    run_dir = args["run_dir"]
    os.makedirs(run_dir, exist_ok=True)
    stem = os.path.splitext(os.path.basename(args["path"]))[0]
    report = os.path.join(run_dir, "%s_%s_full.lyrdb" % (stem, args["topcell"]))
    mode = os.environ["FAKE_MODE"]
    body = open(os.environ["FAKE_REPORT"]).read() if mode.startswith(("clean", "dirty")) else None
    if body is not None:
        open(report, "w").write(body)
    if mode.endswith("crash"):
        raise RuntimeError("deck failed")
    if mode == "hang":
        import time
        time.sleep(30)
    sys.exit({"clean_report": 0, "dirty_report": 1, "dirty_report_rc0": 0,
              "clean_report_rc1": 1, "no_report": 0, "no_report_rc1": 1,
              "rc2": 2}[mode])
""")


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    script = tmp_path / "run_drc.py"
    script.write_text(FAKE_RUN_DRC, encoding="utf-8")
    gds = tmp_path / "probe.gds"
    gds.write_bytes(b"")
    clean = write_lyrdb(tmp_path / "clean.xml", RULES, [])
    dirty = write_lyrdb(tmp_path / "dirty.xml", RULES, ["NW.c"])

    def run(mode, script=script, timeout=60):
        monkeypatch.setenv("FAKE_MODE", mode)
        monkeypatch.setenv("FAKE_REPORT", str(dirty if "dirty" in mode else clean))
        return pd.run_drc(str(script), str(gds), "probe", str(tmp_path / "run" / "drc"),
                          "maximal", timeout=timeout)
    return run


@pytest.mark.parametrize("mode, counts", [("clean_report", {}),
                                          ("dirty_report", {"NW.c": 1})])
def test_run_that_ran_gives_its_report(fake_kit, mode, counts):
    declared, got = fake_kit(mode)
    assert set(RULES) <= declared
    assert got == counts


@pytest.mark.parametrize("mode, message", [
    ("crash", "run_drc.py failed, exit 1"), ("dirty_report_crash", "run_drc.py failed, exit 1"),
    ("no_report", "no readable report"), ("no_report_rc1", "no readable report"),
    ("rc2", "run_drc.py failed, exit 2"), ("dirty_report_rc0", "exit 0 does not match the report"),
    ("clean_report_rc1", "exit 1 does not match the report")])
def test_run_that_did_not_run_is_an_error(fake_kit, mode, message):
    with pytest.raises(pd.ReportError, match=message):
        fake_kit(mode)


def test_run_that_timed_out_is_an_error(fake_kit):
    with pytest.raises(pd.ReportError, match="did not finish"):
        fake_kit("hang", timeout=1)


def test_missing_run_drc_is_an_error(fake_kit, tmp_path):
    with pytest.raises(pd.ReportError, match="run_drc.py failed, exit 2"):
        fake_kit("clean_report", script=tmp_path / "none" / "run_drc.py")


def test_earlier_report_does_not_stand_in(fake_kit):
    fake_kit("clean_report")
    with pytest.raises(pd.ReportError, match="no readable report"):
        fake_kit("no_report")


def test_row_plan_fills_the_row():
    plan = pd.row_plan(92, 2, 3, [0, 37, 74])
    taps = [pos for key, pos in plan if key == "tap"]
    assert taps == [0, 37, 74, 90]
    widths = {"tap": 2, "inv": 3, "fill": 1}
    pos = 0
    for key, at in plan:
        assert at == pos
        pos += widths[key]
    assert pos == 92
    ends = pd.row_plan(92, 2, 3, [0])
    assert [pos for key, pos in ends if key == "tap"] == [0, 90]


def test_row_plan_rejects_overlapping_taps():
    with pytest.raises(pd.ReportError, match=r"taps at \[0, 9\] overlap"):
        pd.row_plan(10, 2, 3, [0, 9])


KIT = {"Act_a": 0.15, "Act_c": 0.23, "Act_d": 0.122, "Gat_c": 0.18, "Gat_e": 0.09}


def test_probes_are_one_grid_step_past_the_template():
    t = wt.load()
    g = t["grid"]
    probes, checks = pd.plan_probes(t, KIT)
    params = {name: p for name, (layout, p) in probes.items()}
    past = {(c.value, c.kind): c for c in checks}

    def close(a, b):
        return abs(a - b) < 1e-9

    assert close(past[("nwell.y_low (PMOS side)", "past")].shown, t["nwell"]["y_low"] + g)
    assert close(past[("nwell.y_low (NMOS side)", "past")].shown, t["nwell"]["y_low"] - g)
    assert close(past[("psd.y_low", "past")].shown,
                 t["placement"]["nmos_activ_top_max"] + t["kit_rules"]["pSD.j"] - g)
    assert close(past[("nwell.overhang_top", "past")].shown,
                 t["nwell"]["overhang_top"] - g)
    assert close(past[("placement.pmos_activ_top_max", "past")].shown,
                 t["placement"]["pmos_activ_top_max"] + g)
    assert close(past[("rails.width", "past")].shown, t["rails"]["width"] + 2 * g)
    for c in checks:
        if c.kind == "at" and c.measure is not None:
            assert c.probe.endswith("_template")
        assert c.probe in probes
    # Every AT measure meets its kit rule; every PAST measure misses it by a grid step.
    measured = [c for c in checks if c.measure is not None]
    assert sorted(c.kind for c in measured) == ["at"] * 8 + ["past"] * 8
    for c in measured:
        dist, rule = c.measure[1](params[c.probe]), c.rules[0]
        if c.kind == "at":
            assert dist >= t["kit_rules"][rule] - 1e-9
        else:
            assert close(dist, t["kit_rules"][rule] - g)
