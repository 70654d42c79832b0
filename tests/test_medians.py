# ----------------------------------------------------------------------
# test_medians.py  Kit medians of the corners run against the open items
# ----------------------------------------------------------------------
import hashlib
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
    inputs = {}
    for corner in values:
        library = tmp_path / "build" / "lib" / corner / f"iffy_effort_{corner}.lib"
        library.parent.mkdir(parents=True, exist_ok=True)
        library.write_text(f"/*\n * {corner}\n */\nlibrary (iffy_effort_{corner}) {{\n}}\n")
        inputs[str(library)] = hashlib.sha256(library.read_bytes()).hexdigest()
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {"reference": check}, "figures": figures, "inputs": inputs}))
    configuration = tmp_path / "signoff.toml"
    configuration.write_text(CONFIGURATION)
    pending = tmp_path / "pending"
    pending.write_text("# open items\n" + "".join(f"project:corner:{c} {r}\n" for c, r in (rows or {}).items()))
    return report, configuration, pending


def judge(tmp_path, values, rows=None, corners=("tt", "ss", "ff"), **kwargs):
    report, configuration, pending = write(tmp_path, values, rows, **kwargs)
    return medians.judge(list(corners), report, configuration, pending, tmp_path / "build")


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
    # a corner that holds is left out for another reason than its median
    rows = {"ss": f"kit median is {value:.2f} % against the bound" if not meets else "left out for its latch"}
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
        medians.judge(["tt"], tmp_path / "none.json", configuration, pending, tmp_path / "build")


def test_garbled_report_fails(tmp_path):
    report, configuration, pending = write(tmp_path, {"tt": 5.0})
    report.write_text('{"checks": ')
    with pytest.raises(MedianError, match="is not JSON"):
        medians.judge(["tt"], report, configuration, pending, tmp_path / "build")


def test_report_without_the_reference_check_fails(tmp_path):
    report, configuration, pending = write(tmp_path, {"tt": 5.0})
    report.write_text(json.dumps({"checks": {"arcs": {}}, "figures": {}}))
    with pytest.raises(MedianError, match="no reference check"):
        medians.judge(["tt"], report, configuration, pending, tmp_path / "build")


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
        medians.judge(["tt"], report, configuration, pending, tmp_path / "build")


def test_item_status_against_its_figure_fails(tmp_path):
    report, configuration, pending = write(tmp_path, {"tt": 5.0})
    data = json.loads(report.read_text())
    data["checks"]["reference"]["items"][0]["status"] = "fail"
    report.write_text(json.dumps(data))
    with pytest.raises(MedianError, match="says fail but its figure is 5.000 %"):
        medians.judge(["tt"], report, configuration, pending, tmp_path / "build")


def test_missing_pending_list_fails(tmp_path):
    report, configuration, pending = write(tmp_path, {"tt": 5.0})
    pending.unlink()
    with pytest.raises(MedianError, match="pending is missing"):
        medians.judge(["tt"], report, configuration, pending, tmp_path / "build")


def test_no_corner_fails(tmp_path):
    report, configuration, pending = write(tmp_path, {"tt": 5.0})
    with pytest.raises(MedianError, match="no corner"):
        medians.judge([], report, configuration, pending, tmp_path / "build")


# ----------------------------------------------------------------------
# A row that no longer tells the run's median
# ----------------------------------------------------------------------
@pytest.mark.parametrize("ss", [9.2, 12.4])
def test_corner_that_holds_while_its_row_says_it_misses_fails(tmp_path, ss):
    # ss now holds: whether or not the row's figure happens to be this run's,
    # the row says that the corner misses
    rows = {"ss": f"ss is written, but its kit median is {ss:.2f} % against the 10 % bound", "ff": ROWS["ff"]}
    with pytest.raises(MedianError, match=r"9.20 % holds, but .* still says .* to sign the corner, and remove"):
        judge(tmp_path, {"tt": 6.97, "ss": 9.2, "ff": 11.5}, rows)


