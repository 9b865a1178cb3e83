# ==============================================================================
#  test_coldstart.py    checks of the quick cold-start bench
# ==============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from meas import coldstart, common  # noqa: E402
from meas.common import MeasureError  # noqa: E402

RUN = """\
# coldstart fraction 0 reference phase 0.000e+00
trace 0.000000e+00 0 3 0.000000 0.000000000e+00 0.000000e+00 0
trace 4.400000e-08 1 3 0.000000 0.000000000e+00 0.000000e+00 0
trace 5.000000e-08 1 3 0.000000 0.000000000e+00 -1.250000e-09 0
trace 2.668000e-06 3 3 0.600000 3.960000000e+09 2.696180e-09 0
trace 3.150000e-06 3 4 0.600000 4.007000000e+09 2.110900e-09 0
trace 9.204000e-06 5 4 0.571400 4.000001000e+09 -2.750000e-12 0
trace 1.126800e-05 6 4 0.571400 4.000001000e+09 -2.750000e-12 0
trace 1.135000e-05 6 4 0.571600 4.000001000e+09 -2.750000e-12 1
lock_time = 1.128415e-05
"""


# ------------------------------------------------------------------------------
#  Trace lines
# ------------------------------------------------------------------------------
def test_trace_rows_in_order():
    rows = coldstart.trace_record(RUN)
    assert len(rows) == 8
    assert rows[3] == pytest.approx((2.668e-6, 3, 3, 0.6, 3.96e9, 2.69618e-9, 0))
    assert [row[1] for row in rows] == [0, 1, 1, 3, 3, 5, 6, 6]
    assert rows[-1][6] == 1


def test_trace_missing():
    with pytest.raises(MeasureError, match="no trace"):
        coldstart.trace_record("lock_time = 1e-05\n")


@pytest.mark.parametrize("line", [
    "trace 1e-06 4 4 0.5 4e9 1e-12",
    "trace 1e-06 4 4 0.5 4e9 1e-12 0 7",
    "trace 1e-06 four 4 0.5 4e9 1e-12 0",
    "trace 1e-06 4 4 nan 4e9 1e-12 0",
    "trace 1e-06 9 4 0.5 4e9 1e-12 0",
    "trace 1e-06 4 4 0.5 4e9 1e-12 2",
])
def test_trace_line_garbled(line):
    with pytest.raises(MeasureError):
        coldstart.trace_record(line + "\n")


def test_trace_back_in_time():
    text = "trace 2e-06 4 4 0.5 4e9 0 0\ntrace 1e-06 4 4 0.5 4e9 0 0\n"
    with pytest.raises(MeasureError, match="back in time"):
        coldstart.trace_record(text)


# ------------------------------------------------------------------------------
#  Table
# ------------------------------------------------------------------------------
def steady_rows(count, changes=()):
    state = 1
    rows = []
    for k in range(count):
        if k in changes:
            state += 1
        rows.append((k * 50e-9, state, 4, 0.57, 4e9, 0.0, 0))
    return rows


def test_decimate_keeps_ends_and_state_changes():
    rows = steady_rows(500, changes=(37, 38, 401))
    kept = coldstart.decimate(rows, 30)
    assert kept[0] == 0 and kept[-1] == 499
    assert {37, 38, 401} <= set(kept)
    assert 25 <= len(kept) <= 30
    assert kept == sorted(set(kept))


def test_decimate_short_trace_keeps_every_row():
    assert coldstart.decimate(steady_rows(5), 30) == [0, 1, 2, 3, 4]


def test_decimate_empty():
    with pytest.raises(MeasureError):
        coldstart.decimate([])


def test_table_lines():
    rows = coldstart.trace_record(RUN)
    lines = coldstart.table_lines(rows, [1, 4, 7], 4.0e9)
    assert len(lines) == 4
    assert lines[1].split() == ["#", "0.044", "BIAS", "3", "0.0000", "off", "0.00", "0"]
    assert lines[2].split() == ["#", "3.150", "BAND_SEARCH", "4", "0.6000", "7.000", "2110.90", "0"]
    assert lines[3].split()[1:3] == ["11.350", "LOCKED"]


# ------------------------------------------------------------------------------
#  Divider view
# ------------------------------------------------------------------------------
SCHEMATIC = ".subckt cml_div2 a b\nm1 a b 0 0 sg13_lv_nmos\n.ends cml_div2\n"


def test_divider_by_hand_is_schematic():
    assert common.divider_text_view(None, SCHEMATIC) == "schematic"


def test_divider_same_text_is_schematic():
    netlist = ".subckt other x\n.ends\n" + SCHEMATIC.replace(" ", "  ").upper()
    assert common.divider_text_view(netlist, SCHEMATIC) == "schematic"


def test_divider_other_text_is_extracted():
    netlist = ".subckt cml_div2 a b\nm1 a b 0 0 sg13_lv_nmos\nc1 a 0 1.2f\n.ends\n"
    assert common.divider_text_view(netlist, SCHEMATIC) == "extracted"


def test_divider_missing():
    with pytest.raises(MeasureError):
        common.divider_text_view(".subckt other x\n.ends\n", SCHEMATIC)


# ------------------------------------------------------------------------------
#  Parameter lines
# ------------------------------------------------------------------------------
def test_parameter_lines_cut_long_lists():
    text = ("# model parameters, tt\n"
            "vdd 1.2  # corner tt, 27 C\n"
            "dtc_delay " + " ".join(f"{1.5e-9 + k * 8e-12:.6g}" for k in range(128))
            + "  # deck dtc, tt\n")
    lines = coldstart.parameter_lines(text)
    assert lines == ["# model parameters, tt",
                     "# vdd 1.2  # corner tt, 27 C",
                     "# dtc_delay 128 values, 1.5e-09 to 2.516e-09  # deck dtc, tt"]


def test_parameter_lines_keep_short_lists():
    line = "div_sense 3.9e+09 0.006 4e+09 0.007 4.1e+09 0.019  # decks sense_*"
    assert coldstart.parameter_lines(line) == ["# " + line]
