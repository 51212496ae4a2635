# =============================================================================
# tests/spec/test_spec.py
# Specification reader: values read and inputs refused
# =============================================================================
"""lugsize.spec gives the corners, the rows, f0, the typical corner, the
noise band and the study's conditions of the committed files, with the
attempt records of the rows out of reach, and refuses a missing file, row or
key, an unknown settings key and a garbled value."""

import tomllib

import pytest

from lugsize import spec
from conftest import ROOT

LIMITS   = spec.LIMITS.read_text()
PROJECT  = spec.PROJECT.read_text()
SETTINGS = spec.SETTINGS.read_text()


def written(tmp_path, limits=LIMITS, project=PROJECT, settings=SETTINGS):
    """The specification of edited copies of the three files."""
    paths = {}
    for name, text in (("limits", limits), ("project", project), ("settings", settings)):
        paths[name] = tmp_path / f"{name}.toml"
        paths[name].write_text(text)
    return spec.read(paths["limits"], paths["project"], paths["settings"])


def edited(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


# -----------------------------------------------------------------------------
# Committed files
# -----------------------------------------------------------------------------
def test_corners_in_file_order():
    found = spec.load()
    assert found.corner_names == ["tt", "ss", "ff"]
    assert found.corner("ss") == spec.Corner("ss", "ss", 1.2, 85.0, "high", "high", "sky130")


def test_typical_corner_is_where_f0_binds():
    assert spec.load().typical.name == spec.load().row("f0").corners[0] == "tt"


def test_f0_is_the_window_centre_exactly():
    assert spec.load().f0_mhz == 5.0
    assert spec.load().f0_hz == 5e6


def test_noise_band_centred_on_f0_exactly():
    assert spec.load().noise_band_hz == (4.8e6, 5.2e6)


def test_rows_of_limits_and_project():
    rows = spec.load().rows
    assert rows["q"].minimum == 20.0 and rows["q"].maximum is None and not rows["q"].project
    assert rows["bias_start"].minimum == -5.0 and rows["bias_start"].maximum == 5.0 and rows["bias_start"].project


def test_study_conditions_on_typical_devices():
    found = spec.load().study_conditions
    assert [entry.name for entry in found] == ["high_cold", "high_hot", "low_hot", "low_cold"]
    assert all(entry.process == "tt" and entry.vdd == 1.2 and entry.res == entry.cap for entry in found)


def test_settings_values_as_written():
    settings = spec.load().settings
    assert settings["bench"]["step_start_ns"] == 1 and isinstance(settings["bench"]["step_start_ns"], int)
    assert settings["bench"]["step_mv"] == 20.0 and isinstance(settings["bench"]["step_mv"], float)
    assert settings["extraction"]["noise"]["extracted_schematic_uv"]["ss"] == (29.930, 28.153)


def test_committed_files_read_once():
    assert spec.load() is spec.load()


def test_copy_of_equal_files_reads_equal(tmp_path):
    found = written(tmp_path)
    assert found.rows == spec.load().rows and found.corners == spec.load().corners
    assert found.settings == spec.load().settings


# -----------------------------------------------------------------------------
# Missing files
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["limits", "project", "settings"])
def test_missing_file_refused(tmp_path, name):
    paths = {key: getattr(spec, key.upper()) for key in ("limits", "project", "settings")}
    paths[name] = tmp_path / "absent.toml"
    with pytest.raises(spec.SpecError, match=f"no {name} file"):
        spec.read(paths["limits"], paths["project"], paths["settings"])


@pytest.mark.parametrize("name", ["limits", "project", "settings"])
def test_file_not_toml_refused(tmp_path, name):
    with pytest.raises(spec.SpecError, match="not TOML"):
        written(tmp_path, **{name: "kit = \n[[corner]\n"})


# -----------------------------------------------------------------------------
# Missing rows, corners and keys
# -----------------------------------------------------------------------------
def test_missing_f0_row_refused(tmp_path):
    limits = edited(LIMITS, 'name = "f0"\n', 'name = "f0_typical"\n')
    with pytest.raises(spec.SpecError, match="no row f0"):
        written(tmp_path, limits=limits)


def test_unknown_row_asked_for_refused():
    with pytest.raises(spec.SpecError, match="no row f1"):
        spec.load().row("f1")


def test_unknown_corner_asked_for_refused():
    with pytest.raises(spec.SpecError, match="no corner 'sf'"):
        spec.load().corner("sf")


def test_corner_without_temperature_refused(tmp_path):
    limits = edited(LIMITS, "vdd = 1.2\ntemp = 85\n", "vdd = 1.2\n")
    with pytest.raises(spec.SpecError, match="corner ss: no temp"):
        written(tmp_path, limits=limits)


