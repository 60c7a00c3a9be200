"""ORFS platform writer."""

import dataclasses
import os
import re
import shutil
from pathlib import Path

import pytest

from corvane import platform
from corvane import template as template_module

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["inv_2", "buf_8", "a21oi_1", "tiehi", "tielo", "tap"]
NAMES = [f"corvane_{cell}" for cell in CELLS]


def need_views():
    for name in NAMES:
        if not (ROOT / "build" / "gds" / f"{name}.gds").is_file():
            pytest.fail(f"build/gds/{name}.gds is missing: run make cells first")


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    need_views()
    out = tmp_path_factory.mktemp("platform") / "corvane"
    print(f"writing the platform to {out}")
    return platform.write(out, CELLS)


def copy_project(tmp_path):
    """Views, template and cell GDS of the checkout in a scratch root that a test may break."""
    need_views()
    root = tmp_path / "root"
    for folder in ("lef", "lib", "tech", "cells"):
        shutil.copytree(ROOT / folder, root / folder)
    shutil.copytree(ROOT / "build" / "gds", root / "build" / "gds")
    return root


def test_tech_lef_is_the_flows_with_our_site(written):
    text = (written / "lef" / "corvane_tech.lef").read_text()
    kit = (Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / platform.KIT_PLATFORM
           / platform.KIT_FILES["tech_lef"]).read_text()
    assert len(re.findall(r"^SITE CorvaneSite$", text, re.M)) == 1
    assert re.search(r"SITE CorvaneSite\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.48 BY 5.46 ;\nEND CorvaneSite", text)
    assert text.replace(platform.site_block(ROOT / "lef" / "corvane_site.lef", template_module.load()) + "\n", "") == kit
    assert text.rstrip().endswith("END LIBRARY")


def test_only_our_cells(written):
    lef = (written / "lef" / "corvane_cells.lef").read_text()
    assert sorted(re.findall(r"^MACRO (\S+)", lef, re.M)) == sorted(NAMES)
    assert "sg13g2_" not in lef
    assert sorted(path.stem for path in (written / "gds").iterdir()) == sorted(NAMES)
    for path in (written / "lib").iterdir():
        assert sorted(platform.liberty_cells(path)) == sorted(NAMES)


def test_config_names_the_roles(written):
    text = (written / "config.mk").read_text()
    settings = dict(re.findall(r"^export (\w+) \??= (.*)$", text, re.M))
    assert settings["PLACE_SITE"] == "CorvaneSite"
    assert settings["TIEHI_CELL_AND_PORT"] == "corvane_tiehi L_HI"
    assert settings["TIELO_CELL_AND_PORT"] == "corvane_tielo L_LO"
    assert settings["MIN_BUF_CELL_AND_PORTS"] == "corvane_buf_8 A X"
    assert settings["ABC_DRIVER_CELL"] == "corvane_buf_8"
    assert settings["FILL_CELLS"] == "corvane_tap"
    assert settings["MIN_ROUTING_LAYER"] == "Metal2"
    assert "sg13g2" not in settings["GDS_FILES"] + settings["SC_LEF"] + settings["LIB_FILES"]


def test_tracks_follow_the_template(written):
    t = template_module.load()
    lines = (written / "make_tracks.tcl").read_text().splitlines()
    assert [line.split()[1] for line in lines] == ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    for line in lines:
        words = line.split()
        values = {words[k]: float(words[k + 1]) for k in range(2, len(words), 2)}
        assert values == {"-x_offset": t.m2_offset, "-x_pitch": t.m2_pitch, "-y_offset": 0.0, "-y_pitch": t.m1_pitch}


def test_tracks_move_with_the_template():
    t = dataclasses.replace(template_module.load(), m2_offset=0.26, m1_pitch=0.44)
    assert "-x_offset 0.26 -x_pitch 0.48 -y_offset 0 -y_pitch 0.44" in platform.make_tracks(t)


def test_power_grid_follows_the_rails(written):
    text = (written / "pdn.tcl").read_text()
    assert "-layer {Metal1} -width {0.44} -followpins" in text
    assert "-pins {Metal4}" in text
    assert "-layers {Metal1 Metal4}" in text
    narrow = dataclasses.replace(template_module.load(), rail_width=0.40)
    assert "-layer {Metal1} -width {0.4} -followpins" in platform.pdn(narrow)


