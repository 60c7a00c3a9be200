"""Row template tests."""

import re
from pathlib import Path

import pytest

from corvane import template
from corvane.template import TemplateError

CASES = Path(__file__).resolve().parent / "cases"


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(value)


def edit(changes):
    """Real template text with some values replaced, keyed as 'table.key' or 'key'."""
    section = ""
    done = set()
    lines = []
    for line in template.DEFAULT.read_text().splitlines():
        header = re.match(r"\[(\w+)\]\s*$", line)
        if header:
            section = header.group(1)
        assignment = re.match(r"(\w+)\s*=", line)
        if assignment:
            key = assignment.group(1)
            dotted = f"{section}.{key}" if section else key
            if dotted in changes:
                line = f"{key} = {toml_value(changes[dotted])}"
                done.add(dotted)
        lines.append(line)
    assert done == set(changes), f"not in the template: {sorted(set(changes) - done)}"
    return "\n".join(lines) + "\n"


def refused(text, rule):
    with pytest.raises(TemplateError) as caught:
        template.parse(text, "case")
    message = str(caught.value)
    assert rule in message, f"expected '{rule}' in: {message}"
    return message


# Each limit: edits one grid step past it, the rule text, and edits exactly on it.
# None on the limit means the real template already sits there, and False means a
# stricter rule on the same edge hides this one, so the limit cannot pass alone.
LIMITS = [
    ("ring_width", {"ring_width": 0.295},
     "ring_width below Cnt.a + 2 Cnt.c (0.30)", None),
    ("p_middle width", {"ring.p_middle": [1.68, 1.985]},
     "ring.p_middle is not ring_width wide", None),
    ("p_band centre", {"ring.p_band": [-0.145, 0.155]},
     "ring.p_band must be centred on the bottom edge", None),
    ("n_band centre", {"ring.n_band": [5.305, 5.605]},
     "ring.n_band must be centred on the top edge", None),
    ("cont_offset", {"ring.cont_offset": 0.245},
     "band Cont must sit at the site centres", None),
    ("rail Cnt.a", {"rail_width": 0.155},
     "rail_width below Cnt.a", {"rail_width": 0.16}),
    ("rail M1.b NMOS", {"rail_width": 0.745},
     "rail_width leaves no M1.b space to the NMOS Metal1", {"rail_width": 0.74}),
    ("rail M1.b PMOS", {"devices.nmos": [0.49, 1.22], "rail_width": 0.745},
     "rail_width leaves no M1.b space to the PMOS Metal1", {"devices.nmos": [0.49, 1.22], "rail_width": 0.74}),
    ("psd.band bottom pSD.c1", {"psd.band": [-0.175, 0.18]},
     "psd.band breaks pSD.c1 on the P+ band", None),
    ("psd.band top pSD.c1", {"psd.band": [-0.18, 0.175]},
     "psd.band breaks pSD.c1 on the P+ band", None),
    ("psd.band top pSD.j", {"psd.band": [-0.18, 0.185]},
     "devices.nmos too near the pSD band (pSD.j)", None),
    ("psd.band bottom flipped pSD.j", {"psd.band": [-0.185, 0.18]},
     "psd.band too near the flipped row's NMOS (pSD.j)", None),
    ("nmos bottom pSD.j", {"devices.nmos": [0.475, 1.22]},
     "devices.nmos too near the pSD band (pSD.j)", None),
    ("n_gate_cont M1.b", {"devices.n_gate_cont": [1.375, 1.535]},
     "devices.n_gate_cont: gate strap end too near the source and drain Metal1 (M1.b)", None),
    ("n_gate_cont Cnt.e", {"devices.n_gate_cont": [1.355, 1.515]},
     "devices.n_gate_cont breaks Cnt.e", False),
    ("n_gate_cont height", {"devices.n_gate_cont": [1.38, 1.545]},
     "devices.n_gate_cont must be one Cont high", None),
    ("p_middle Cnt.d + Gat.d", {"devices.n_gate_cont": [1.385, 1.545]},
     "ring.p_middle too near the NMOS gate head (Cnt.d + Gat.d)", None),
    ("psd.middle pSD.j", {"psd.middle": [1.515, 2.01]},
     "psd.middle too near the NMOS gate (pSD.j)", {"psd.middle": [1.52, 2.01]}),
    ("psd.middle bottom pSD.c1", {"psd.middle": [1.655, 2.01]},
     "psd.middle breaks pSD.c1", None),
    ("psd.middle top pSD.c1", {"psd.middle": [1.65, 2.005]},
     "psd.middle breaks pSD.c1", None),
    ("psd.middle pSD.a", {"psd.middle": [1.70, 2.005]},
     "psd.middle below pSD.a", False),
    ("psd.middle top pSD.d1", {"psd.middle": [1.65, 2.435]},
     "psd.middle too near the N+ ring (pSD.d1)", {"psd.middle": [1.65, 2.43]}),
    ("psd.column pSD.c1", {"psd.column": 0.175},
     "psd.column breaks pSD.c1 on the side columns", None),
    ("window_inset column", {"psd.column": 0.185, "psd.window_inset": 0.18},
     "psd.window_inset overlaps the edge columns",
     {"psd.column": 0.185, "psd.window_inset": 0.185, "ends.butted": 0.545, "ends.plain": 0.705}),
    ("window_inset pSD.d1", {"psd.window_inset": 0.175},
     "psd.window_inset breaks pSD.d1", None),
    ("nwell.bottom NW.f", {"nwell.bottom": 2.215},
     "nwell.bottom too near the P+ ring (NW.f)", None),
    ("n_middle NW.e", {"nwell.bottom": 2.225},
     "ring.n_middle not enclosed by NWell (NW.e)", None),
    ("nwell.top NW.e", {"nwell.top": 5.845},
     "nwell.top does not enclose the N+ band (NW.e)", None),
    ("nwell.top flipped NW.f", {"nwell.top": 8.705},
     "nwell.top too near the flipped row's P+ ring (NW.f)", {"nwell.top": 8.70}),
    ("nwell.side NW.e", {"nwell.side": 0.385},
     "nwell.side does not enclose the side columns (NW.e)", None),
    ("p_gate_cont height", {"devices.p_gate_cont": [3.54, 3.705]},
     "devices.p_gate_cont must be one Cont high", None),
    ("p_gate_cont Gat.d", {"tracks.pins": [2.10, 2.52], "devices.p_gate_cont": [2.895, 3.055]},
     "devices.p_gate_cont: gate head too near the N+ ring (Gat.d)",
     {"tracks.pins": [2.10, 2.52], "devices.p_gate_cont": [2.90, 3.06]}),
    ("pmos M1.b", {"devices.pmos": [3.855, 4.98], "n_to_p_min": 2.635},
     "devices.pmos: gate strap end too near the source and drain Metal1 (M1.b)", None),
    ("pmos Cnt.e", {"devices.pmos": [3.835, 4.98], "n_to_p_min": 2.615},
     "devices.pmos breaks Cnt.e", False),
    ("psd.window bottom pSD.d1", {"psd.window": [2.785, 5.28]},
     "psd.window too near the N+ ring (pSD.d1)", None),
    ("psd.window bottom pSD.i", {"psd.window": [3.565, 5.28]},
     "psd.window does not enclose the PMOS gate (pSD.i)", {"psd.window": [3.56, 5.28]}),
    ("psd.window top pSD.i", {"psd.window": [2.79, 5.275]},
     "psd.window does not enclose the PMOS gate (pSD.i)", None),
    ("psd.window top pSD.d1", {"psd.window": [2.79, 5.285]},
     "psd.window too near the N+ band (pSD.d1)", None),
    ("n_to_p_min above", {"n_to_p_min": 2.645},
     "n_to_p_min must be the template's own NMOS-to-PMOS Activ distance", None),
    ("n_to_p_min below", {"n_to_p_min": 2.635},
     "n_to_p_min must be the template's own NMOS-to-PMOS Activ distance", None),
    ("butted end Cnt.g1", {"ends.butted": 0.535},
     "ends.butted puts the NMOS source Cont too near the pSD column (Cnt.g1)", None),
    ("butted end Cnt.g2", {"psd.window_inset": 0.185, "ends.plain": 0.705},
     "ends.butted puts the PMOS source Cont outside the pSD window (Cnt.g2)",
     {"psd.window_inset": 0.185, "ends.plain": 0.705, "ends.butted": 0.545}),
    ("butted end pSD.j", {"ends.butted": 0.475},
     "ends.butted puts the NMOS gate too near the pSD column (pSD.j)", False),
    ("butted end pSD.i", {"ends.butted": 0.475},
     "ends.butted leaves the PMOS gate too little pSD window (pSD.i)", False),
    ("butted tie pSD.e", {"psd.column": 0.145},
     "psd.column leaves the butted P+ tie too narrow (pSD.e)", False),
    ("butted tie pSD.f", {"psd.window_inset": 0.145},
     "psd.window_inset leaves the butted N+ tie too narrow (pSD.f)", False),
    ("plain end Act.b", {"ends.plain": 0.695},
     "ends.plain puts the source Activ too near the side column (Act.b)", None),
    ("plain end pSD.c", {"psd.window_inset": 0.185, "ends.butted": 0.545},
     "ends.plain leaves the PMOS Activ too little pSD window (pSD.c)",
     {"psd.window_inset": 0.185, "ends.butted": 0.545, "ends.plain": 0.705}),
    ("plain end pSD.d", {"psd.column": 0.185, "psd.window_inset": 0.185, "ends.butted": 0.545},
     "ends.plain puts the NMOS Activ too near the pSD column (pSD.d)",
     {"psd.column": 0.185, "psd.window_inset": 0.185, "ends.butted": 0.545, "ends.plain": 0.705}),
    ("pin off Metal1 grid", {"tracks.pins": [2.10, 2.52, 2.945]},
     "pin track 2.945 is off the Metal1 grid", None),
    ("pin above channel",
     {"tracks.pins": [2.10, 2.52, 2.94, 3.36], "devices.p_gate_cont": [3.615, 3.775],
      "devices.pmos": [3.935, 4.98], "n_to_p_min": 2.715},
     "pin track 3.36 is outside the middle channel",
     {"tracks.pins": [2.10, 2.52, 2.94, 3.36], "devices.p_gate_cont": [3.62, 3.78],
      "devices.pmos": [3.94, 4.98], "n_to_p_min": 2.72}),
    ("pin below channel",
     {"tracks.pins": [1.68, 2.10, 2.52, 2.94], "devices.n_gate_cont": [1.265, 1.425],
      "devices.nmos": [0.48, 1.105], "n_to_p_min": 2.755},
     "pin track 1.68 is outside the middle channel",
     {"tracks.pins": [1.68, 2.10, 2.52, 2.94], "devices.n_gate_cont": [1.26, 1.42],
      "devices.nmos": [0.48, 1.10], "n_to_p_min": 2.76}),
]

