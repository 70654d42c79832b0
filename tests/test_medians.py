# ----------------------------------------------------------------------
# test_medians.py  Kit medians of the corners run against the open items
# ----------------------------------------------------------------------
import json

import pytest

from iffy_effort import medians
from iffy_effort.medians import MedianError

CONFIGURATION = """
[[corner]]
name = "tt"
lib = ["build/lib/tt/iffy_effort_tt.lib"]
[[corner]]
name = "ss"
[[corner]]
name = "ff"
"""


def write(tmp_path, values: dict[str, float], rows: dict[str, str] | None = None, status: str | None = None,
          drop: str | None = None):
    items = [{"name": f"{corner}/extracted", "status": "pass" if value <= 10 else "fail",
              "text": f"{value} % (at most 10)"} for corner, value in values.items()]
    figures = {f"kit_median_error_{corner}_extracted_pct": value for corner, value in values.items()}
    if drop:
        figures.pop(drop)
    check = {"status": status or ("pass" if all(v <= 10 for v in values.values()) else "fail"), "items": items}
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {"reference": check}, "figures": figures}))
    configuration = tmp_path / "signoff.toml"
    configuration.write_text(CONFIGURATION)
    pending = tmp_path / "pending"
    pending.write_text("# open items\n" + "".join(f"project:corner:{c} {r}\n" for c, r in (rows or {}).items()))
    return report, configuration, pending


def judge(tmp_path, values, rows=None, corners=("tt", "ss", "ff"), **kwargs):
    report, configuration, pending = write(tmp_path, values, rows, **kwargs)
    return medians.judge(list(corners), report, configuration, pending)


ROWS = {"ss": "ss is written, but its kit median is 12.40 % against the 10 % bound",
        "ff": "ff is written, but its kit median is 11.50 % against the 10 % bound"}


def test_missed_corners_on_the_list_with_their_medians(tmp_path):
    got = judge(tmp_path, {"tt": 6.97, "ss": 12.4, "ff": 11.5}, ROWS)
    assert [(e.corner, e.meets, e.signed) for e in got] == [("tt", True, True), ("ss", False, False),
                                                           ("ff", False, False)]
    text = medians.table(got)
    assert "ss       12.40 %" in text and "misses" in text


@pytest.mark.parametrize("value, meets", [(10.0, True), (10.0001, False), (9.9999, True)])
def test_bound_at_ten_percent(tmp_path, value, meets):
    rows = {"ss": f"kit median is {value:.2f} % against the bound"}
    got = judge(tmp_path, {"tt": 5.0, "ss": value}, rows, corners=("tt", "ss"))
    assert got[1].meets is meets


def test_unsigned_corner_that_misses_needs_its_row(tmp_path):
    with pytest.raises(MedianError, match="misses the bound and .* has no project:corner:ff row"):
        judge(tmp_path, {"tt": 6.97, "ss": 12.4, "ff": 11.5}, {"ss": ROWS["ss"]})


@pytest.mark.parametrize("ss, ff", [(12.41, 11.5), (12.4, 11.49)])
def test_row_with_another_median_fails(tmp_path, ss, ff):
    with pytest.raises(MedianError, match="but this run measured"):
        judge(tmp_path, {"tt": 6.97, "ss": ss, "ff": ff}, ROWS)


def test_row_without_a_median_fails(tmp_path):
    with pytest.raises(MedianError, match="gives no 'kit median is X %'"):
        judge(tmp_path, {"tt": 6.97, "ss": 12.4}, {"ss": "median not given"}, corners=("tt", "ss"))


def test_signed_corner_that_misses_fails(tmp_path):
    with pytest.raises(MedianError, match="but .* signs it"):
        judge(tmp_path, {"tt": 10.2, "ss": 12.4, "ff": 11.5}, ROWS)


def test_corner_that_holds_unsigned_and_unlisted_fails(tmp_path):
    with pytest.raises(MedianError, match="holds, but .* names no ff library"):
        judge(tmp_path, {"tt": 6.97, "ss": 12.4, "ff": 9.0}, {"ss": ROWS["ss"]})


def test_missing_report_fails(tmp_path):
    _, configuration, pending = write(tmp_path, {"tt": 5.0})
    with pytest.raises(MedianError, match="is missing"):
        medians.judge(["tt"], tmp_path / "none.json", configuration, pending)


def test_garbled_report_fails(tmp_path):
    report, configuration, pending = write(tmp_path, {"tt": 5.0})
    report.write_text('{"checks": ')
    with pytest.raises(MedianError, match="is not JSON"):
        medians.judge(["tt"], report, configuration, pending)


def test_report_without_the_reference_check_fails(tmp_path):
    report, configuration, pending = write(tmp_path, {"tt": 5.0})
    report.write_text(json.dumps({"checks": {"arcs": {}}, "figures": {}}))
    with pytest.raises(MedianError, match="no reference check"):
        medians.judge(["tt"], report, configuration, pending)


def test_crashed_reference_check_fails(tmp_path):
    with pytest.raises(MedianError, match="ended 'error'"):
        judge(tmp_path, {"tt": 5.0}, corners=("tt",), status="error")


def test_missing_corner_item_fails(tmp_path):
    with pytest.raises(MedianError, match="no item ff/extracted"):
        judge(tmp_path, {"tt": 6.97, "ss": 12.4}, ROWS)


def test_missing_figure_fails(tmp_path):
    with pytest.raises(MedianError, match="no figure kit_median_error_ss_extracted_pct"):
        judge(tmp_path, {"tt": 6.97, "ss": 12.4}, ROWS, corners=("tt", "ss"), drop="kit_median_error_ss_extracted_pct")


def test_non_finite_figure_fails(tmp_path):
    report, configuration, pending = write(tmp_path, {"tt": 5.0})
    data = json.loads(report.read_text())
    data["figures"]["kit_median_error_tt_extracted_pct"] = "nan"
    report.write_text(json.dumps(data))
    with pytest.raises(MedianError, match="is nan"):
        medians.judge(["tt"], report, configuration, pending)


def test_item_status_against_its_figure_fails(tmp_path):
    report, configuration, pending = write(tmp_path, {"tt": 5.0})
    data = json.loads(report.read_text())
    data["checks"]["reference"]["items"][0]["status"] = "fail"
    report.write_text(json.dumps(data))
    with pytest.raises(MedianError, match="says fail but its figure is 5.000 %"):
        medians.judge(["tt"], report, configuration, pending)


def test_missing_pending_list_fails(tmp_path):
    report, configuration, pending = write(tmp_path, {"tt": 5.0})
    pending.unlink()
    with pytest.raises(MedianError, match="pending is missing"):
        medians.judge(["tt"], report, configuration, pending)


def test_no_corner_fails(tmp_path):
    report, configuration, pending = write(tmp_path, {"tt": 5.0})
    with pytest.raises(MedianError, match="no corner"):
        medians.judge([], report, configuration, pending)
