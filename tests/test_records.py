"""Tests of clovane.records: known answers, both orders, and missing or garbled input."""

import cmath
import math

import pytest

from clovane import records
from clovane.records import RecordError

LOG = """two_tone: product at code 3, -25 dBm
code = 4
code_ratio = 3.92338
run_code = 3
im3_dbc = -61.5
im3_floor_margin_db = 36.2
iip3_dbm = 5.75
"""
SUMMARY = ("two_tone_code3 tt: code=4, code_ratio=3.9234, run_code=3, im3_dbc=-61.5, "
           "im3_floor_margin_db=36.2, iip3_dbm=5.75\n"
           "Not a sign-off. Schematic of tails and 6 more; runs in /tmp/x/spec\n")
REFUSED_LOG = """code = 4
code_ratio = 3.92
im3_floor_margin_db = 12.4
two_tone failed: the 20 MHz product at code 4, -35 dBm stands 12.4 dB above the one-tone floor, less than 20.0 dB: it would measure the floor
"""
REFUSED_SAYS = ("two_tone_minus35dbm tt: the command of bench two_tone_minus35dbm exited with 1: two_tone "
                "failed: the 20 MHz product at code 4, -35 dBm stands 12.4 dB above the one-tone floor, "
                "less than 20.0 dB: it would measure the floor; see /tmp/x/command.log\n")


def print_progress(message):
    print(f"test_records: {message}", flush=True)


# ---- printed figures

def test_log_figures_in_order():
    print_progress("a bench's log")
    figures = records.parse_log(LOG, "log")
    assert list(figures) == ["code", "code_ratio", "run_code", "im3_dbc", "im3_floor_margin_db", "iip3_dbm"]
    assert figures["im3_dbc"] == -61.5 and figures["code_ratio"] == 3.92338


@pytest.mark.parametrize("text", ["iip3_dbm = nan\n", "iip3_dbm = 5.7 dBm\n", "iip3_dbm = \n5\n",
                                  "iip3_dbm = 1\niip3_dbm = 2\n"])
def test_garbled_log_fails(text):
    with pytest.raises(RecordError):
        records.parse_log(text, "log")


def test_summary_figures():
    print_progress("signoff's summary line")
    figures = records.parse_summary(SUMMARY, "two_tone_code3", "tt")
    assert figures == {"code": 4, "code_ratio": 3.9234, "run_code": 3, "im3_dbc": -61.5,
                       "im3_floor_margin_db": 36.2, "iip3_dbm": 5.75}


@pytest.mark.parametrize("text", ["", "two_tone_code3 tt: code=4, iip3_dbm\n", "two_tone_code3 tt: code=four\n",
                                  "two_tone_code3 tt: code=4\ntwo_tone_code3 tt: code=4\n"])
def test_garbled_or_missing_summary_fails(text):
    with pytest.raises(RecordError):
        records.parse_summary(text, "two_tone_code3", "tt")


def test_measured_run():
    run = records.read_run("two_tone_code3", "tt", 0, SUMMARY, LOG)
    assert run.status == "measured" and run.figures["iip3_dbm"] == 5.75 and run.reason == ""


def test_summary_that_disagrees_with_the_log_fails():
    # the summary's 5 digits of code_ratio agree with the log's 6; a changed figure does not
    with pytest.raises(RecordError):
        records.read_run("two_tone_code3", "tt", 0, SUMMARY.replace("5.75", "6.75"), LOG)
    with pytest.raises(RecordError):
        records.read_run("two_tone_code3", "tt", 0, SUMMARY.replace("3.9234", "3.9244"), LOG)
    with pytest.raises(RecordError):
        records.read_run("two_tone_code3", "tt", 0, SUMMARY, None)


def test_refused_point_is_kept_under_the_floor():
    print_progress("a point under the floor")
    run = records.read_run("two_tone_minus35dbm", "tt", 1, REFUSED_SAYS, REFUSED_LOG)
    assert run.status == "under the floor"
    assert run.figures["im3_floor_margin_db"] == 12.4
    assert "12.4 dB above the one-tone floor" in run.reason


