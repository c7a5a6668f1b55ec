# ===========================================================================
# test_rtl_constants.py   loop-logic constants read by the benches
# ===========================================================================
import pytest

from mamspineclock import rtl

FILTER = """module loop_filter #(
    parameter int          KI_TRACK         = 11,
    parameter int          FRACTION_BITS    = 12
) ();
endmodule
"""


def table_text(bands=range(64), setting=lambda band: 4 + band % 12, target=lambda band: 0.29 + band / 200):
    lines = ["    always_comb begin", "        case (band)"]
    for band in bands:
        lines.append("            6'd%d: begin setting = 4'd%d; counts_a_band = 8'd40; end"
                     "  // 2.50 counts, 4.0 %%, tt, 0.50, target %.3f ps" % (band, setting(band), target(band)))
    return "\n".join(lines + ["        endcase", "    end"]) + "\n"


def test_tracking_integral_known_answer(tmp_path):
    path = tmp_path / "loop_filter.sv"
    path.write_text(FILTER)
    assert rtl.tracking_integral(path) == pytest.approx(11 / 4096)
    path.write_text(FILTER.replace("= 12", "= 10"))
    assert rtl.tracking_integral(path) == pytest.approx(11 / 1024)


@pytest.mark.parametrize("text", [FILTER.replace("KI_TRACK", "KI_TRACKING"),
                                  FILTER.replace("FRACTION_BITS    = 12", "FRACTION_BITS    = x"),
                                  FILTER + FILTER,
                                  FILTER.replace("= 11", "= 0")])
def test_tracking_integral_refuses_a_missing_or_garbled_parameter(tmp_path, text):
    path = tmp_path / "loop_filter.sv"
    path.write_text(text)
    with pytest.raises(rtl.LogicError):
        rtl.tracking_integral(path)


def test_tracking_integral_of_a_missing_file_fails(tmp_path):
    with pytest.raises(rtl.LogicError):
        rtl.tracking_integral(tmp_path / "none.sv")


def test_band_targets_known_answer(tmp_path):
    path = tmp_path / "band_table.sv"
    path.write_text(table_text())
    table = rtl.band_targets(path)
    assert table[0] == (4, pytest.approx(0.29))
    assert table[13] == (5, pytest.approx(0.355))
    assert table[63] == (7, pytest.approx(0.605))


@pytest.mark.parametrize("text", [table_text(bands=range(63)),
                                  table_text() + table_text(bands=[5]),
                                  table_text().replace("target 0.290 ps", "0.290 ps"),
                                  table_text(setting=lambda band: 0)
                                  .replace("setting = 4'd0;", "setting = 4'd16;", 1)])
def test_band_targets_refuse_a_missing_or_garbled_table(tmp_path, text):
    path = tmp_path / "band_table.sv"
    path.write_text(text)
    with pytest.raises(rtl.LogicError):
        rtl.band_targets(path)