def test_signed_corner_with_a_row_that_says_it_misses_fails(tmp_path):
    rows = {"tt": "tt is written, but its kit median is 11.00 % against the 10 % bound", **ROWS}
    with pytest.raises(MedianError, match="corner tt: kit median 6.97 % holds, but .* still says 11.00 %"):
        judge(tmp_path, {"tt": 6.97, "ss": 12.4, "ff": 11.5}, rows)


def test_corner_that_holds_with_another_reason_on_the_list_passes(tmp_path):
    rows = {"ss": "ss is left out until its latch groups are built", "ff": ROWS["ff"]}
    got = judge(tmp_path, {"tt": 6.97, "ss": 9.2, "ff": 11.5}, rows)
    assert [(e.corner, e.meets, e.signed) for e in got][1] == ("ss", True, False)
    assert "ss        9.20 %    10 %  holds; left out, on signoff/pending" in medians.table(got)


@pytest.mark.parametrize("written, measured", [("12.40", 12.404), ("12.4", 12.396)])
def test_row_at_two_decimals_passes(tmp_path, written, measured):
    rows = {"ss": f"kit median is {written} % against the bound", "ff": ROWS["ff"]}
    judge(tmp_path, {"tt": 6.97, "ss": measured, "ff": 11.5}, rows)


@pytest.mark.parametrize("measured", [12.394, 12.406])
def test_row_just_past_its_rounding_fails(tmp_path, measured):
    with pytest.raises(MedianError, match="gives a kit median of 12.40 %, but this run measured"):
        judge(tmp_path, {"tt": 6.97, "ss": measured, "ff": 11.5}, ROWS)


# ----------------------------------------------------------------------
# A report of other libraries than the ones in the build folder
# ----------------------------------------------------------------------
def test_report_of_other_libraries_fails(tmp_path):
    report, configuration, pending = write(tmp_path, {"tt": 6.97, "ss": 12.4, "ff": 11.5}, ROWS)
    data = json.loads(report.read_text())
    data["inputs"] = {name: "0" * 64 for name in data["inputs"]}
    report.write_text(json.dumps(data))
    with pytest.raises(MedianError, match="measured another .*iffy_effort_tt.lib than the one there now"):
        medians.judge(["tt", "ss", "ff"], report, configuration, pending, tmp_path / "build")


def test_library_rewritten_after_the_report_fails(tmp_path):
    report, configuration, pending = write(tmp_path, {"tt": 6.97, "ss": 12.4, "ff": 11.5}, ROWS)
    library = tmp_path / "build" / "lib" / "ff" / "iffy_effort_ff.lib"
    library.write_text(library.read_text() + "\n")
    with pytest.raises(MedianError, match="iffy_effort_ff.lib than the one there now"):
        medians.judge(["tt", "ss", "ff"], report, configuration, pending, tmp_path / "build")


def test_report_without_the_hash_of_a_library_fails(tmp_path):
    report, configuration, pending = write(tmp_path, {"tt": 6.97, "ss": 12.4}, ROWS)
    data = json.loads(report.read_text())
    data["inputs"] = {name: value for name, value in data["inputs"].items() if "_ss.lib" not in name}
    report.write_text(json.dumps(data))
    with pytest.raises(MedianError, match="gives no hash of .*iffy_effort_ss.lib"):
        medians.judge(["tt", "ss"], report, configuration, pending, tmp_path / "build")


def test_report_of_a_library_that_is_gone_fails(tmp_path):
    report, configuration, pending = write(tmp_path, {"tt": 6.97, "ss": 12.4}, ROWS)
    (tmp_path / "build" / "lib" / "ss" / "iffy_effort_ss.lib").unlink()
    with pytest.raises(MedianError, match="iffy_effort_ss.lib is missing"):
        medians.judge(["tt", "ss"], report, configuration, pending, tmp_path / "build")
