# =============================================================================
# test_datasheet.py: the datasheet generator's readers, tables and pictures
# =============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402
from basref.bench_trim import grid  # noqa: E402

CASES = ROOT / "tests" / "cases"
LOG = CASES / "model_command.log"


def test_log_figures_keep_their_conditions():
    figures = datasheet.command_log(LOG)
    trimmed = {c: v for n, v, c in figures if n == "model_error_mv"}
    assert trimmed == {(1.62, -40.0, 0.0): 0.4945, (1.62, -40.0, 1e-4): 0.4352,
                       (1.98, 125.0, 1e-4): -0.3089}
    assert [v for n, v, _ in figures if n == "untrimmed_mv"] == [0.4945, 0.3743]


@pytest.mark.parametrize("bad", ["untrimmed_mv = nan", "untrimmed_mv = 1.2x",
                                 "model bench failed: SpiceError", "vn_uvrms = "])
def test_garbled_line_fails(tmp_path, bad):
    log = tmp_path / "command.log"
    log.write_text(LOG.read_text() + bad + "\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.command_log(log)


def test_missing_or_empty_log_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.command_log(tmp_path / "none.log")
    (tmp_path / "empty.log").write_text("* only a comment\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.command_log(tmp_path / "empty.log")


def test_typical_is_the_nominal_tt_median():
    values = [("ss_1v62_m40 temp=-40", 1.0, "dB"), ("tt_1v80_27 temp=27", 3.0, "dB"),
              ("tt_1v80_27 temp=125", 5.0, "dB"), ("tt_1v80_27 temp=27 sample 2", 9.0, "dB")]
    assert datasheet.typical(values) == 4.0
    assert datasheet.typical(values[3:]) == 9.0
    assert datasheet.typical(values[:1]) is None


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_in_either_order(order):
    values = [("a", -2.0, "mV"), ("b", 3.0, "mV"), ("c", 1.0, "mV")][::order]
    (low_where, low, _), (high_where, high, _) = datasheet.extremes(values)
    assert (low_where, low, high_where, high) == ("a", -2.0, "b", 3.0)


# -----------------------------------------------------------------------------
# Start-up cases, tap source resistance and the tap's rows
# -----------------------------------------------------------------------------
def report_with(tmp_path, bench, runs):
    """A sign-off report folder holding one bench's runs, each a run.log text."""
    for name, text in runs.items():
        folder = tmp_path / "spec" / bench / name
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    return tmp_path


def test_run_folder_names_read_as_places():
    assert datasheet.run_where("tt_1v80_27_cload_500p_iload_0") == "tt_1v80_27 cload=500p iload=0"
    assert (datasheet.run_where("ss_1v62_m40_rclow_temp_-40_sample_3")
            == "ss_1v62_m40_rclow temp=-40 sample 3")
    assert datasheet.run_where("ff_1v98_125") == "ff_1v98_125"


def test_startup_cases_keep_their_order(tmp_path):
    startup = (CASES / "startup_run.log").read_text()
    slow = startup.replace("settle_us = 7.075", "settle_us = 21.1")
    fifty = startup.replace("settle_us = 7.075", "settle_us = 99.0")
    report = report_with(tmp_path, "startup", {"tt_1v80_27_cload_500p": startup,
                                               "ss_1v62_m40_cload_500p": slow,
                                               "tt_1v80_27_cload_50p": fifty})
    cases = datasheet.startup_cases(report)
    assert cases["startup (10 us ramp)"] == [("ss_1v62_m40 cload=500p", 21.1, "us"),
                                             ("tt_1v80_27 cload=500p", 7.075, "us")]
    assert cases["startup (1 ms ramp)"] == [("ss_1v62_m40 cload=500p", 0.0, "us"),
                                            ("tt_1v80_27 cload=500p", 0.0, "us")]
    assert cases["tap_settling (1 ms ramp)"][1] == ("tt_1v80_27 cload=500p", 2.5, "us")
    assert "startup (dead state)" not in cases and "startup (brown-out)" not in cases


@pytest.mark.parametrize("edit", [lambda t: t.replace("settle_us = 7.075\n", ""),
                                  lambda t: t.replace("settle_us = 0\n", "settle_us = 0x\n"),
                                  lambda t: t + "settle_us = 3.0\n",
                                  lambda t: t.replace("tap_settle_us = 2.5", "tap_settle_us = nan")])
def test_short_or_garbled_startup_log_fails(tmp_path, edit):
    report = report_with(tmp_path, "startup",
                         {"tt_1v80_27_cload_500p": edit((CASES / "startup_run.log").read_text())})
    with pytest.raises(datasheet.DatasheetError):
        datasheet.startup_cases(report)


def test_missing_startup_runs_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.startup_cases(tmp_path)
    (tmp_path / "spec" / "startup" / "tt_1v80_27_cload_500p").mkdir(parents=True)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.startup_cases(tmp_path)
    # the peak rows' 50 pF runs alone are not the settling rows'
    report = report_with(tmp_path / "fifty", "startup",
                         {"tt_1v80_27_cload_50p": (CASES / "startup_run.log").read_text()})
    with pytest.raises(datasheet.DatasheetError):
        datasheet.startup_cases(report)


def test_startup_logs_must_be_the_values_own(tmp_path):
    report = report_with(tmp_path, "startup",
                         {"tt_1v80_27_cload_500p": (CASES / "startup_run.log").read_text()})
    cases = datasheet.startup_cases(report)
    rows = {"startup": [("tt_1v80_27", v, "us") for v in (7.075, 0.0)],
            "tap_settling": [("tt_1v80_27", v, "us") for v in (8.125, 2.5)]}
    datasheet.check_cases(rows, cases)
    rows["startup"][0] = ("tt_1v80_27", 7.08, "us")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.check_cases(rows, cases)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.check_cases({"startup": rows["startup"]}, cases)


def test_tap_source_resistance_is_the_largest(tmp_path):
    log = (CASES / "noise_run.log").read_text()
    report = report_with(tmp_path, "noise", {
        "tt_1v80_27_cload_500p_iload_100u": log,
        "ss_1v62_m40_cload_50p_iload_0": log.replace("tap_rout_kohm = 75.3639", "tap_rout_kohm = 98.2"),
        "ff_1v98_125_cload_50p_iload_0": log.replace("tap_rout_kohm = 75.3639", "tap_rout_kohm = 61.0")})
    assert datasheet.tap_source_resistance(report) == ("ss_1v62_m40 cload=50p iload=0", 98.2)
    text = datasheet.tap_load_text(("ss_1v62_m40 cload=50p iload=0", 98.2), "run of X")
    assert "at most 98.2 kOhm (ss_1v62_m40 cload=50p iload=0)" in " ".join(text.split())
    assert "unbuffered" in text and "2 pF" in text and "no DC load" in text


@pytest.mark.parametrize("edit", [lambda t: t.replace("tap_rout_kohm = 75.3639\n", ""),
                                  lambda t: t.replace("tap_rout_kohm = 75.3639", "tap_rout_kohm = 75.3.9"),
                                  lambda t: t + "tap_rout_kohm = 80\n"])
def test_garbled_noise_log_fails(tmp_path, edit):
    report = report_with(tmp_path, "noise", {"tt_1v80_27_cload_50p_iload_0": edit((CASES / "noise_run.log").read_text())})
    with pytest.raises(datasheet.DatasheetError):
        datasheet.tap_source_resistance(report)


def test_dead_start_reads_as_yes_or_no():
    rows = {"startup_dead": [("tt_1v80_27", 1.0, ""), ("ss_1v62_m40", 0.0, ""), ("ff_1v98_125", 1.0, "")]}
    entry = [e for e in datasheet.ELECTRICAL if e[1] == "startup_dead"]
    line = [r for r in datasheet.electrical_table(rows, entry).splitlines() if r.startswith("Start from")][0]
    assert line.split()[-5:] == ["no", "yes", "yes", "-", "starts"]


def test_every_row_of_the_tables_is_needed():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.electrical_table({}, datasheet.TAP_ELECTRICAL)
    names = {row for _, row, *_ in datasheet.ELECTRICAL + datasheet.TAP_ELECTRICAL}
    assert {"tap_trimmed_error", "tap_untrimmed_in_range", "tap_brownout", "brownout",
            "tap_noise", "tap_model_agreement", "startup_dead"} <= names
    assert "startup" not in names


def test_transistor_tap_errors_from_the_trim_log(tmp_path):
    for die in (1, 2):
        folder = tmp_path / "spec" / "trim" / f"tt_1v80_27_sample_{die}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text((CASES / "trim_command.log").read_text())
    vout = datasheet.transistor_trims(tmp_path, "tt_1v80_27")
    tap = datasheet.transistor_trims(tmp_path, "tt_1v80_27", "tap_error_mv")
    assert len(tap) == 2 and len(tap[0]) == 78
    assert vout[0][(1.62, -40.0, 1e-4)] == -1.556
    assert tap[0][(1.62, -40.0, 1e-4)] == -1.1894
    assert tap[1][(1.8, 27.0, 0.0)] == -0.1618


def test_tap_trim_text_carries_the_trim_numbers():
    text = " ".join(datasheet.tap_trim_text().split())
    assert "tap code = 32 + round((0.900 V - V32) / (0.5 mV x VOUT / 1.200 V))" in text
    assert "within 0.25 mV of 0.900 V is accepted" in text
    assert "more than 0.75 mV away rejects the die" in text
    assert "still more than 0.5 mV away" in text
    assert "outside 0.8 to 1.0 V" in text


def test_template_keys_are_the_filled_ones():
    keys = set(datasheet.re.findall(r"@[A-Z_]+@", datasheet.TEMPLATE.read_text()))
    assert keys == {"@GENERATED@", "@RUN@", "@SAMPLES@", "@TODAY@", "@ELECTRICAL@",
                    "@TAP_ELECTRICAL@", "@PD_ELECTRICAL@", "@TAP_LOAD@", "@WHERE@", "@TAP_TRIM@", "@MODEL@",
                    "@CURVES@", "@PD_CURVES@", "@LAYOUT@", "@PENDING@"}


def test_power_down_section_holds_its_curves_and_rows():
    text = datasheet.TEMPLATE.read_text()
    section = text[text.index("2.3 Power-down"):text.index("2.4 Where the extremes are")]
    for item in ("@PD_ELECTRICAL@", "@PD_CURVES@", ".. figure:: wake.png", ".. figure:: supply-dip.png",
                 "rdy", "1.35 V", "1.40 V"):
        assert item in section
    assert section.index("@PD_CURVES@") < section.index(".. figure:: wake.png")


# -----------------------------------------------------------------------------
# Power-down rows and the wake and supply-dip curves
# -----------------------------------------------------------------------------
PEAK_ROWS = ("wake_peak", "tap_wake_peak", "startup_peak", "tap_startup_peak", "brownout_peak",
             "tap_brownout_peak", "dip_peak", "tap_dip_peak")


def test_power_down_table_has_the_peak_and_dip_rows():
    entries = {row: (limit, digits) for _, row, _, limit, digits in datasheet.PD_ELECTRICAL}
    for row in PEAK_ROWS:
        assert entries[row] == ("<= 0.945 V" if row.startswith("tap_") else "<= 1.26 V", 3)
    assert entries["dip_settle"] == entries["tap_dip_settle"] == ("<= 100 us", 1)
    glitch = [e for e in datasheet.PD_ELECTRICAL if e[1] == "en_glitch"][0]
    assert "0.2, 1 and 10 us" in glitch[2] and "50/500 pF" in glitch[2]


def test_peak_rows_read_to_the_millivolt():
    rows = {"dip_peak": [("tt_1v80_27 cload=50p", 1.20044, "V"), ("ff_1v98_125 cload=500p", 1.21512, "V"),
                         ("ss_1v62_m40 cload=50p", 1.19978, "V")]}
    entry = [e for e in datasheet.PD_ELECTRICAL if e[1] == "dip_peak"]
    line = [r for r in datasheet.electrical_table(rows, entry).splitlines() if r.startswith("Peak VOUT")][0]
    assert line.split()[-7:] == ["1.200", "1.200", "1.215", "V", "<=", "1.26", "V"]
    where = datasheet.where_table(rows, entry)
    assert "ss_1v62_m40 cload=50p" in where and "ff_1v98_125 cload=500p" in where


def curve_records(events):
    return [{"corner": corner, "vdd_v": 1.8, "temp_c": 27, "cload_f": 5e-11, "iload_a": 0.0,
             "event": event, "peak_v": 1.2012 + n * 1e-3, "settle_us": 27.61, "vout_v": 1.1998,
             "tap_peak_v": 0.90561, "tap_settle_us": 37.01, "vtap_v": 0.89984}
            for corner in datasheet.CORNERS for n, event in enumerate(events)]


def curves_data():
    data = {key: [{"corner": "tt_1v80_27"}] for key in ("loop_gain", "psrr", "load_step", "noise")}
    data["wake"] = curve_records(("long power-down", "1 us pulse"))
    data["supply_dip"] = curve_records(("dip to 0 V", "dip to 1.2 V"))
    return data


def test_power_down_curves_table():
    lines = [" ".join(line.split()) for line in datasheet.pd_curves_table(curves_data()).splitlines()]
    assert "ss_1v62_m40 50 pF 1 us pulse 1.202 27.6 0.906 37.0" in lines
    assert "ff_1v98_125 50 pF dip to 0 V 1.201 27.6 0.906 37.0" in lines
    assert len([line for line in lines if line.startswith(datasheet.CORNERS)]) == 12


def test_power_down_curves_without_a_figure_fail():
    data = curves_data()
    del data["supply_dip"][3]["tap_settle_us"]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.pd_curves_table(data)


@pytest.mark.parametrize("key", ["wake", "supply_dip", "noise"])
def test_curves_file_without_a_curve_fails(tmp_path, key):
    path = tmp_path / "curves.json"
    data = curves_data()
    path.write_text(datasheet.json.dumps(data))
    assert datasheet.load_curves(path)["wake"] == data["wake"]
    data[key] = []
    path.write_text(datasheet.json.dumps(data))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.load_curves(path)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.load_curves(tmp_path / "none.json")


# -----------------------------------------------------------------------------
# The model's tap figures, the model table and the tap's curve
# -----------------------------------------------------------------------------
def model_log(offset_mv=0.0, tap=True):
    lines = ["* corner tt_1v80_27", "vn_uvrms = 85.0", "untrimmed_mv = 1.0", "untrimmed_mv = -2.0"]
    for vdd, temp, iload in grid():
        lines += [f"* vdd={vdd} temp={temp} iload={iload}", f"model_error_mv = {0.01 * temp + offset_mv:.4f}"]
        if tap:
            lines.append(f"model_tap_error_mv = {-0.005 * temp + offset_mv:.4f}")
    return "\n".join(lines + ["model_code = 32"]) + "\n"


def model_folder(tmp_path, corner, texts):
    for die, text in enumerate(texts, 1):
        folder = tmp_path / f"model_fit_{corner}" / "spec" / "model_fit" / f"{corner}_sample_{die}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)


def test_model_set_reads_the_tap(tmp_path):
    model_folder(tmp_path, "tt_1v80_27", [model_log(), model_log(0.5)])
    dies = datasheet.model_set("tt_1v80_27", 2, 1, tmp_path, reuse=True)
    assert len(dies[1]["tap_trimmed"]) == 78
    assert dies[1]["tap_trimmed"][(1.62, 125.0, 1e-4)] == pytest.approx(-0.125)
    assert dies[0]["trimmed"][(1.62, 125.0, 1e-4)] == pytest.approx(1.25)


def test_model_set_without_the_tap_fails(tmp_path):
    model_folder(tmp_path, "tt_1v80_27", [model_log(), model_log(tap=False)])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.model_set("tt_1v80_27", 2, 1, tmp_path, reuse=True)


def model_inputs():
    die = {"untrimmed": [1.0, -2.0], "vn": [85.0],
           "trimmed": {c: 0.01 * c[1] for c in grid()}, "tap_trimmed": {c: -0.005 * c[1] for c in grid()}}
    other = {**die, "untrimmed": [-1.0, 2.0], "vn": [87.0]}
    model = {c: [die, other] for c in datasheet.CORNERS}
    untrimmed = {c: {"-40.0": [1.1, -2.1], "125.0": [-0.9, 1.9]} for c in datasheet.CORNERS}
    trims = {c: [{k: 0.5 for k in grid()}] for c in datasheet.CORNERS}
    tap_trims = {c: [{k: -0.25 for k in grid()}, {k: 0.75 for k in grid()}] for c in datasheet.CORNERS}
    rows = {"output_noise": [(f"{c} cload=500p iload=0", 86.0, "uVrms") for c in datasheet.CORNERS],
            "model_agreement": [(f"{c} sample 1", 0.02, "mV") for c in datasheet.CORNERS],
            "tap_model_agreement": [(f"{c} sample {n}", v, "mV") for c in datasheet.CORNERS
                                    for n, v in ((1, 0.05), (2, -0.12), (3, 0.03))],
            "model_tap_code": [(f"{c} sample {n}", v, "codes") for c in datasheet.CORNERS
                               for n, v in ((1, 0.0), (2, 0.0), (3, -1.0))]}
    noise = {c: 85.5 for c in datasheet.CORNERS}
    return model, untrimmed, trims, tap_trims, rows, noise


def test_model_table_has_the_tap():
    table = datasheet.model_table(*model_inputs())
    lines = [" ".join(line.split()) for line in table.splitlines() if line.startswith("tt_1v80_27")]
    assert "tt_1v80_27 tap trimmed error range (mV) -0.62 to +0.20 -0.25 to +0.75 2 / 2 dies" in lines
    assert "tt_1v80_27 model minus transistors, tap trimmed (mV) -0.120 worst 3 dies x 78 conditions" in lines
    assert "tt_1v80_27 model's tap code minus transistors' -1 worst 1 of 3 dies differ" in lines


def test_model_table_without_tap_rows_fails():
    model, untrimmed, trims, tap_trims, rows, noise = model_inputs()
    del rows["tap_model_agreement"]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.model_table(model, untrimmed, trims, tap_trims, rows, noise)


def test_tap_curve_is_a_small_png(tmp_path):
    model, _, _, tap_trims, _, _ = model_inputs()
    path = tmp_path / "tap-trimmed-error.png"
    datasheet.plot_trimmed(model, tap_trims, path, "test", key="tap_trimmed",
                           limit=datasheet.TAP_LIMIT_MV, label="vtap - 0.900 V (mV)", title="Tap")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert 0 < path.stat().st_size <= datasheet.PNG_MAX


def test_fill_needs_every_key_once():
    assert datasheet.fill("a @RUN@ b", {"@RUN@": "x"}) == "a x b"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fill("a b", {"@RUN@": "x"})
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fill("a @RUN@ @TODAY@", {"@RUN@": "x"})


# -----------------------------------------------------------------------------
# Layout picture
# -----------------------------------------------------------------------------
def test_picture_is_rewritten_only_when_it_changes(tmp_path):
    sys.path.insert(0, str(ROOT / "layout"))
    import primitives
    import klayout.db as db

    layout = db.Layout()
    top = layout.create_cell("TOP")
    top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 10000, 5000))
    gds = tmp_path / "top.gds"
    layout.write(str(gds))
    png = tmp_path / "top.png"
    assert primitives.picture(gds, png) is True
    first = png.read_bytes()
    stamp = png.stat().st_mtime_ns
    assert primitives.picture(gds, png) is False
    assert png.read_bytes() == first and png.stat().st_mtime_ns == stamp

    # same pixels in other bytes: left alone
    from PIL import Image
    with Image.open(png) as image:
        image.save(png, format="PNG", compress_level=1)
    recoded = png.read_bytes()
    assert recoded != first
    assert primitives.picture(gds, png) is False
    assert png.read_bytes() == recoded

    top.shapes(layout.layer(68, 20)).insert(db.Box(20000, 0, 30000, 5000))
    layout.write(str(gds))
    assert primitives.picture(gds, png) is True
    assert png.read_bytes() != first
    with pytest.raises(FileNotFoundError):
        primitives.picture(tmp_path / "none.gds", png)