PAST = [pytest.param(past, rule, id=name) for name, past, rule, _ in LIMITS]
ON = [pytest.param(on or {}, rule, id=name) for name, _, rule, on in LIMITS if on is not False]


def test_real_template_loads():
    tpl = template.load()
    print(f"loaded {template.DEFAULT.name}: height {tpl.height}, pins {tpl.pin_tracks}")
    assert tpl.height == pytest.approx(5.46)
    assert tpl.site_name == "CorvaneSite"

    # Check the derived values
    assert template.middle_channel(tpl) == pytest.approx((1.72, 3.36))
    assert template.channel_tracks(tpl) == 5
    assert tpl.band_contacts(2.40) == pytest.approx([0.24 + 0.48 * k for k in range(5)])
    assert tpl.m2_tracks(2.40) == pytest.approx([0.24 + 0.48 * k for k in range(5)])
    print(f"middle channel {template.middle_channel(tpl)}, {template.channel_tracks(tpl)} tracks")


def test_load_by_path_matches_default():
    assert template.load(str(template.DEFAULT)) == template.load()
    print("load by path and by default agree")


@pytest.mark.parametrize("name, rule", [
    ("missing_ring_width.toml", "missing value 'ring_width'"),
    ("missing_nwell_table.toml", "missing table [nwell]"),
    ("garbled.toml", "unreadable TOML"),
    ("rail_width_string.toml", "'rail_width' is not a number"),
])
def test_broken_file_fails(name, rule):
    with pytest.raises(TemplateError) as caught:
        template.load(CASES / name)
    assert rule in str(caught.value)
    print(f"{name}: {caught.value}")


