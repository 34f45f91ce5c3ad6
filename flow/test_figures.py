import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent))
import figures  # noqa: E402

LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>wescaf_cal</top-cell>
 <items>{}</items>
</report-database>
"""
ITEM = "<item><category>'m1.2'</category><values><value>edge: (0,0;1,0)</value></values></item>"


def lay_out(tmp_path, route=None, final=None, count="0", items=0, top="wescaf_cal"):
    logs = tmp_path / "logs" / figures.PLACE
    reports = tmp_path / "reports" / figures.PLACE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    route = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0} if route is None else route
    final = {"finish__timing__setup__ws": 93.99, "finish__timing__hold__ws": 0.142} if final is None else final
    (logs / "5_2_route.json").write_text(json.dumps(route))
    (logs / "6_report.json").write_text(json.dumps(final))
    (reports / "6_drc_count.rpt").write_text(count + "\n")
    (reports / "6_drc.lyrdb").write_text(LYRDB.replace("wescaf_cal", top).format(ITEM * items))
    return tmp_path


def test_clean_run(tmp_path):
    found = figures.figures(lay_out(tmp_path))
    assert found == {"violations": 0, "setup_slack_ns": 93.99, "hold_slack_ns": 0.142}


def test_negative_slack_keeps_its_sign(tmp_path):
    found = figures.figures(lay_out(tmp_path, final={"finish__timing__setup__ws": -1.5, "finish__timing__hold__ws": -0.02}))
    assert found["setup_slack_ns"] == -1.5
    assert found["hold_slack_ns"] == -0.02


def test_violations_add_routing_antenna_and_drc(tmp_path):
    route = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2}
    assert figures.figures(lay_out(tmp_path, route=route, count="4", items=4))["violations"] == 9


@pytest.mark.parametrize("count, items", [("5", 2), ("2", 5)])
def test_drc_takes_the_larger_reading(tmp_path, count, items):
    assert figures.figures(lay_out(tmp_path, count=count, items=items))["violations"] == 5


@pytest.mark.parametrize("change", [
    lambda place: (place / "logs" / figures.PLACE / "6_report.json").unlink(),
    lambda place: (place / "logs" / figures.PLACE / "5_2_route.json").write_text("{"),
    lambda place: (place / "logs" / figures.PLACE / "6_report.json").write_text('{"finish__timing__setup__ws": "N/A"}'),
    lambda place: (place / "reports" / figures.PLACE / "6_drc_count.rpt").write_text(""),
    lambda place: (place / "reports" / figures.PLACE / "6_drc.lyrdb").write_text("<report-database>"),
])
def test_missing_or_garbled_report_fails(tmp_path, change):
    place = lay_out(tmp_path)
    change(place)
    with pytest.raises(figures.Unreadable):
        figures.figures(place)


def test_report_on_another_cell_fails(tmp_path):
    with pytest.raises(figures.Unreadable):
        figures.figures(lay_out(tmp_path, top="gcd"))


def test_main_prints_figures_and_fails_without_reports(tmp_path, capsys):
    assert figures.main(["figures.py", str(lay_out(tmp_path / "good"))]) == 0
    assert capsys.readouterr().out.splitlines() == ["violations = 0", "setup_slack_ns = 93.99", "hold_slack_ns = 0.142"]
    assert figures.main(["figures.py", str(tmp_path / "absent")]) == 1
    assert capsys.readouterr().out == ""
