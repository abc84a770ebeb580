import pytest

from nevtrim.calibrate import command, corners, figures, knobs, number

KNOWN = {"tt": {"name": "tt", "vdd": 1.8, "temp": 27},
         "ss_cold": {"name": "ss_cold", "vdd": 1.62, "temp": -40}}


def test_the_configuration_names_its_three_corners():
    found = corners("signoff/nevtrim.toml")
    assert set(found) == {"tt", "ss_cold", "ff_hot"}
    assert found["ss_cold"]["vdd"] == 1.62 and found["ff_hot"]["temp"] == 125


def test_corners_follow_includes(tmp_path):
    (tmp_path / "a.toml").write_text('include = "b.toml"\n[[corner]]\nname = "x"\nvdd = 1.7\ntemp = 0\n')
    (tmp_path / "b.toml").write_text('[[corner]]\nname = "y"\nvdd = 1.9\ntemp = 90\n')
    assert set(corners("a.toml", tmp_path)) == {"x", "y"}
    (tmp_path / "c.toml").write_text('kit = "sky130"\n')
    with pytest.raises(ValueError):
        corners("c.toml", tmp_path)
    with pytest.raises(OSError):
        corners("missing.toml", tmp_path)


def test_defaults_take_the_corner_supply_and_temperature():
    checked = knobs("37", "tt", "", "", KNOWN)
    assert checked == {"offset_mv": 37.0, "corner": "tt", "vdd": 1.8, "temp": 27.0,
                       "own_vdd": True, "own_temp": True}
    cold = knobs("-100", "ss_cold", "", "", KNOWN)
    assert cold["vdd"] == 1.62 and cold["temp"] == -40


def test_good_values_are_taken_as_given():
    checked = knobs("-12.5", "tt", "1.7", "85", KNOWN)
    assert checked["offset_mv"] == -12.5 and checked["vdd"] == 1.7 and checked["temp"] == 85
    assert not checked["own_vdd"] and not checked["own_temp"]
    assert knobs("+4e1", "tt", "1.8e0", "-4e1", KNOWN)["offset_mv"] == 40


@pytest.mark.parametrize("vdd", ["1.62", "1.98"])
def test_supply_edges_are_inside(vdd):
    assert knobs("0", "tt", vdd, "", KNOWN)["vdd"] == float(vdd)


@pytest.mark.parametrize("temp", ["-40", "125"])
def test_temperature_edges_are_inside(temp):
    assert knobs("0", "tt", "", temp, KNOWN)["temp"] == float(temp)


@pytest.mark.parametrize("vdd", ["1.619", "1.981", "0", "18", "-1.8"])
def test_supply_outside_fails(vdd):
    with pytest.raises(ValueError, match="VDD .* outside 1.62 to 1.98 V"):
        knobs("37", "tt", vdd, "", KNOWN)


@pytest.mark.parametrize("temp", ["-40.1", "125.1", "-273", "300"])
def test_temperature_outside_fails(temp):
    with pytest.raises(ValueError, match="TEMP .* outside -40 to 125 C"):
        knobs("37", "tt", "", temp, KNOWN)


@pytest.mark.parametrize("corner", ["TT", "ff_hot", "nokit", "", "tt,ss_cold"])
def test_unknown_corner_fails(corner):
    with pytest.raises(ValueError, match="not a corner"):
        knobs("37", corner, "", "", KNOWN)


@pytest.mark.parametrize("name, arguments", [
    ("OFFSET_MV", ("abc", "tt", "", "")),
    ("OFFSET_MV", ("37mV", "tt", "", "")),
    ("OFFSET_MV", ("", "tt", "", "")),
    ("OFFSET_MV", ("nan", "tt", "", "")),
    ("OFFSET_MV", ("inf", "tt", "", "")),
    ("VDD", ("37", "tt", "high", "")),
    ("VDD", ("37", "tt", "1.8V", "")),
    ("VDD", ("37", "tt", "1,8", "")),
    ("TEMP", ("37", "tt", "", "hot")),
    ("TEMP", ("37", "tt", "", "1_0")),
])
def test_a_word_where_a_number_goes_fails(name, arguments):
    with pytest.raises(ValueError, match=f"{name} = .* not a"):
        knobs(*arguments, KNOWN)


def test_an_overflowing_number_fails():
    with pytest.raises(ValueError, match="finite"):
        number("OFFSET_MV", "1e999")


def test_command_names_only_what_differs_from_the_corner():
    plain = command("signoff/nevtrim.toml", knobs("37", "tt", "", "", KNOWN), "build/x")
    assert plain == ["signoff", "sim", "signoff/nevtrim.toml", "search", "--corner", "tt", "--samples", "0",
                     "--at", "offset_mv=37", "-j", "1", "--out", "build/x"]
    moved = command("c.toml", knobs("-100", "ss_cold", "1.98", "125", KNOWN), "o")
    assert moved[moved.index("--corner") + 1] == "ss_cold"
    ats = [moved[k + 1] for k, word in enumerate(moved) if word == "--at"]
    assert ats == ["offset_mv=-100", "vdd=1.98", "temp=125"]


def test_figures_of_a_run():
    text = ("decisions = 7\nfinal_code = 11\ncode_error_lsb = 0\nfinal_error_mv = -3.2685\n"
            "idd_ua = 143.6103\ncm_min_v = 0.51638\n")
    found = figures(text)
    assert found["final_code"] == 11 and found["decisions"] == 7 and found["idd_ua"] == pytest.approx(143.6103)
    assert found["final_error_mv"] == pytest.approx(-3.2685)


@pytest.mark.parametrize("text", [
    "decisions = 7\nfinal_code = 11\ncode_error_lsb = 0\nfinal_error_mv = -3.2\n",
    "decisions = 7\nfinal_code = 11\ncode_error_lsb = 0\nfinal_error_mv = -3.2\nidd_ua = x\n",
    "decisions = 7\ndecisions = 8\nfinal_code = 11\ncode_error_lsb = 0\nfinal_error_mv = -3.2\nidd_ua = 1\n",
    "",
])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(ValueError):
        figures(text)
