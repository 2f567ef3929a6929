import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))

import crossings  # noqa: E402
from crossings import (CrossingError, command_for, corners_of, parse_rows, render, run_failure, select,  # noqa: E402
                       where_of)

OUTPUT = """weights ff mismatch: hold_top_p=0.11467..0.11717(sigma 0.00141)
row weight_sum, met on the schematic: 515.835 LSB (at least 512.5) at ff sample 2; 3 values from 515.84 to 515.95
row topplate_share, missed on the schematic: 2.29151 % (at most 2) at ff sample 3; 3 values from 2.2911 to 2.2915, 3 outside
row comparator_sign, met on the schematic: 0 (at most 0) at tt vcm=0.45
Not a sign-off.
"""


def test_row_lines_are_read():
    rows = parse_rows(OUTPUT)
    assert [row["name"] for row in rows] == ["weight_sum", "topplate_share", "comparator_sign"]
    assert rows[0]["status"] == "met on the schematic"
    assert rows[0]["value"] == "515.835" and rows[0]["unit"] == "LSB"
    assert rows[0]["limit"] == "at least 512.5"
    assert rows[0]["where"] == "ff sample 2"
    assert rows[1]["status"] == "missed on the schematic"
    assert rows[1]["spread"] == "3 values from 2.2911 to 2.2915, 3 outside"
    assert rows[2]["unit"] == "" and rows[2]["where"] == "tt vcm=0.45" and rows[2]["spread"] == ""


def test_unread_row_line_fails():
    with pytest.raises(CrossingError):
        parse_rows("row weight_sum could not be judged\n")


def test_a_missed_row_is_a_result_and_a_crash_is_not():
    rows = parse_rows(OUTPUT)
    assert run_failure(0, rows) is None
    assert run_failure(1, rows) is None
    assert run_failure(1, [rows[0]]) == "signoff exited with 1"
    assert run_failure(2, rows) == "signoff exited with 2"
    assert run_failure(None, []) == "signoff could not start"


@pytest.mark.parametrize("folder, where", [
    ("ss", "nominal"),
    ("ss_sample_1", "sample 1"),
    ("ss_vcm_0.45", "vcm=0.45"),
    ("ff_1v71_hot_temp_-20", "temp=-20"),
])
def test_run_folders_name_their_place(folder, where):
    crossing = "ff_1v71_hot" if folder.startswith("ff_1v71_hot") else "ss"
    assert where_of(folder, crossing) == where


def test_odd_run_folder_fails():
    with pytest.raises(CrossingError):
        where_of("ss_sample", "ss")


def test_every_crossing_is_a_corner_of_the_configuration():
    settings = crossings.load_toml(crossings.SETTINGS)
    corners = corners_of(settings["config"])
    assert set(settings["crossings"]) <= set(corners)
    assert {"tt", "ss", "ff"} <= set(corners)
    slow_cold = corners["ss"]
    assert (slow_cold["process"], slow_cold["vdd"], slow_cold["temp"]) == ("ss", 1.71, -20)


def test_command_pins_the_temperature_only_where_asked():
    corner = {"temp": 85}
    pinned = command_for("crossings/x.toml", {"name": "sar_bootstrap", "bench": "topplate_charge",
                                              "pin_temperature": True, "samples": 2}, "ss_1v89_hot", corner)
    plain = command_for("crossings/x.toml", {"name": "sar_comparator", "bench": "comparator", "samples": 0},
                        "ss", corner)
    assert pinned[pinned.index("--at") + 1] == "temp=85"
    assert "--at" not in plain
    assert plain[plain.index("-j") + 1] == "2"
    assert pinned[pinned.index("--samples") + 1] == "2"
    assert plain[plain.index("--samples") + 1] == "0"
    assert plain[plain.index("--out") + 1] == "build/crossings/sar_comparator/ss"


def test_blocks_are_chosen_by_name_or_short_name():
    settings = crossings.load_toml(crossings.SETTINGS)
    assert [block["name"] for block in select(settings, ["comparator"])] == ["sar_comparator"]
    assert [block["name"] for block in select(settings, ["sar_cdac"])] == ["sar_cdac"]
    with pytest.raises(CrossingError):
        select(settings, ["sar_memory"])


def test_page_shows_misses_and_failed_runs():
    settings = crossings.load_toml(crossings.SETTINGS)
    corners = corners_of(settings["config"])
    record = {
        "block": "sar_cdac", "bench": "weights", "figures": ["weight_sum_lsb"],
        "crossings": [
            {"crossing": "ss", "command": "signoff sim x weights --corner ss", "exit": 0, "seconds": 130,
             "rows": parse_rows(OUTPUT)[1:2], "runs": [{"where": "sample 1", "figures": {"weight_sum_lsb": None}}]},
            {"crossing": "ss_1v89_hot", "command": "signoff sim x weights --corner ss_1v89_hot", "exit": 1,
             "seconds": 5, "rows": [], "runs": [], "error": "signoff exited with 1", "output_tail": ["boom"]},
        ],
    }
    page = render(settings, corners, {"sar_cdac": record})
    assert "| ss | topplate_share | at most 2 | 2.29151 % |" in page
    assert "missed on the schematic" in page
    assert "| ss | sample 1 | missing |" in page
    assert "signoff exited with 1" in page and "boom" in page
    assert "## sar_comparator: comparator\n\nNot run yet." in page
    assert "These rows miss their limits: topplate_share at ss (2.29151 %, at most 2)." in page
    assert "These runs gave no result: sar_cdac at ss_1v89_hot (signoff exited with 1)." in page
    assert "Not run yet: sar_bootstrap, sar_range_driver, sar_comparator." in page