def test_other_failures_and_a_missing_bench():
    crashed = records.read_run("two_tone_code5", "tt", 1,
                               "two_tone_code5 tt: the command of bench two_tone_code5 exited with 1: "
                               "two_tone failed: ngspice failed on two_tone_code5 (exit -15)\n",
                               "code = 4\ntwo_tone failed: ngspice failed on two_tone_code5 (exit -15)\n")
    assert crashed.status == "failed" and "exit -15" in crashed.reason
    absent = records.read_run("model", "tt", 2, "SIGNOFF ERROR: there is no bench model; there are: rf_gain\n", None)
    assert absent.status == "no bench" and absent.figures == {}
    silent = records.read_run("two_tone", "tt", 1, "", None)
    assert silent.status == "failed" and "exited with 1" in silent.reason


# ---- slopes

def test_slopes_known_answer():
    print_progress("slope fit")
    # fundamental -40 + P dBm, product -30 + 3 P dBm: the lines cross at -5 dBm
    points = {p: (-40.0 + p, -30.0 + 3.0 * p) for p in (-35.0, -30.0, -25.0, -20.0)}
    slopes = records.fit_slopes(points)
    assert slopes.fund.slope == pytest.approx(1.0, abs=1e-9)
    assert slopes.im3.slope == pytest.approx(3.0, abs=1e-9)
    assert slopes.ratio == pytest.approx(3.0, abs=1e-9)
    assert slopes.iip3_dbm == pytest.approx(-5.0, abs=1e-9)
    assert slopes.powers == (-35.0, -30.0, -25.0, -20.0)
    assert slopes.im3.worst_residual == pytest.approx(0.0, abs=1e-9)


def test_slope_of_a_compressing_product():
    # a product that bends off 3:1 at the top: least squares over four points, by hand
    points = {-35.0: (-75.0, -135.0), -30.0: (-70.0, -120.0), -25.0: (-65.0, -105.0), -20.0: (-60.0, -93.0)}
    slopes = records.fit_slopes(points)
    assert slopes.im3.slope == pytest.approx(2.82, abs=1e-9)
    assert slopes.ratio == pytest.approx(2.82, abs=1e-9)
    assert slopes.im3.worst_residual == pytest.approx(1.2, abs=1e-9)


def test_slope_in_either_order():
    forward = {-35.0: (-75.0, -135.0), -25.0: (-65.0, -105.0), -20.0: (-60.0, -90.0)}
    backward = dict(reversed(list(forward.items())))
    assert records.fit_slopes(forward) == records.fit_slopes(backward)


@pytest.mark.parametrize("points", [{}, {-25.0: (-65.0, -105.0)}, {-25.0: (-65.0, math.nan), -20.0: (-60.0, -90.0)},
                                    {-25.0: (-65.0,), -20.0: (-60.0, -90.0)}, [(-25.0, -65.0, -105.0)],
                                    {-25.0: (-65.0, -105.0), -20.0: (-70.0, -90.0)}])
def test_slope_refuses_bad_points(points):
    with pytest.raises(RecordError):
        records.fit_slopes(points)


# ---- RF-optimal code

def linear_products(null, slope=0.01, quadrature=0.0):
    """A product linear in code through zero at the null, plus a constant part in quadrature."""
    return {code: slope * (code - null) + 1j * quadrature for code in records.CODES}


def test_fractional_null_known_answer():
    print_progress("RF-optimal code")
    optimum = records.rf_optimum(linear_products(3.6))
    assert optimum.code == 4
    assert optimum.fraction == pytest.approx(3.6, abs=1e-12)
    assert optimum.depth == pytest.approx(0.0, abs=1e-15)
    assert optimum.reason == ""


def test_null_with_a_quadrature_residue_and_a_phase():
    rotated = {code: z * cmath.exp(1j * 0.7) for code, z in linear_products(4.3, quadrature=0.002).items()}
    optimum = records.rf_optimum(rotated)
    assert optimum.code == 4
    assert optimum.fraction == pytest.approx(4.3, abs=1e-12)
    assert optimum.depth == pytest.approx(0.002, rel=1e-9)


def test_least_product_in_either_order():
    products = linear_products(2.2)
    backward = dict(reversed(list(products.items())))
    assert records.rf_optimum(products) == records.rf_optimum(backward)
    assert records.rf_optimum(backward).code == 2
    assert records.rf_optimum(backward).fraction == pytest.approx(2.2, abs=1e-12)


