# ------------------------------------------------------------------------------
# test_calibration.py  RTL calibration known answers under cocotb
# ------------------------------------------------------------------------------
import math

import pytest

from benches import calibration

SPACING = 95e6                   # band spacing at 8 GHz, Hz
GAIN_SPAN = 90e6                 # f_up - f_down at 8 GHz, Hz
TARGET = 248                     # trim_target reset value


# ---- synthetic tables ----
def table(nominal=8e9, position=7.15, spacing=SPACING, span=GAIN_SPAN):
    """1/f^2 linear in the band code, falling with the code, nominal at position."""
    slope = 2 * spacing / nominal ** 3
    offset = 1 / nominal ** 2 - slope * position
    rows = {}
    for band in range(16):
        hold = (offset + slope * band) ** -0.5
        half = span / 2 * (hold / nominal) ** 3
        rows[band] = {"hold": hold, "up": hold + half, "down": hold - half}
    return rows


def nearest(rows, fref):
    """The band nearest the target at hold, with its margin over the next, in pick counts."""
    target = 8 * fref
    ranked = sorted(range(16), key=lambda band: abs(rows[band]["hold"] - target))
    margin = abs(rows[ranked[1]]["hold"] - target) - abs(rows[ranked[0]]["hold"] - target)
    return ranked[0], margin * 2048 / target


def counts(frequency, fref, cycles):
    return cycles * frequency / (8 * fref)


@pytest.fixture(scope="module")
def work_dir(tmp_path_factory):
    return tmp_path_factory.mktemp("calibration")


# ---- known answers ----
def check_known_answer(result, rows, fref):
    band, margin = nearest(rows, fref)
    assert margin > 3, "the table leaves the nearest band ambiguous"

    assert result["cal_fail"] == 0
    assert result["trim_target"] == TARGET
    assert result["band"] == band

    # counts against the fb8 frequencies
    for item in result["search_counts"]:
        assert abs(item["count"] - counts(rows[item["band"]]["hold"], fref, 256)) <= 1
    for item in result["pick_counts"]:
        assert abs(item["count"] - counts(rows[item["band"]]["hold"], fref, 2048)) <= 1
    assert abs(result["up_count"] - counts(rows[band]["up"], fref, 8192)) <= 1
    assert abs(result["dn_count"] - counts(rows[band]["down"], fref, 8192)) <= 1

    difference = (rows[band]["up"] - rows[band]["down"]) * 1024 / fref
    expected = round(4 * TARGET / difference)
    assert abs(result["cp_code"] - expected) <= 1
    counted = result["up_count"] - result["dn_count"]
    assert result["cp_code"] == (4 * TARGET + counted // 2) // counted

    assert result["calibration_time"] < 200e-6
    assert 0 < result["cpu_seconds"] < 30


def test_nominal_reference(work_dir):
    rows = table()
    result = calibration.calibrate(1e9, rows, work_dir)
    check_known_answer(result, rows, 1e9)
    assert result["band"] == 7
    assert [item["band"] for item in result["search_counts"]] == [8, 4, 6, 7]


@pytest.mark.parametrize("fref", [975e6, 1025e6])
def test_reference_corners(work_dir, fref):
    rows = table()
    result = calibration.calibrate(fref, rows, work_dir)
    check_known_answer(result, rows, fref)
    assert result["clk_l_period"] == pytest.approx(8 / fref, rel=2e-7)


def test_same_seed_same_counts(work_dir):
    rows = table(position=5.6)
    first = calibration.calibrate(1e9, rows, work_dir)
    second = calibration.calibrate(1e9, rows, work_dir)
    keys = ("band", "cp_code", "up_count", "dn_count", "search_counts", "pick_counts")
    assert [first[key] for key in keys] == [second[key] for key in keys]
    check_known_answer(first, rows, 1e9)


# ---- failed calibration ----
@pytest.mark.parametrize("nominal, position", [(7.0e9, -1.0), (9.0e9, 16.0)])
def test_no_band_reaches_target(work_dir, nominal, position):
    rows = table(nominal=nominal, position=position)
    above = [band for band in range(16) if rows[band]["hold"] >= 8e9]
    assert above == ([] if nominal < 8e9 else list(range(16)))

    result = calibration.calibrate(1e9, rows, work_dir)
    assert result["cal_fail"] == 1
    assert result["band"] is None
    assert result["cp_code"] is None


def test_bound_raises(work_dir):
    with pytest.raises(calibration.CalibrationError, match="CLOSE not reached"):
        calibration.calibrate(1e9, table(), work_dir, max_cycles=3000)


# ---- refused inputs ----
def garbled(change):
    rows = table()
    change(rows)
    return rows


@pytest.mark.parametrize("rows", [
    garbled(lambda rows: rows[3].update(hold=math.nan)),
    garbled(lambda rows: rows[9].update(up=math.inf)),
    garbled(lambda rows: rows.pop(11)),
    garbled(lambda rows: rows[0].update(down=-7.9e9)),
    garbled(lambda rows: rows[4].pop("up")),
    garbled(lambda rows: rows.update({16: dict(rows[15])})),
    garbled(lambda rows: rows[2].update(hold="8e9")),
], ids=["nan", "infinite", "missing_band", "negative", "missing_mode", "extra_band", "text"])
def test_garbled_table_raises_before_simulating(tmp_path, rows):
    with pytest.raises(ValueError):
        calibration.calibrate(1e9, rows, tmp_path / "work")
    assert not (tmp_path / "work").exists()


@pytest.mark.parametrize("fref", [0.0, -1e9, math.nan])
def test_bad_reference_raises(tmp_path, fref):
    with pytest.raises(ValueError):
        calibration.calibrate(fref, table(), tmp_path / "work")


# ---- build ----
def test_build_output_fails(tmp_path, monkeypatch):
    # A module without a time unit beside timed ones draws an Icarus warning.
    extra = tmp_path / "untimed.sv"
    extra.write_text("module untimed;\nendmodule\n")
    listed = calibration.sources()
    monkeypatch.setattr(calibration, "sources", lambda: [*listed, extra])
    with pytest.raises(calibration.CalibrationError, match="iverilog"):
        calibration.build(tmp_path)
    assert not (tmp_path / "sim_build" / "sim.vvp").exists()