def test_limits_without_corners_refused(tmp_path):
    limits = LIMITS.replace("[[corner]]", "[[corners]]")
    with pytest.raises(spec.SpecError, match=r"no \[\[corner\]\] entries"):
        written(tmp_path, limits=limits)


def test_limits_without_kit_refused(tmp_path):
    with pytest.raises(spec.SpecError, match="no kit"):
        written(tmp_path, limits=edited(LIMITS, 'kit = "sky130"\n', ""))


@pytest.mark.parametrize("old, name", [("current   = 0.95", "guard.current"), ("band_hz = 4e5", "noise.band_hz"),
                                       ("noise_points     = 81", "bench.noise_points"),
                                       ("move = -0.0055", "extraction.f0.move"),
                                       ('run    = "first extracted run', "extraction.hand_phase.run")])
def test_missing_settings_key_refused(tmp_path, old, name):
    lines = [line for line in SETTINGS.splitlines() if not line.startswith(old)]
    assert len(lines) == len(SETTINGS.splitlines()) - 1, old
    with pytest.raises(spec.SpecError, match=f"no {name}$"):
        written(tmp_path, settings="\n".join(lines) + "\n")


def test_missing_settings_table_refused(tmp_path):
    settings = SETTINGS[:SETTINGS.index("[bench]")]
    with pytest.raises(spec.SpecError, match=r"no \[bench\]"):
        written(tmp_path, settings=settings)


def test_settings_without_study_refused(tmp_path):
    head, tail = SETTINGS.split("# ---- resistor temperature study", 1)
    settings = head + tail[tail.index("# ---- resonator bench windows"):]
    with pytest.raises(spec.SpecError, match=r"no \[\[study\]\] entries"):
        written(tmp_path, settings=settings)


# -----------------------------------------------------------------------------
# Unknown keys
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("old, new, name", [
    ("current   = 0.95", "current   = 0.95\ncurent    = 0.95", "guard.curent"),
    ("[noise]", "[noise_band]\nband_hz = 4e5\n[noise]", "noise_band"),
    ('passive = "low"\ntemp    = -40.0', 'passive = "low"\ntemp    = -40.0\nvdd     = 1.2', "study.vdd"),
    ("move = 0.0028", "move = 0.0028\nmoves = 0.0028", "extraction.inverse_q.moves"),
])
def test_unknown_settings_key_refused(tmp_path, old, new, name):
    with pytest.raises(spec.SpecError, match=f"unknown key {name}"):
        written(tmp_path, settings=edited(SETTINGS, old, new))


# -----------------------------------------------------------------------------
# Garbled values
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("old, new, kind", [
    ("current   = 0.95", 'current   = "0.95"', "a finite number"),
    ("current   = 0.95", "current   = nan", "a finite number"),
    ("current   = 0.95", "current   = true", "a finite number"),
    ("noise_points     = 81", "noise_points     = 81.0", "a whole number"),
    ('start_time       = "20u"', "start_time       = 20", "text"),
    ("loss = { ota1 = 0.147, ota2 = 0.158 }", 'loss = { ota1 = "0.147", ota2 = 0.158 }', "a table of finite numbers"),
    ("tt = [25.353, 23.895]", "tt = [25.353]", "a table of finite number pairs"),
])
def test_garbled_settings_value_refused(tmp_path, old, new, kind):
    with pytest.raises(spec.SpecError, match=kind):
        written(tmp_path, settings=edited(SETTINGS, old, new))


@pytest.mark.parametrize("old, new, message", [
    ("min = 4.85\nmax = 5.15\nunit = \"MHz\"\nabout = \"centre frequency, 5",
     "min = \"4.85\"\nmax = 5.15\nunit = \"MHz\"\nabout = \"centre frequency, 5", "min '4.85' is not a finite number"),
    ('figure = "reson_ac.q"\nmin = 20\nabout = "resonator', 'figure = "reson_ac.q"\nabout = "resonator',
     "neither min nor max"),
    ('corners = ["tt"]', 'corners = ["sf"]', "are not among"),
    ('corners = ["tt"]', 'corners = ["tt", "ss"]', "not at one corner"),
    ("vdd = 1.2\ntemp = 85\n", 'vdd = "1.2 V"\ntemp = 85\n', "vdd '1.2 V' is not a finite number"),
    ('figure = "reson_ac.f0_mhz"\nmin = 4.85\nmax = 5.15\nunit = "MHz"\nabout = "centre frequency, 5',
     'figure = "reson_ac.f0_mhz"\nmin = 4.85\nmax = 5.15\nunit = "kHz"\nabout = "centre frequency, 5', "not MHz"),
])
def test_garbled_limits_value_refused(tmp_path, old, new, message):
    with pytest.raises(spec.SpecError, match=message):
        written(tmp_path, limits=edited(LIMITS, old, new))


