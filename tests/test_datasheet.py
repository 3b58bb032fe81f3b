import pytest

from blubuffersizer import cli, datasheet

LIMITS = """
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "ff"
process = "ff"
vdd = 1.98
temp = 125

[[spec]]
name = "current"
figure = "dc.iq_ua"
max = 6
unit = "uA"

[[spec]]
name = "rejection"
figure = "psrr.psrr_db"
min = 30
unit = "dB"

[[spec]]
name = "ratio"
figure = "startup.bias_ratio"
min = 0.9
max = 1.1

[[spec]]
name = "spread"
figure = "dc.error_mv"
max = 40
unit = "mV"
samples = 30

[[spec]]
name = "distortion"
figure = "thd.thd_pct"
max = 0.08
unit = "%"
stretch = true
"""

HEADER = "row,where,value,unit,netlist\n"


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return path


def judged(limits, tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    rows = datasheet.judge(datasheet.specification(limits), datasheet.values(path), defaults=datasheet.corners(limits))
    return {row.name: row for row in rows}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_an_upper_limit_is_the_greatest(limits, tmp_path, order):
    lines = ["current,tt temp=27 vdd=1.8,5.1,uA,layout", "current,ff temp=125 vdd=1.98,7.2,uA,layout"][::order]
    row = judged(limits, tmp_path, lines)["current"]
    assert row.worst == 7.2 and row.where == "ff temp=125 vdd=1.98"
    assert row.typical == 5.1 and row.status == "missed" and row.count == 2


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_lower_limit_is_the_least(limits, tmp_path, order):
    lines = ["rejection,ss temp=-40 vdd=1.62 vin=1.5,31.5,dB,layout", "rejection,tt temp=27 vdd=1.8 vin=1.1,44,dB,layout"][::order]
    row = judged(limits, tmp_path, lines)["rejection"]
    assert row.worst == 31.5 and row.where.startswith("ss") and row.status == "met"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_limits_is_the_nearer_one(limits, tmp_path, order):
    lines = ["ratio,tt temp=-40 vdd=1.62 vin=1.1,0.95,,layout", "ratio,ff temp=125 vdd=1.98 vin=1.5,1.07,,layout"][::order]
    row = judged(limits, tmp_path, lines)["ratio"]
    assert row.worst == 1.07 and row.typical is None


@pytest.mark.parametrize("value, status", [("6", "met"), ("6.0001", "missed"), ("29.999", "missed"), ("30", "met")])
def test_a_figure_just_past_its_limit_misses(limits, tmp_path, value, status):
    name = "current" if float(value) < 10 else "rejection"
    row = judged(limits, tmp_path, [f"{name},tt temp=27 vdd=1.8,{value},,layout"])[name]
    assert row.status == status


def test_typical_is_the_worst_at_tt_27_c_and_1_8_v(limits, tmp_path):
    lines = [
        "rejection,tt temp=27 vdd=1.8 vin=1.1,44,dB,layout",
        "rejection,tt temp=27 vdd=1.8 vin=1.5,41,dB,layout",
        "rejection,tt temp=27 vdd=1.62 vin=1.5,35,dB,layout",
        "rejection,ss temp=27 vdd=1.8 vin=1.5,33,dB,layout",
    ]
    row = judged(limits, tmp_path, lines)["rejection"]
    assert row.typical == 41 and row.worst == 33


def test_typical_reads_settings_that_are_not_plain_numbers(limits, tmp_path):
    lines = [
        "rejection,tt il=-10u temp=27.0 vdd=1.80 vin=1.1,38,dB,layout",
        "rejection,tt il=10u temp=27 vdd=1.8 vin=1.1,36,dB,layout",
        "rejection,tt il=0 temp=-40 vdd=1.8 vin=1.1,32,dB,layout",
    ]
    row = judged(limits, tmp_path, lines)["rejection"]
    assert row.typical == 36 and row.worst == 32
    assert datasheet.condition("ff il=-10u temp=125.0 vdd=1.98") == ("ff", {"il": "-10u", "temp": "125", "vdd": "1.98"})


def test_a_corner_alone_stands_at_its_own_temperature_and_supply(limits, tmp_path):
    rows = judged(limits, tmp_path, ["distortion,tt,0.30,%,layout", "distortion,ss,0.50,%,layout"])
    assert rows["distortion"].typical == 0.30 and rows["distortion"].worst == 0.50
    rows = judged(limits, tmp_path, ["distortion,ss,0.50,%,layout"])
    assert rows["distortion"].typical is None


def test_a_figure_of_no_corner_is_also_the_typical_one(limits, tmp_path):
    rows = judged(limits, tmp_path, ["distortion,the bounding box of bdfvf,39861.3,um2,layout"])
    assert rows["distortion"].typical == rows["distortion"].worst == 39861.3
    assert datasheet.number(39861.3) == "39861" and datasheet.number(0.44458) == "0.4446"


def test_where_in_words(limits):
    defaults = datasheet.corners(limits)
    assert datasheet.describe("ss", defaults) == "ss, -40 C, 1.62 V"
    assert datasheet.describe("tt il=-10u temp=125.0 vdd=1.98 vin=1.5", defaults) == "tt, 125 C, 1.98 V, IL -10u A, Vin 1.5 V"
    assert datasheet.describe("tt temp=27 vdd=1.8, 3sigma of 30 samples", defaults) == "tt, 27 C, 1.8 V, 3sigma of 30 samples"
    assert datasheet.describe("the bounding box of bdfvf", defaults) == "the bounding box of bdfvf"


def test_a_figure_at_a_corner_the_configuration_does_not_name_fails(limits, tmp_path):
    for where in ("sf", "sf temp=27 vdd=1.8"):
        with pytest.raises(datasheet.DatasheetError, match="does not name"):
            judged(limits, tmp_path, [f"current,{where},5,uA,layout"])


def test_a_configuration_adds_its_corners_to_the_included_limits(limits, tmp_path):
    config = tmp_path / "block.toml"
    config.write_text(f'include = "{limits}"\n\n[[corner]]\nname = "ff_high_rc"\nprocess = "ff"\nvdd = 1.98\ntemp = 125\n')
    assert set(datasheet.corners(config)) == {"tt", "ss", "ff", "ff_high_rc"}
    assert [row.name for row in datasheet.specification(config)][:2] == ["current", "rejection"]


def test_corners_need_temperature_and_supply(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\n')
    with pytest.raises(datasheet.DatasheetError, match="corner lacks"):
        datasheet.corners(path)


def test_mismatch_and_stretch_rows(limits, tmp_path):
    lines = [
        'spread,"ff temp=125 vdd=1.62, 3sigma of 30 samples",-3.5,mV,layout',
        'spread,"ff temp=125 vdd=1.62, 3sigma of 30 samples",20.9,mV,layout',
        "distortion,tt,0.44,%,layout",
    ]
    rows = judged(limits, tmp_path, lines)
    assert rows["spread"].worst == 20.9 and rows["spread"].where == "ff temp=125 vdd=1.62, 3sigma of 30 samples"
    assert rows["distortion"].status == "missed (stretch)"
    assert rows["current"].status == "not measured"


def test_schematic_figures_are_left_out(limits, tmp_path):
    row = judged(limits, tmp_path, ["current,tt temp=27 vdd=1.8,9,uA,schematic", "current,tt temp=27 vdd=1.8,5,uA,layout"])
    assert row["current"].worst == 5


@pytest.mark.parametrize(
    "text, message",
    [
        ("row,where,value\ncurrent,tt,5\n", "header"),
        (HEADER + "current,tt temp=27,five,uA,layout\n", "no number"),
        (HEADER + "current,tt temp=27,nan,uA,layout\n", "holds nan"),
        (HEADER + "current,tt temp=27\n", "does not match"),
        (HEADER + "current,tt,5,uA,layout,extra\n", "does not match"),
        (HEADER, "no figure"),
        (HEADER + "gain,tt,5,dB,layout\n", "do not name: gain"),
    ],
)
def test_garbled_values_fail(limits, tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.judge(datasheet.specification(limits), datasheet.values(path))


def test_missing_or_garbled_limits_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such"):
        datasheet.specification(tmp_path / "nosuch.toml")
    broken = tmp_path / "broken.toml"
    broken.write_text("[[spec]\nname = 1\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.specification(broken)
    compared = tmp_path / "compared.toml"
    compared.write_text(LIMITS + '\n[[spec]]\nname = "rival"\nfigure = "a.b"\nstretch = true\n')
    assert "rival" not in [row.name for row in datasheet.specification(compared)]
    assert datasheet.comparison_rows(compared) == {"rival"}
    figures = [("rival", "tt", 1.0), ("current", "tt", 5.0)]
    rows = datasheet.judge(datasheet.specification(compared), figures, ignore={"rival"})
    assert rows[0].worst == 5.0
    with pytest.raises(datasheet.DatasheetError, match="rival"):
        datasheet.judge(datasheet.specification(compared), figures)
    bare = tmp_path / "bare.toml"
    bare.write_text('[[spec]]\nname = "x"\nfigure = "a.b"\n')
    with pytest.raises(datasheet.DatasheetError, match="no limit"):
        datasheet.specification(bare)


def test_command_writes_the_table_and_nothing_on_an_error(limits, tmp_path, capsys):
    values = tmp_path / "values.csv"
    values.write_text(HEADER + "current,tt temp=27 vdd=1.8,5,uA,layout\n")
    out = tmp_path / "rows.rst"
    arguments = ["datasheet", "--config", str(limits), "--values", str(values), "--out", str(out), "--run", "run X"]
    assert cli.main(arguments) == 0
    text = out.read_text()
    assert text.startswith(".. generated by python -m blubuffersizer datasheet")
    assert "   * - current\n     - at most 6\n     - uA\n     - 5\n     - 5\n     - tt, 27 C, 1.8 V\n     - met" in text
    assert "Figures from run X." in text
    capsys.readouterr()

    out.unlink()
    values.write_text(HEADER + "current,tt temp=27 vdd=1.8,five,uA,layout\n")
    assert cli.main(arguments) == 2
    assert not out.exists()
    assert capsys.readouterr().err.count("\n") == 1
