import pytest

from khasm import datasheet


def write(path, records):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},mV,schematic\n"
                                                              for row, where, value in records))
    return path


def test_lowest_highest_and_typical_median(tmp_path):
    path = write(tmp_path / "values.csv", [
        ("offset_trimmed", "tt sample 1", 0.2), ("offset_trimmed", "tt sample 2", -0.1),
        ("offset_trimmed", "tt sample 3", 0.05), ("offset_trimmed", "slow_cold sample 1", -0.4),
        ("offset_trimmed", "fast_hot sample 1", 0.3),
    ])
    values = datasheet.read_values(path)
    [line] = datasheet.summarise(values["offset_trimmed"], "offset", "mV", "+/-1.5", "extracted core")
    assert (line.low, line.low_at) == (-0.4, "slow_cold")
    assert (line.high, line.high_at) == (0.3, "fast_hot")
    assert line.typical == pytest.approx(0.05)
    assert line.condition == ""


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_in_either_order(tmp_path, order):
    records = [("settling", "slow_hot", 108.0), ("settling", "tt", 93.0), ("settling", "fast_hot", 112.0)][::order]
    values = datasheet.read_values(write(tmp_path / "values.csv", records))
    [line] = datasheet.summarise(values["settling"], "settling", "ns", "250 max", "extracted core")
    assert (line.low_at, line.high_at, line.typical) == ("tt", "fast_hot", 93.0)


def test_conditions_get_lines_of_their_own(tmp_path):
    values = datasheet.read_values(write(tmp_path / "values.csv", [
        ("bandwidth", "tt load_pct=5", 9.4), ("bandwidth", "tt load_pct=100", 17.8),
        ("bandwidth", "fast_hot load_pct=5", 7.2), ("bandwidth", "fast_hot load_pct=100", 15.0),
    ]))
    lines = datasheet.summarise(values["bandwidth"], "bandwidth", "MHz", "4 min", "extracted core")
    assert [(line.condition, line.low, line.typical) for line in lines] == [
        ("load_pct=5", 7.2, 9.4), ("load_pct=100", 15.0, 17.8)]
    assert datasheet.cells(lines[0])[1] == "5% FS"


def test_limit_words():
    assert datasheet.limit_text({"min": -1.5, "max": 1.5}) == "+/-1.5"
    assert datasheet.limit_text({"min": 4}) == "4 min"
    assert datasheet.limit_text({"max": 60, "stretch": True}) == "60 max (stretch)"
    assert datasheet.limit_text({"stretch": True}) == "reported"


def test_a_row_without_a_typical_value_fails(tmp_path):
    values = datasheet.read_values(write(tmp_path / "values.csv", [("settling", "fast_hot", 112.0)]))
    with pytest.raises(datasheet.TableError):
        datasheet.summarise(values["settling"], "settling", "ns", "250 max", "extracted core")


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.TableError):
        datasheet.read_values(tmp_path / "absent.csv")
    with pytest.raises(datasheet.TableError):
        datasheet.read_values(write(tmp_path / "values.csv", [("settling", "tt", "fast")]))
    (tmp_path / "other.csv").write_text("a,b\n1,2\n")
    with pytest.raises(datasheet.TableError):
        datasheet.read_values(tmp_path / "other.csv")


def test_a_run_without_a_listed_row_fails(tmp_path):
    values = datasheet.read_values(write(tmp_path / "values.csv", [("settling", "tt", 93.0)]))
    with pytest.raises(datasheet.TableError):
        datasheet.table(values)


def test_readme_part_between_markers_is_replaced():
    text = f"intro\n{datasheet.BEGIN}\nold table\n{datasheet.END}\nrest\n"
    assert datasheet.into_readme(text, "| new |\n") == f"intro\n{datasheet.BEGIN}\n\n| new |\n\n{datasheet.END}\nrest\n"
    with pytest.raises(datasheet.TableError):
        datasheet.into_readme("no markers\n", "| new |\n")


def test_condition_words():
    assert datasheet.condition_text("load_pct=100 ofs_code=15") == "100% FS, OFS 15"
    assert datasheet.condition_text("overload_ma=250") == "250 mA"
    assert datasheet.condition_text("") == ""


def test_range_is_left_to_the_table():
    assert datasheet.condition_text("load_pct=5 range=1") == "5% FS"
    assert datasheet.condition_text("range=1.0 ofs_code=31") == "OFS 31"


def test_a_row_that_names_its_conditions_keeps_them(tmp_path):
    values = datasheet.read_values(write(tmp_path / "values.csv", [
        ("range_change", "tt", 65.5), ("range_change", "fast_hot", 90.6)]))
    [line] = datasheet.table(values, [("range_change", "settled", "extracted core", "50 mA, OFS 19")])
    assert datasheet.cells(line)[1] == "50 mA, OFS 19"
    [plain] = datasheet.table(values, [("range_change", "settled", "extracted core")])
    assert datasheet.cells(plain)[1] == ""
