# =============================================================================
# test_mismatch_set.py: the mismatch set's tables from a small build/mc
# =============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
import mismatch_set  # noqa: E402
from basref.bench_trim import grid  # noqa: E402

CASES = ROOT / "tests" / "cases"
CORNER = "ss_1v62_m40"
DRIFT = mismatch_set.DRIFT_CONDITION

# Three dies with figures of known statistics
UNTRIMMED = {-40: (1.0, 3.0, -5.0), 125: (0.5, 0.5, 2.0)}
DRIFT_MV = (-1.0, -2.0, -3.0)          # mean -2, sigma 1: -6.5 mV at 4.5 sigma
TAP_MID_MV = (0.5, -1.0, 2.0)
LIMITS = {"untrimmed_in_range": mismatch_set.Limit(-46.5, 46.5, ("ss_1v62_m40",)),
          "trimmed_error": mismatch_set.Limit(-5.0, 5.0, mismatch_set.CORNERS),
          "tap_untrimmed_in_range": mismatch_set.Limit(-15.5, 15.5, mismatch_set.CORNERS),
          "tap_trimmed_error": mismatch_set.Limit(-3.75, 3.75, mismatch_set.CORNERS)}


def trim_log(die):
    """A trim bench log: trimmed exactly to 1.200 V, so the drift is the error itself."""
    lines = [f"* corner {CORNER}", f"code = {30 + die}", "mid_vout_v = 1.1950000",
             "trim_vout_v = 1.2000000", "vout_v = 1.2000000", f"tap_code = {31 + die}",
             "mid_vtap_v = 0.9000000", "trim_vtap_v = 0.9000000",
             f"tap_mid_error_mv = {TAP_MID_MV[die - 1]:.4f}"]
    for condition in grid():
        error = DRIFT_MV[die - 1] if condition == DRIFT else 0.1 * die
        tap = -3.0 if (die, condition) == (2, (1.98, 125, 0.0)) else 0.1 * die
        lines += ["* vdd={} temp={} iload={}".format(*condition),
                  f"error_mv = {error:.4f}", f"tap_error_mv = {tap:.4f}"]
    return "\n".join(lines + ["* worst |error| over 78 conditions"]) + "\n"


def untrimmed_log(value):
    return (CASES / "untrimmed_run.log").read_text().replace("error_mv = -5.29441", f"error_mv = {value}")


def make_set(root, corner=CORNER, dies=3):
    spec = root / corner / "spec"
    for die in range(1, dies + 1):
        for temp, values in UNTRIMMED.items():
            folder = spec / "untrimmed" / f"{corner}_temp_{temp}_sample_{die}"
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(untrimmed_log(values[die - 1]))
        folder = spec / "trim" / f"{corner}_sample_{die}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(trim_log(die))

    # the nominal die, which the set leaves out
    (spec / "trim" / corner).mkdir()
    (spec / "trim" / corner / "command.log").write_text(trim_log(1))
    return root


def test_spread_is_the_far_side():
    assert mismatch_set.spread([-1.0, -2.0, -3.0]) == pytest.approx((-2.0, 1.0, -6.5))
    assert mismatch_set.spread([1.0, 2.0, 3.0]) == pytest.approx((2.0, 1.0, 6.5))
    with pytest.raises(mismatch_set.SetError):
        mismatch_set.spread([1.0])


def test_real_trim_log_is_read():
    die = mismatch_set.trim_die(CASES / "trim_command.log", 1)
    assert (die.code, die.tap_code, die.rejected) == (35, 32, "")
    assert die.trim_vout_mv == pytest.approx(-0.21)
    assert die.tap_mid_error_mv == -0.1618
    assert die.errors[DRIFT] == -1.556 and die.tap_errors[DRIFT] == -1.1894
    assert die.drift_mv(DRIFT) == pytest.approx(-1.556 + 0.21)