def test_supplies_connect_before_anything_else(written):
    connect = (written / "global_connect.tcl").read_text()
    assert connect.index("add_global_connection -net {VDD}") < connect.index("global_connect\n")
    assert "-pin_pattern {^VSS$} -ground" in connect
    assert (written / "pdn.tcl").read_text().splitlines()[1] == "source $::env(PLATFORM_DIR)/global_connect.tcl"


def test_layer_map_is_absolute(written):
    lyt = (written / "corvane.lyt").read_text()
    found = re.findall(r"<map-file>([^<]*)</map-file>", lyt)
    assert found == [str((written / "corvane.map").resolve())]
    assert Path(found[0]).is_file()


def test_no_tap_insertion(written):
    lines = [line for line in (written / "tapcell.tcl").read_text().splitlines() if not line.startswith("#")]
    assert lines == ["cut_rows"]


def test_missing_gds_fails(tmp_path):
    root = copy_project(tmp_path)
    (root / "build" / "gds" / "corvane_buf_8.gds").unlink()
    with pytest.raises(platform.PlatformError, match="corvane_buf_8.gds is missing"):
        platform.write(tmp_path / "out", CELLS, root=root)


def test_liberty_without_a_cell_fails(tmp_path):
    root = copy_project(tmp_path)
    path = root / "lib" / "corvane_ss_1p08V_125C.lib"
    path.write_text(path.read_text().replace("cell (corvane_tielo)", "cell (corvane_other)"))
    with pytest.raises(platform.PlatformError, match="lacks corvane_tielo"):
        platform.write(tmp_path / "out", CELLS, root=root)


def test_site_of_another_size_fails(tmp_path):
    root = copy_project(tmp_path)
    path = root / "lef" / "corvane_site.lef"
    path.write_text(path.read_text().replace("SIZE 0.48 BY 5.46", "SIZE 0.48 BY 5.04"))
    with pytest.raises(platform.PlatformError, match="is not 0.48 by 5.46"):
        platform.write(tmp_path / "out", CELLS, root=root)


def test_lef_of_two_macros_fails(tmp_path):
    root = copy_project(tmp_path)
    path = root / "lef" / "corvane_tap.lef"
    text = path.read_text()
    macro = re.search(r"^MACRO .*?^END corvane_tap\n", text, re.M | re.S).group(0)
    path.write_text(text.replace(macro, macro + "\n" + macro.replace("corvane_tap", "corvane_tap2")))
    with pytest.raises(platform.PlatformError, match="exactly one MACRO, found 2"):
        platform.write(tmp_path / "out", CELLS, root=root)


@pytest.mark.parametrize("role", ["buf_8", "tiehi", "tielo", "tap"])
def test_every_role_must_be_a_cell(tmp_path, role):
    need_views()
    with pytest.raises(platform.PlatformError, match=f"corvane_{role} is not among the cells"):
        platform.write(tmp_path / "out", [cell for cell in CELLS if cell != role])


def test_flow_without_the_kit_platform_fails(tmp_path):
    need_views()
    with pytest.raises(platform.PlatformError, match="no ORFS platform ihp-sg13g2"):
        platform.write(tmp_path / "out", CELLS, flow_home=tmp_path / "nokit")


def test_tech_lef_with_the_site_already_fails():
    t = template_module.load()
    with pytest.raises(platform.PlatformError, match="already holds SITE CorvaneSite"):
        platform.tech_lef_text("SITE CorvaneSite\nEND CorvaneSite\nEND LIBRARY\n", "", t)


def test_tech_lef_without_its_end_fails():
    with pytest.raises(platform.PlatformError, match="no END LIBRARY"):
        platform.tech_lef_text("LAYER Metal1\nEND Metal1\n", "", template_module.load())


def test_layer_tech_with_two_maps_fails():
    with pytest.raises(platform.PlatformError, match="exactly one <map-file>"):
        platform.layer_tech("<map-file>a</map-file><map-file>b</map-file>", "/x.map")


def test_written_afresh(tmp_path):
    need_views()
    out = tmp_path / "corvane"
    (out / "lef").mkdir(parents=True)
    (out / "lef" / "sg13g2_stdcell.lef").write_text("stale\n")
    platform.write(out, CELLS)
    assert not (out / "lef" / "sg13g2_stdcell.lef").exists()
