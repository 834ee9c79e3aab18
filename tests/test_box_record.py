#==============================================================================
# test_box_record.py  Tests of the box record writer
#==============================================================================

from benches import box_record

HEADER = """* ss_wcs
.lib /kit/cornerMOSlv.lib mos_ss
.lib /kit/cornerRES.lib res_wcs
.option seed=1 method=gear reltol=1e-4
.temp {temp}
.param vdd={vdd}
"""
GOOD = "cal_cycles = 68.3\ncode = 43\nfc_mhz = 1.00800\nhd3_dbc = -56.9\nnoise_uvrms = 191.6\ncm_error_mv = 3.2\n"


def run(tmp_path, name, log, vdd=1.08, temp=85):
    folder = tmp_path / "spec" / "calibrated" / name
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(HEADER.format(vdd=vdd, temp=temp))
    if log is not None:
        (folder / "command.log").write_text(log)
    return folder


def test_good_run_is_met(tmp_path):
    run(tmp_path, "a", GOOD)
    [line] = box_record.record(tmp_path)
    assert line.startswith("ss  wcs  1.08 V  85 C") and "code 43" in line and "fc 1.0080 MHz" in line
    assert line.endswith(" met")


def test_each_limit_is_named_when_missed(tmp_path):
    run(tmp_path, "a", GOOD.replace("1.00800", "0.48900").replace("code = 43", "code = 63"))
    [line] = box_record.record(tmp_path)
    assert line.endswith("missed code fc_mhz")


def test_lower_cutoff_edge_and_upper_noise_edge(tmp_path):
    run(tmp_path, "a", GOOD.replace("1.00800", "1.05100"), temp=0)
    run(tmp_path, "b", GOOD.replace("191.6", "200.4"), temp=50)
    lines = box_record.record(tmp_path)
    assert lines[0].endswith("missed fc_mhz") and lines[1].endswith("missed noise_uvrms")


def test_failed_run_is_listed_with_its_reason(tmp_path):
    run(tmp_path, "a", "cal_cycles = 68.3\ncode = 6\nerror: ngspice failed in held_tone: Error\n")
    [line] = box_record.record(tmp_path)
    assert "no figures: ngspice failed in held_tone" in line


def test_missing_log_is_listed(tmp_path):
    run(tmp_path, "a", None)
    [line] = box_record.record(tmp_path)
    assert "no figures" in line


def test_garbled_header_fails(tmp_path):
    folder = run(tmp_path, "a", GOOD)
    (folder / "header.spice").write_text("nothing here\n")
    try:
        box_record.record(tmp_path)
    except box_record.RecordError:
        return
    raise AssertionError("a garbled header was read")


def test_no_runs_fails(tmp_path):
    try:
        box_record.record(tmp_path)
    except box_record.RecordError:
        return
    raise AssertionError("an empty folder gave a record")


def test_table_stars_a_miss_and_orders_supplies(tmp_path):
    run(tmp_path, "a", GOOD, vdd=1.32)
    run(tmp_path, "b", GOOD.replace("1.00800", "1.22200"), vdd=1.08)
    run(tmp_path, "c", "error: ngspice failed\n", vdd=1.2)
    text = "head\nhead\n" + "\n".join(box_record.record(tmp_path)) + "\ntail\n"
    lines = box_record.table(text)
    assert lines[0] == "| process, passives | 85 C |"
    assert lines[2] == "| ss, wcs | 1.2220* / none / 1.0080 |"


def test_table_of_a_garbled_record_fails():
    try:
        box_record.table("head\nhead\nthis is not a run\ntail\n")
    except box_record.RecordError:
        return
    raise AssertionError("a garbled record gave a table")
