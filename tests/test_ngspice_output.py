# ----------------------------------------------------------------------------
# test_ngspice_output.py   ngspice table and printed value readers
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from felsa.ngspice_output import kit_capacitors, printed, read_cint, read_listing, read_printed, read_shown, read_table

TABLE = """ frequency       v(b)            v(b)            i(v1)           i(v1)
 1.00000000e+03  9.99960523e-01 -6.28293727e-03 -3.94768591e-08 -6.28293727e-06
 1.00000000e+04  9.96067682e-01 -6.25847783e-02 -3.93231759e-06 -6.25847783e-05
"""


def test_complex_pairs(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(TABLE)
    table = read_table(path, ["v(b)", "i(v1)"])
    assert np.allclose(table["frequency"], [1e3, 1e4])
    assert table["v(b)"][1] == pytest.approx(0.996067682 - 0.0625847783j)
    assert table["i(v1)"][0].imag == pytest.approx(-6.28293727e-06)


def test_real_columns(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text(" time v(out) v(x)\n 0 0.8 0.79\n 1e-6 0.7 0.8\n")
    table = read_table(path, ["v(out)", "v(x)"])
    assert np.allclose(table["v(out)"], [0.8, 0.7])
    assert np.allclose(table["v(x)"], [0.79, 0.8])


@pytest.mark.parametrize("text", ["", " time v(out)\n", " time v(out)\n 0 0.8\n 1e-6\n", " time v(out)\n 0 nope\n"])
def test_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_table(path, ["v(out)"])


def test_missing(tmp_path):
    with pytest.raises(ValueError):
        read_table(tmp_path / "absent.txt", ["v(out)"])
    path = tmp_path / "tran.txt"
    path.write_text(" time v(out)\n 0 0.8\n")
    with pytest.raises(ValueError):
        read_table(path, ["v(x)"])


def test_printed_value_last_of_its_name(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("cint_farad = 1.0e-11\ncint_farad_total = 3\nxcint_farad = 4\ncint_farad = 1.13e-11\n")
    assert read_printed(path, "cint_farad") == pytest.approx(1.13e-11)


@pytest.mark.parametrize("text", ["other = 1\n", "cint_farad = \n", "cint_farad = 1.0e-11x\n", "cint_farad = nan\n"])
def test_printed_value_missing_or_garbled(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_printed(path, "cint_farad")


def test_printed_value_without_a_log(tmp_path):
    with pytest.raises(ValueError):
        read_printed(tmp_path / "run.log", "cint_farad")


def test_printed_value_only_one():
    assert printed("let done\nfelsa_value = 1.0034e-11\n", "felsa_value", only=True) == pytest.approx(1.0034e-11)


@pytest.mark.parametrize("text", ["felsa_value = ", "felsa_value = 1e-11\nfelsa_value = 2e-11", "felsa_value = ten", ""])
def test_printed_value_only_one_refuses(text):
    with pytest.raises(ValueError):
        printed(text, "felsa_value", only=True)


# ----------------------------------------------------------------------------
# show listings
# ----------------------------------------------------------------------------

SHOWN = """c.xcolumn.xctia.cw5:
    model              = C
capacitance                 2e-15
c.xcolumn.xctia.x3.c1:
    model              = C
capacitance                 1.25e-12
c.xcolumn.xctia.x12.c1:
    model              = C
capacitance                 1.2e-12
c.xcolumn.xcore.x29.c1:
    model              = C
capacitance                 1.8e-12
c.xcolumn.xctia.xcint1.xinner.c1:
    model              = C
capacitance                 7e-13
"""


# an expanded listing of the same capacitors: two Cint units of an extracted
# CTIA, one of the core's compensation units, a wire capacitor between x and
# vout, a plain schematic capacitor named c1 and a nested kit unit on x alone
LISTED = """\tFelsa column

     1 : felsa column
  7770 : c.xcolumn.xctia.cw5 xcolumn.x vout 2e-15
  4054 : c.xcolumn.xctia.x3.c1 xcolumn.x vout c=    1.250000000000000e-12
  4054 : c.xcolumn.xctia.x12.c1 vout xcolumn.x c=    1.200000000000000e-12
  4054 : c.xcolumn.xcore.x29.c1 xcolumn.xcore.xactive_gate vdd c=    1.800000000000000e-12
    12 : c.xcolumn.xctia.xcint1.xinner.c1 xcolumn.x 0 c=    7.000000000000000e-13
    14 : c.xcolumn.xwire.c1 xcolumn.x vout 3e-15
    20 : r1 in vout 1k
"""


def test_shown_capacitors(tmp_path):
    path = tmp_path / "capacitors.txt"
    path.write_text(SHOWN)
    values = read_shown(path, "capacitance")
    assert values["c.xcolumn.xctia.cw5"] == pytest.approx(2e-15)
    assert values["c.xcolumn.xcore.x29.c1"] == pytest.approx(1.8e-12)


def test_kit_capacitors_between_nets(tmp_path):
    shown, listing = tmp_path / "capacitors.txt", tmp_path / "listing.txt"
    shown.write_text(SHOWN)
    listing.write_text(LISTED)
    values, listed = read_shown(shown, "capacitance"), read_listing(listing)
    assert listed["c.xcolumn.xctia.x12.c1"] == ("vout", "xcolumn.x", "c=")
    assert "r1" not in listed
    total, count = kit_capacitors(values, listed, ("xcolumn.x", "vout"))
    assert count == 2
    assert total == pytest.approx(2.45e-12)


def test_kit_capacitors_absent_or_unvalued(tmp_path):
    listing = tmp_path / "listing.txt"
    listing.write_text(LISTED)
    listed = read_listing(listing)
    with pytest.raises(ValueError):
        kit_capacitors({"c.xcolumn.xctia.cw5": 2e-15}, listed, ("xcolumn.x", "vdd"))
    with pytest.raises(ValueError):
        kit_capacitors({"c.xcolumn.xctia.x3.c1": 1.25e-12}, listed, ("xcolumn.x", "vout"))


def test_cint_of_the_column(tmp_path):
    shown, listing = tmp_path / "capacitors.txt", tmp_path / "listing.txt"
    listing.write_text(LISTED)
    shown.write_text(SHOWN.replace("1.25e-12", "5.25e-12").replace("1.2e-12", "5.2e-12"))
    cint, units = read_cint(shown, listing)
    assert units == 2 and cint == pytest.approx(10.45e-12)


def test_cint_far_from_10_pf_fails(tmp_path):
    # the two units of SHOWN make 2.45 pF
    shown, listing = tmp_path / "capacitors.txt", tmp_path / "listing.txt"
    shown.write_text(SHOWN)
    listing.write_text(LISTED)
    with pytest.raises(ValueError):
        read_cint(shown, listing)


@pytest.mark.parametrize("text", ["", "     1 : felsa column\n  20 : r1 in vout 1k\n",
                                  "  14 : c.xcolumn.xwire.c1 xcolumn.x\n"])
def test_listing_garbled(tmp_path, text):
    path = tmp_path / "listing.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_listing(path)


@pytest.mark.parametrize("text", [
    "",
    "c.a:\ncapacitance   1e-12  2e-12\n",
    "c.a:\n    model   = C\nc.b:\ncapacitance   1e-12\n",
    "c.a:\n    model   = C\n",
    "c.a:\ncapacitance   wide\n",
])
def test_shown_garbled(tmp_path, text):
    path = tmp_path / "capacitors.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_shown(path, "capacitance")