def test_corner_read_with_known_figures(tmp_path):
    root = make_set(tmp_path)
    nominal = root / CORNER / "spec" / "untrimmed" / f"{CORNER}_temp_-40"
    nominal.mkdir()
    (nominal / "run.log").write_text(untrimmed_log(9.0))
    untrimmed, trims = mismatch_set.read_corner(root / CORNER, CORNER, 3)
    assert untrimmed == {-40.0: {1: 1.0, 2: 3.0, 3: -5.0}, 125.0: {1: 0.5, 2: 0.5, 3: 2.0}}
    assert [d.code for d in trims] == [31, 32, 33]
    assert [d.drift_mv(DRIFT) for d in trims] == pytest.approx(list(DRIFT_MV))


def test_section_figures(tmp_path):
    sets = {CORNER: mismatch_set.read_corner(make_set(tmp_path) / CORNER, CORNER, 3)}
    text = mismatch_set.section(sets, LIMITS, 3, "extracted")
    assert text.startswith("## 2. Results\n\n" + mismatch_set.GENERATED)
    assert "| ss_1v62_m40 | -40 C | -0.33 mV | 4.16 mV | -5.00 mV | 3 |" in text
    assert "| ss_1v62_m40 | +0.50 mV | 1.50 mV | +2.00 mV | 3 |" in text
    assert ("| VOUT drift from its 27 C trim point | ss_1v62_m40 | 1.62 V, -40 C, 100 uA | -2.00 mV "
            "| 1.00 mV | -6.50 mV | -4.88 mV (budget +-2.56 mV) |") in text
    assert "| 1.98 V, 125 C, 0 uA | -0.87 mV | 1.85 mV | -9.19 mV | limit -3.75 to +3.75 mV |" in text
    assert "| 2 | 32 to 34 | 0 of 3 |" in text
    assert "Every die was trimmed" in text
    assert "-6.50 mV at 4.5 sigma, -4.88 mV at vtap" in " ".join(text.split())


def test_a_figure_outside_its_limit_is_said(tmp_path):
    sets = {CORNER: mismatch_set.read_corner(make_set(tmp_path) / CORNER, CORNER, 3)}
    tight = dict(LIMITS, tap_trimmed_error=mismatch_set.Limit(-2.0, 2.0, mismatch_set.CORNERS))
    text = " ".join(mismatch_set.section(sets, tight, 3, "extracted").split())
    assert "Not every die passed: tap_trimmed_error is not met at ss_1v62_m40." in text


def test_rejected_die_is_counted(tmp_path):
    root = make_set(tmp_path)
    log = root / CORNER / "spec" / "trim" / f"{CORNER}_sample_3" / "command.log"
    log.write_text("trim bench failed: StepError: tap code 40 reads 0.901 V\n"
                   + "\n".join(trim_log(3).splitlines()[:9]) + "\n")
    untrimmed, trims = mismatch_set.read_corner(root / CORNER, CORNER, 3)
    assert [d.rejected for d in trims] == ["", "", "tap"]
    log.write_text(log.read_text() + "tap_code = 4o\n")
    with pytest.raises(mismatch_set.DatasheetError):
        mismatch_set.read_corner(root / CORNER, CORNER, 3)
    log.write_text(log.read_text().replace("tap_code = 4o\n", "Traceback (most recent call last):\n"))
    with pytest.raises(mismatch_set.SetError):
        mismatch_set.read_corner(root / CORNER, CORNER, 3)
    text = mismatch_set.section({CORNER: (untrimmed, trims)}, LIMITS, 3, "extracted")
    assert "| 2 | 32 to 33 | 1 of 3 |" in text
    assert "0 dies failed VOUT's trim and 1 the tap's" in " ".join(text.split())


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("error_mv = 0.2000\n", "error_mv = 0.2x\n", 1),
    lambda t: t.replace("tap_code = 33\n", ""),
    lambda t: t.replace("* vdd=1.98 temp=125 iload=0.0001\n", ""),
    lambda t: t.replace("tap_error_mv = 0.2000\n", "", 1),
    lambda t: t + "trim bench failed: SpiceError: no convergence\n",
    lambda t: t.replace("error_mv = 0.2000\n", "error_mv = nan\n", 1),
])
def test_garbled_trim_log_fails(tmp_path, edit):
    root = make_set(tmp_path)
    log = root / CORNER / "spec" / "trim" / f"{CORNER}_sample_2" / "command.log"
    log.write_text(edit(log.read_text()))
    with pytest.raises(mismatch_set.DatasheetError):
        mismatch_set.read_corner(root / CORNER, CORNER, 3)