def test_missing_file_fails(tmp_path):
    with pytest.raises(TemplateError, match="no such template"):
        template.load(tmp_path / "absent.toml")
    print("absent template refused")


@pytest.mark.parametrize("changes, rule", [
    ({"devices.nmos": [1.22, 0.48]}, "'nmos' is empty"),
    ({"devices.nmos": [0.48]}, "'nmos' must be [low, high]"),
    ({"psd.band": ["-0.18", 0.18]}, "'band' must be [low, high]"),
    ({"tracks.pins": [2.10, "2.52"]}, "'tracks.pins' holds a non-number"),
    ({"tracks.pins": []}, "missing value 'tracks.pins'"),
    ({"nwell.side": True}, "'side' is not a number"),
], ids=["reversed span", "short span", "string in span", "string pin", "no pins", "boolean"])
def test_malformed_value_fails(changes, rule):
    message = refused(edit(changes), rule)
    print(f"{changes}: {message}")


@pytest.mark.parametrize("height, rule", [
    (5.45, "height 5.45 is not a multiple of 0.42"),
    (3.78, "height 3.78 must be above the kit's 3.78"),
])
def test_bad_height_fails(height, rule):
    message = refused(edit({"height": height}), rule)
    print(f"height {height}: {message}")


@pytest.mark.parametrize("changes, rule", [
    ({"site_name": "OtherSite"}, "site_name must be CorvaneSite"),
    ({"grid": 0.01}, "grid must be the kit's 0.005 um"),
    ({"tracks.m1_pitch": 0.425}, "Metal1 track pitch must be 0.42 um"),
    ({"site_width": 0.485}, "site width must be 0.48 um"),
    ({"ring_sides": "inside"}, "ring_sides must be 'shared'"),
    ({"nwell.side": 0.392}, "a value is off the 0.005 um grid"),
    ({"tracks.m2_pitch": 0.475}, "Metal2 track pitch must be the site width"),
    ({"tracks.m2_pitch": 0.485}, "Metal2 track pitch must be the site width"),
    ({"tracks.m2_pitch": 0.17}, "Metal2 track pitch must be the site width"),
    ({"tracks.m2_offset": 0.235}, "Metal2 tracks must sit at the site centres"),
    ({"tracks.m2_offset": 0.245}, "Metal2 tracks must sit at the site centres"),
    ({"tracks.m2_offset": 0.003}, "a value is off the 0.005 um grid"),
], ids=["site_name", "grid", "m1_pitch", "site_width", "ring_sides", "off grid",
        "m2_pitch below", "m2_pitch above", "m2_pitch far below", "m2_offset below", "m2_offset above",
        "m2_offset off grid"])
