from benches import crossed


def test_rows_read_from_a_crossing_log(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "OUT", tmp_path)
    (tmp_path / "ss_cold_hv.log").write_text(
        "loop ss_cold_hv: unity_mhz=237.59, pm_deg=49.371\n"
        "row loop_unity, met on the schematic: 237.593 MHz (at least 100) at ss_cold_hv\n"
        "row loop_pm, missed on the schematic: 49.3708 deg (at least 55) at ss_cold_hv\n"
        "row carrier, met on the schematic: 39.2 MHz (at least 32, at most 45) at tt\n")
    rows = crossed.rows_of("ss_cold_hv")
    assert rows == {"loop_unity": ("met", "237.593", "MHz", "at least 100"),
                    "loop_pm": ("missed", "49.3708", "deg", "at least 55")}


def test_a_row_without_a_unit(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "OUT", tmp_path)
    (tmp_path / "ss_hot_bcs.log").write_text(
        "row ota_noise, missed on the schematic: 0.474644 (at most 0.4) at ss_hot_bcs\n")
    assert crossed.rows_of("ss_hot_bcs") == {"ota_noise": ("missed", "0.474644", "", "at most 0.4")}


def test_a_log_without_rows_reads_as_no_rows(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "OUT", tmp_path)
    (tmp_path / "ff_hot_lv.log").write_text("signoff sim: error: a bench failed\n")
    assert crossed.rows_of("ff_hot_lv") == {}


def test_every_crossing_is_named_once():
    names = crossed.crossings()
    assert len(names) == len(set(names)) == 6


def test_the_duty_crossings_are_named_once_and_none_is_locked():
    names = crossed.crossings(crossed.SETS["duty"]["config"])
    locked = crossed.crossings("signoff/seivco.limits.toml")
    assert len(names) == len(set(names)) == 7
    assert not set(names) & set(locked)
