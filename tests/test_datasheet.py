import pytest

from westwind import datasheet


def values_from(text, tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + text)
    return datasheet.read_values(path)


def test_mismatch_spread_takes_the_lowest_and_highest_sample(tmp_path):
    values = values_from("amplitude_mismatch_min,ss_cold sample 1,183.5,mV,x\n"
                         "amplitude_mismatch_min,ss_cold sample 2,180.0,mV,x\n"
                         "amplitude_mismatch_max,ss_cold sample 1,199.0,mV,x\n"
                         "amplitude_mismatch_max,ss_cold sample 2,201.9,mV,x\n", tmp_path)
    rows = ["amplitude_mismatch_min", "amplitude_mismatch_max"]
    assert datasheet.cell(values, rows, "ss_cold", "{:.1f}") == "180.0 to 201.9"
    assert datasheet.cell(values, rows, "tt", "{:.1f}") == ""


def test_rows_of_one_corner_are_listed_in_order(tmp_path):
    values = values_from("thd_i,tt,0.21,%,x\nthd_q,tt,0.39,%,x\n", tmp_path)
    assert datasheet.cell(values, ["thd_i", "thd_q"], "tt", "{:.2f}") == "0.21, 0.39"
    assert datasheet.cell(values, ["thd_q", "thd_i"], "tt", "{:.2f}") == "0.39, 0.21"


def test_a_missing_row_fails(tmp_path):
    values = values_from("thd_i,tt,0.21,%,x\n", tmp_path)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.table(values)


def test_a_garbled_record_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        values_from("thd_i,tt,abc,%,x\n", tmp_path)


def test_a_file_without_markers_fails(tmp_path):
    path = tmp_path / "datasheet.rst"
    path.write_text("no markers\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.write_section(path, "table", datasheet.BEGIN, datasheet.END)


def bench_logs(tmp_path, text_of):
    for corner in datasheet.CORNERS:
        folder = tmp_path / corner
        folder.mkdir()
        (folder / "command.log").write_text(text_of(corner))
    return tmp_path


def test_printed_figures_are_read_at_each_corner(tmp_path):
    runs = bench_logs(tmp_path, lambda corner: f"search: vtune 0.5\ncentre_i_mv = {len(corner)}.5\nnote = text\n")
    text = datasheet.figure_table(runs, [("centre_i_mv", "Centre of OUTI (mV)")], "{:.1f}")
    assert "Centre of OUTI (mV)" in text
    assert "     - 2.5" in text and "     - 7.5" in text
    assert text.count("     - ") == 2 * len(datasheet.CORNERS)


def test_a_figure_missing_at_one_corner_fails(tmp_path):
    runs = bench_logs(tmp_path, lambda corner: "" if corner == "ff_cold" else "centre_i_mv = 540\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figure_table(runs, [("centre_i_mv", "Centre of OUTI (mV)")])