def test_fixed_value_fails(changes, rule):
    message = refused(edit(changes), rule)
    print(f"{changes}: {message}")


@pytest.mark.parametrize("line, after, rule", [
    ("rail_widht = 0.60", "ring_width = 0.30", "unknown key rail_widht"),
    ("offset = 0.24", "m2_offset = 0.24", "unknown key tracks.offset"),
    ("sides = 0.39", "side = 0.39", "unknown key nwell.sides"),
    ("butt = 0.54", "plain = 0.70", "unknown key ends.butt"),
], ids=["top level", "tracks", "nwell", "ends"])
def test_unknown_key_fails(line, after, rule):
    text = template.DEFAULT.read_text().replace(f"{after}\n", f"{after}\n{line}\n", 1)
    assert line in text
    message = refused(text, rule)
    print(f"{line}: {message}")


def test_unknown_table_fails():
    message = refused(template.DEFAULT.read_text() + "\n[metal2]\npitch = 0.48\n", "unknown key metal2")
    print(f"extra table: {message}")


@pytest.mark.parametrize("changes, rule", PAST)
def test_past_limit_fails(changes, rule):
    message = refused(edit(changes), rule)
    print(f"{changes}: refused, {message}")


@pytest.mark.parametrize("changes, rule", ON)
def test_on_limit_passes(changes, rule):
    tpl = template.parse(edit(changes), "case")
    print(f"{changes or 'real template'}: passes on the limit of '{rule}' (height {tpl.height})")


def test_every_problem_listed():
    message = refused(edit({"nwell.side": 0.385, "nwell.top": 5.845}), "nwell.side")
    assert "nwell.top does not enclose the N+ band (NW.e)" in message
    assert message.count(";") == 1
    print(f"two faults listed: {message}")


@pytest.mark.parametrize("changes", [
    {"height": float("nan")},
    {"height": float("inf")},
    {"grid": 0.0},
    {"tracks.m1_pitch": 0.0},
], ids=["nan height", "inf height", "zero grid", "zero m1_pitch"])
def test_degenerate_value_fails_cleanly(changes):
    # A degenerate value must be refused as a template fault, not crash the loader
    with pytest.raises(TemplateError):
        template.parse(edit(changes), "case")
    print(f"{changes}: refused")


def test_pin_window_centres_on_the_middle_pin_track():
    tpl = template.load()
    low, high = template.pin_window(tpl)
    assert (low, high) == pytest.approx((2.12, 2.92), abs=1e-9)
    assert high - low < 1.0
    assert template.middle_channel(tpl)[0] < low < high < template.middle_channel(tpl)[1]
    print(f"pin window {low} to {high} um, inside the channel and under M1.e's 1.0 um run")
