import numpy as np
import pandas as pd
import pytest

from jetskew.runs.dataset import DataError, read_frame, write_frame

COLUMN = "clk_q_delay_rise_g00"


def samples(values=(0.301, 0.302, 0.303)):
    # seeds unlike the line numbers, so that a message naming a line cannot pass for one naming a seed
    return pd.DataFrame({"seed": [11, 12, 13], "deck_hash": ["27ae6095", "27ae6095", "8c8f7230"],
                         COLUMN: list(values), "failures": ["", "", ""]})


def nominal():
    deck = "sky130_fd_sc_hd__dfxtp_4.capacitance"
    return pd.DataFrame({"measure": ["charge_clk_rise", "charge_clk_fall", "charge_d_rise"],
                         "value": [0.00203678889, 0.00203715556, 0.00169391111],
                         "deck": [deck] * 3, "deck_hash": ["8c8f7230"] * 3})


def written(frame, folder, name="sky130_fd_sc_hd__dfxtp_4.csv.gz"):
    path = folder / name
    write_frame(frame, path)
    return path


def with_word(frame, row, column, word="abc"):
    frame = frame.astype({column: object})
    frame.loc[row, column] = word
    return frame


def refused(path):
    with pytest.raises(DataError) as error:
        read_frame(path)
    message = str(error.value)
    assert str(path) in message
    return message


# values just inside

def test_a_failed_value_reads_as_nan(tmp_path):
    frame = samples((0.301, np.nan, 0.303))
    frame.loc[1, "failures"] = "js_clk_q_delay_rise_g00: out of interval"
    read = read_frame(written(frame, tmp_path))
    assert read[COLUMN].isna().tolist() == [False, True, False]
    assert read[COLUMN].iloc[2] == pytest.approx(0.303)
    assert read["failures"].tolist() == ["", "js_clk_q_delay_rise_g00: out of interval", ""]
    assert read["seed"].tolist() == [11, 12, 13]


def test_text_columns_may_hold_words(tmp_path):
    frame = with_word(with_word(samples(), 0, "deck_hash", "abc"), 2, "failures", "ngspice: exit code 1")
    read = read_frame(written(frame, tmp_path))
    assert read["deck_hash"].tolist() == ["abc", "27ae6095", "8c8f7230"]
    assert read["failures"].tolist() == ["", "", "ngspice: exit code 1"]


def test_whole_seeds_written_as_floats_read_as_integers(tmp_path):
    frame = samples().astype({"seed": float})
    read = read_frame(written(frame, tmp_path))
    assert read["seed"].tolist() == [11, 12, 13]
    assert read["seed"].dtype.kind == "i"


# words and broken numbers

@pytest.mark.parametrize("row, seed", [(0, 11), (1, 12), (2, 13)])
def test_a_word_in_a_number_column_names_file_seed_and_column(tmp_path, row, seed):
    message = refused(written(with_word(samples(), row, COLUMN), tmp_path))
    assert f"seed {seed}," in message
    assert f"column {COLUMN}" in message
    assert "'abc'" in message


@pytest.mark.parametrize("rows, seed", [((0, 2), 11), ((2, 0), 11)])
def test_the_first_bad_row_in_the_file_is_named(tmp_path, rows, seed):
    frame = with_word(with_word(samples(), rows[0], COLUMN, "abc"), rows[1], COLUMN, "x1")
    message = refused(written(frame, tmp_path))
    assert f"seed {seed}," in message
    assert ("'abc'" if rows[0] == 0 else "'x1'") in message


def test_a_word_in_a_gzip_free_table_is_refused_the_same_way(tmp_path):
    message = refused(written(with_word(samples(), 1, COLUMN), tmp_path, "sky130_fd_sc_hd__dfxtp_4.csv"))
    assert f"seed 12, column {COLUMN}" in message


# The rows of a nominal table share their deck, so only the measure tells them apart.
def test_a_bad_nominal_value_names_its_measure(tmp_path):
    message = refused(written(with_word(nominal(), 1, "value"), tmp_path, "sky130_fd_sc_hd__dfxtp_4.csv"))
    assert "column value" in message
    assert "charge_clk_fall" in message


@pytest.mark.parametrize("seed", ["12.5", "", "abc"])
def test_a_seed_that_is_not_a_whole_number_is_refused(tmp_path, seed):
    message = refused(written(with_word(samples(), 1, "seed", seed), tmp_path))
    assert "column seed" in message


# cut, empty, garbled and missing files

@pytest.mark.parametrize("kept", ["header", "half", "all but one byte"])
def test_a_cut_gzip_file_is_refused(tmp_path, kept):
    whole = written(samples(), tmp_path, "whole.csv.gz").read_bytes()
    size = {"header": 10, "half": len(whole) // 2, "all but one byte": len(whole) - 1}[kept]
    path = tmp_path / "sky130_fd_sc_hd__dfxtp_4.csv.gz"
    path.write_bytes(whole[:size])
    refused(path)


@pytest.mark.parametrize("name", ["sky130_fd_sc_hd__dfxtp_4.csv", "sky130_fd_sc_hd__dfxtp_4.csv.gz"])
def test_an_empty_file_is_refused(tmp_path, name):
    path = tmp_path / name
    path.write_bytes(b"")
    refused(path)


def test_a_header_without_rows_is_refused(tmp_path):
    path = written(samples().iloc[:0], tmp_path)
    assert "no rows" in refused(path)


def test_plain_text_named_gzip_is_refused(tmp_path):
    path = tmp_path / "sky130_fd_sc_hd__dfxtp_4.csv.gz"
    samples().to_csv(path, index=False, compression=None)
    refused(path)


def test_a_missing_file_is_named(tmp_path):
    path = tmp_path / "sky130_fd_sc_hd__dfxtp_4.csv.gz"
    with pytest.raises(FileNotFoundError) as error:
        read_frame(path)
    assert str(path) in str(error.value)


def test_a_plain_table_cut_within_its_last_row_is_refused(tmp_path):
    whole = written(nominal(), tmp_path, "whole.csv").read_text()
    path = tmp_path / "sky130_fd_sc_hd__dfxtp_4.csv"
    path.write_text(whole[:whole.rindex(",0.00169391111") + len(",0.00169391111")] + "\n")
    message = refused(path)
    assert "measure charge_d_rise" in message and "column deck_hash" in message
    # the same file with its last row whole is read
    path.write_text(whole)
    assert len(read_frame(path)) == 3