def test_row_named_twice_refused(tmp_path):
    project = edited(PROJECT, 'name   = "cmfb_pm1"', 'name   = "q"')
    with pytest.raises(spec.SpecError, match="row q is named twice"):
        written(tmp_path, project=project)


def test_study_condition_named_as_corner_refused(tmp_path):
    settings = edited(SETTINGS, 'name    = "low_cold"', 'name    = "ff"')
    with pytest.raises(spec.SpecError, match="named twice or as a corner"):
        written(tmp_path, settings=settings)


# -----------------------------------------------------------------------------
# Rows at more temperatures
# -----------------------------------------------------------------------------
Q_TEMP = 'name   = "q_temp"\nfigure = "reson_ac.q"\nmin    = 20\nat     = { temp = [-40, 85] }'


def test_temperature_rows_and_conditions():
    found = spec.load()
    assert [row.name for row in found.temperature_rows] == ["q_temp", "q_ring_temp", "ugf1_temp", "ugf2_temp",
                                                            "pm1_temp", "pm2_temp"]
    assert found.row("q_temp").temperatures == (-40.0, 85.0) and found.row("q").temperatures is None
    # ss runs at 85 C and ff at -40 C already, so each gains one condition
    assert found.temperature_names == ("tt_at_m40", "tt_at_85", "ss_at_m40", "ff_at_85")
    assert found.temperature_conditions[2] == spec.Corner("ss_at_m40", "ss", 1.2, -40.0, "high", "high", "sky130")
    assert found.condition_names == found.study_names + found.temperature_names


def test_condition_names_both_signs():
    assert spec.condition_name("tt", -40.0) == "tt_at_m40"
    assert spec.condition_name("ff", 85.0) == "ff_at_85"
    assert spec.condition_name("ss", 0.5) == "ss_at_0.5"


@pytest.mark.parametrize("at, message", [
    ("at     = { vdd = [1.1] }", "is not {temp"),
    ("at     = { temp = [-40], vdd = [1.1] }", "is not {temp"),
    ("at     = { temp = [] }", "not a list of finite numbers"),
    ('at     = { temp = ["hot"] }', "not a list of finite numbers"),
    ("at     = { temp = -40 }", "not a list of finite numbers"),
    ("at     = { temp = [85, 85] }", "names a temperature twice"),
])
def test_garbled_at_refused(tmp_path, at, message):
    project = edited(PROJECT, Q_TEMP, Q_TEMP.replace("at     = { temp = [-40, 85] }", at))
    with pytest.raises(spec.SpecError, match=message):
        written(tmp_path, project=project)


# -----------------------------------------------------------------------------
# Attempt records of rows out of reach
# -----------------------------------------------------------------------------
OUT_OF_REACH = ("q_temp", "q_ring_temp", "ugf1_temp", "ugf2_temp")
PM2_ABOUT    = 'about  = "phase margin of the second opamp at -40 and 85 C at every locked corner"\n'


def test_attempts_read_as_committed():
    """The four rows marked out of reach keep their records in file order; the others have none."""
    committed = {entry["name"]: entry.get("out_of_reach") for entry in tomllib.loads(PROJECT)["spec"]}
    found = spec.load()
    for name in OUT_OF_REACH:
        attempts = found.row(name).out_of_reach
        assert isinstance(attempts, tuple) and attempts == tuple(committed[name]), name
        # trial 389 on its extraction, with VCM 0.40 V, and the optimiser's temperature-rows variant
        assert attempts == tuple(f"doc/attempts/temperature_rows_{index}.md" for index in (1, 2, 3)), name
        assert len({(ROOT / path).read_text() for path in attempts}) == 3, name
    for name in ("pm1_temp", "pm2_temp", "q", "bias_start"):
        assert found.row(name).out_of_reach == (), name
    assert [row.name for row in found.rows.values() if row.out_of_reach] == list(OUT_OF_REACH)


def test_attempts_are_no_part_of_a_rows_equality(tmp_path):
    marked = written(tmp_path, project=edited(PROJECT, PM2_ABOUT, PM2_ABOUT + 'out_of_reach = ["trial 1"]\n'))
    assert marked.row("pm2_temp").out_of_reach == ("trial 1",)
    assert marked.row("pm2_temp") == spec.load().row("pm2_temp")


@pytest.mark.parametrize("value", ['"trial 389 at ss -40 C"', '["trial 389", ""]', '["trial 389", 389]', "389",
                                   '[["trial 389"]]'])
def test_garbled_attempts_refused(tmp_path, value):
    project = edited(PROJECT, PM2_ABOUT, PM2_ABOUT + f"out_of_reach = {value}\n")
    with pytest.raises(spec.SpecError, match="row pm2_temp: out_of_reach .* is not a list of attempt records"):
        written(tmp_path, project=project)