def test_sign_of_the_slope_does_not_move_the_null():
    negative = {code: -z for code, z in linear_products(5.4).items()}
    assert records.rf_optimum(negative).fraction == pytest.approx(5.4, abs=1e-12)


def test_null_at_the_end_of_the_range_has_no_fraction():
    optimum = records.rf_optimum(linear_products(7.8))
    assert optimum.code == 7 and optimum.fraction is None and "end of the range" in optimum.reason


def test_bent_product_has_no_fraction():
    bent = linear_products(3.5)
    bent[4] = 0.03
    optimum = records.rf_optimum(bent)
    assert optimum.code == 3 and optimum.fraction is None and "not linear" in optimum.reason


@pytest.mark.parametrize("broken", [{"drop": 5}, {"set": (2, 0.0)}, {"set": (2, complex(math.nan, 0))},
                                    {"set": (2, "small")}])
def test_missing_or_garbled_products_fail(broken):
    products = linear_products(3.6)
    if "drop" in broken:
        del products[broken["drop"]]
    else:
        code, value = broken["set"]
        products[code] = value
    with pytest.raises(RecordError):
        records.rf_optimum(products)


def test_half_step_aim():
    assert records.within_half_step(3.6, 3.92)
    assert not records.within_half_step(3.4, 3.92)
    assert not records.within_half_step(4.5, 3.92)
    with pytest.raises(RecordError):
        records.within_half_step(None, 3.92)


def test_shortened_summary_and_a_missed_row():
    print_progress("a shortened summary, and a row that signoff judged missed")
    log = "iip3_dbm = 6.7174\ncg_db = 9.849\nnf_ssb_db = 16.1218\n"
    said = ("model ss_cold: iip3_dbm=6.7174, cg_db=9.849 and 1 more\n"
            "row back_end_iip3, missed on the schematic: 11.5705 dBm (at least 13) at ss_cold\n")
    assert records.parse_summary(said, "model", "ss_cold") == {"iip3_dbm": 6.7174, "cg_db": 9.849}
    run = records.read_run("model", "ss_cold", 1, said, log)
    assert run.status == "measured" and run.figures["nf_ssb_db"] == 16.1218
    assert "back_end_iip3" in run.reason
    with pytest.raises(RecordError):
        records.read_run("model", "ss_cold", 1, said.replace("9.849", "9.949"), log)
    crashed = records.read_run("model", "ss_cold", 1, said + "model ss_cold: the command of bench model "
                               "exited with 1: model failed: ngspice failed\n",
                               log + "model failed: ngspice failed\n")
    assert crashed.status == "failed"


# ---- a page of corner sections

HEADINGS = {"tt": "tt (tt, 1.8 V, 27 C)", "ss_hot": "ss_hot (ss, 1.71 V, 85 C)"}
PAGE = """# Two-tone code sweep

About the page.

## tt (tt, 1.8 V, 27 C)

### Results

| code | IIP3 |


## ss_hot (ss, 1.71 V, 85 C)

### Results

| 5 | 7.32 |
"""


def test_corner_sections_keeps_each_corner_with_its_heading():
    sections = records.corner_sections(PAGE, HEADINGS)
    print(f"sections: {sorted(sections)}")
    assert list(sections) == ["tt", "ss_hot"]
    assert sections["tt"] == ["## tt (tt, 1.8 V, 27 C)", "", "### Results", "", "| code | IIP3 |", ""]
    assert sections["ss_hot"][0] == "## ss_hot (ss, 1.71 V, 85 C)"
    assert sections["ss_hot"][-2:] == ["| 5 | 7.32 |", ""]
    assert records.corner_sections("# Title\n\nNo corner yet.\n", HEADINGS) == {}


@pytest.mark.parametrize("page", [PAGE + "\n## Run\n", PAGE + "\n## tt (tt, 1.8 V, 27 C)\n",
                                  PAGE.replace("## ss_hot (ss, 1.71 V, 85 C)", "## ss_hot")])
def test_corner_sections_refuses_another_layout(page):
    with pytest.raises(RecordError):
        records.corner_sections(page, HEADINGS)