def test_missing_logs_fail(tmp_path):
    root = make_set(tmp_path)
    with pytest.raises(mismatch_set.SetError):
        mismatch_set.read_corner(root / CORNER, CORNER, 4)
    (root / CORNER / "spec" / "untrimmed" / f"{CORNER}_temp_125_sample_2" / "run.log").unlink()
    with pytest.raises(mismatch_set.SetError):
        mismatch_set.read_corner(root / CORNER, CORNER, 3)
    with pytest.raises(mismatch_set.SetError):
        mismatch_set.read_corner(tmp_path / "tt_1v80_27", "tt_1v80_27", 3)


def test_garbled_untrimmed_log_fails(tmp_path):
    root = make_set(tmp_path)
    log = root / CORNER / "spec" / "untrimmed" / f"{CORNER}_temp_-40_sample_1" / "run.log"
    log.write_text(log.read_text() + "error_mv = 2.0\n")
    with pytest.raises(mismatch_set.SetError):
        mismatch_set.read_corner(root / CORNER, CORNER, 3)
    log.write_text(untrimmed_log("1.0e"))
    with pytest.raises(mismatch_set.DatasheetError):
        mismatch_set.read_corner(root / CORNER, CORNER, 3)


def test_limits_come_from_the_configuration(tmp_path):
    (tmp_path / "limits.toml").write_text(
        '[[spec]]\nname = "untrimmed_in_range"\nmin = -46.5\nmax = 46.5\ncorners = ["ss_1v62_m40"]\n'
        '[[spec]]\nname = "trimmed_error"\nmin = -5.0\nmax = 5.0\n')
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{tmp_path / "limits.toml"}"\n'
                      '[[spec]]\nname = "tap_untrimmed_in_range"\nmin = -15.5\nmax = 15.5\n'
                      '[[spec]]\nname = "tap_trimmed_error"\nmin = -3.75\nmax = 3.75\n')
    limits = mismatch_set.row_limits(config)
    assert limits["untrimmed_in_range"] == mismatch_set.Limit(-46.5, 46.5, ("ss_1v62_m40",))
    assert limits["tap_trimmed_error"].share(-3.0) == pytest.approx(80.0)
    config.write_text('[[spec]]\nname = "trimmed_error"\nmin = -5.0\nmax = 5.0\n')
    with pytest.raises(mismatch_set.SetError):
        mismatch_set.row_limits(config)


def test_main_writes_section_2_only(tmp_path):
    root = make_set(tmp_path / "mc")
    doc = tmp_path / "mismatch-set.md"
    doc.write_text("# set\n\n## 1. Dies\n\nkept\n\n## 2. Results\n\nold\n\n## 3. Run\n\nkept too\n")
    assert mismatch_set.main(["--mc", str(root), "--samples", "3", "--corners", CORNER,
                              "--doc", str(doc)]) == 0
    text = doc.read_text()
    assert text.startswith("# set\n\n## 1. Dies\n\nkept\n\n## 2. Results\n\n<!--")
    assert "old" not in text and text.endswith("## 3. Run\n\nkept too\n")
    assert "-6.50 mV" in text

    (root / CORNER / "spec" / "trim" / f"{CORNER}_sample_1" / "command.log").write_text("garbled\n")
    assert mismatch_set.main(["--mc", str(root), "--samples", "3", "--corners", CORNER,
                              "--doc", str(doc)]) == 1
    doc.write_text("# set\n\n## 3. Run\n")
    assert mismatch_set.main(["--mc", str(root), "--samples", "3", "--corners", CORNER,
                              "--doc", str(doc)]) == 1
