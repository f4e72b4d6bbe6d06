# ==============================================================================
# test_layout_rules.py    LU.b and wide-metal spacing check
# ==============================================================================

import importlib.util
import os
from pathlib import Path

import klayout.db as klayout_db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "layout_rules.py"
spec = importlib.util.spec_from_file_location("layout_rules", SCRIPT)
layout_rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout_rules)

KIT = Path(os.environ.get("PDK_ROOT", "")) / layout_rules.KIT_LAYERS


# ------------------------------------------------------------------------------
# Layout writer
# ------------------------------------------------------------------------------

def write_gds(path, shapes):
    """shapes: (kit layer name, x1, y1, x2, y2) in um."""
    numbers = layout_rules.layer_numbers(layout_rules.kit_layers(KIT))
    layout = klayout_db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for name, x1, y1, x2, y2 in shapes:
        index = layout.layer(*numbers[name])
        top.shapes(index).insert(klayout_db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def run(tmp_path, capsys, shapes):
    gds = write_gds(tmp_path / "case.gds", shapes)
    code = layout_rules.main([gds])
    return code, capsys.readouterr().out


def rules_in(output):
    return sorted({line.split(": ")[1] for line in output.splitlines() if "violations" not in line})


def n_active(x1, y1, x2, y2):
    return [("Activ", x1, y1, x2, y2)]


def substrate_tie(x1, y1, x2, y2):
    return [("Activ", x1, y1, x2, y2), ("pSD", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2),
            ("Cont", x1 + 0.1, y1 + 0.1, x1 + 0.26, y1 + 0.26)]


def pair(layer, first, second, space, length):
    """Two parallel lines of the given widths, side by side, space apart."""
    return [(layer, 0, 0, first, length),
            (layer, first + space, 0, first + space + second, length)]


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def test_latchup_tie_within_reach_passes(tmp_path, capsys):
    code, output = run(tmp_path, capsys, n_active(0, 0, 2, 2) + substrate_tie(16, 0, 17, 1))
    assert code == 0, output


def test_latchup_tie_out_of_reach_fails(tmp_path, capsys):
    code, output = run(tmp_path, capsys, n_active(0, 0, 2, 2) + substrate_tie(24, 0, 25, 1))
    assert code == 1
    assert rules_in(output) == ["LU.b"]


def test_latchup_far_end_of_long_active_fails(tmp_path, capsys):
    code, output = run(tmp_path, capsys, n_active(0, 0, 40, 1) + substrate_tie(-3, 0, -2, 1))
    assert code == 1
    assert rules_in(output) == ["LU.b"]


def test_latchup_tie_without_contact_does_not_count(tmp_path, capsys):
    floating = [("Activ", 5, 0, 6, 1), ("pSD", 4.8, -0.2, 6.2, 1.2)]
    code, output = run(tmp_path, capsys, n_active(0, 0, 2, 2) + floating)
    assert code == 1
    assert rules_in(output) == ["LU.b"]


def test_latchup_ignores_active_in_nwell(tmp_path, capsys):
    code, output = run(tmp_path, capsys, n_active(0, 0, 2, 2) + [("NWell", -1, -1, 3, 3)])
    assert code == 0, output


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("widths", [(0.5, 0.2), (0.2, 0.5)])
def test_metal1_wide_space_fails_in_both_orders(tmp_path, capsys, widths):
    code, output = run(tmp_path, capsys, pair("Metal1", *widths, 0.20, 5))
    assert code == 1
    assert rules_in(output) == ["M1.e"]


def test_metal1_wide_space_passes(tmp_path, capsys):
    code, output = run(tmp_path, capsys, pair("Metal1", 0.5, 0.2, 0.25, 5))
    assert code == 0, output


def test_metal1_narrow_lines_keep_minimum_space(tmp_path, capsys):
    code, output = run(tmp_path, capsys, pair("Metal1", 0.2, 0.2, 0.19, 5))
    assert code == 0, output


def test_metal1_short_run_passes(tmp_path, capsys):
    code, output = run(tmp_path, capsys, pair("Metal1", 0.5, 0.2, 0.20, 0.8))
    assert code == 0, output


def test_metal3_wide_space_fails(tmp_path, capsys):
    code, output = run(tmp_path, capsys, pair("Metal3", 0.5, 0.2, 0.22, 5))
    assert code == 1
    assert rules_in(output) == ["M3.e"]


def test_metal3_wide_space_passes(tmp_path, capsys):
    code, output = run(tmp_path, capsys, pair("Metal3", 0.5, 0.2, 0.26, 5))
    assert code == 0, output


def test_metal3_line_at_width_limit_is_not_wide(tmp_path, capsys):
    code, output = run(tmp_path, capsys, pair("Metal3", 0.38, 0.2, 0.22, 5))
    assert code == 0, output


def test_metal2_ten_micron_space_fails(tmp_path, capsys):
    code, output = run(tmp_path, capsys, pair("Metal2", 12, 1, 0.5, 20))
    assert code == 1
    assert rules_in(output) == ["M2.f"]


def test_metal2_ten_micron_space_passes(tmp_path, capsys):
    code, output = run(tmp_path, capsys, pair("Metal2", 12, 1, 0.7, 20))
    assert code == 0, output


def test_metal2_ten_micron_short_run_passes(tmp_path, capsys):
    code, output = run(tmp_path, capsys, pair("Metal2", 12, 1, 0.5, 8))
    assert code == 0, output


def test_metal5_ten_micron_space_fails(tmp_path, capsys):
    code, output = run(tmp_path, capsys, pair("Metal5", 1, 12, 0.3, 20))
    assert code == 1
    assert rules_in(output) == ["M5.f"]


@pytest.mark.parametrize("widths", [(6, 2), (2, 6)])
def test_topmetal2_wide_space_fails_in_both_orders(tmp_path, capsys, widths):
    code, output = run(tmp_path, capsys, pair("TopMetal2", *widths, 4, 60))
    assert code == 1
    assert rules_in(output) == ["TM2.bR"]


def test_topmetal2_wide_space_passes(tmp_path, capsys):
    code, output = run(tmp_path, capsys, pair("TopMetal2", 6, 2, 6, 60))
    assert code == 0, output


def test_topmetal2_short_run_passes(tmp_path, capsys):
    code, output = run(tmp_path, capsys, pair("TopMetal2", 6, 2, 4, 40))
    assert code == 0, output


# ------------------------------------------------------------------------------
# Missing and unreadable input
# ------------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path, capsys):
    assert layout_rules.main([str(tmp_path / "absent.gds")]) == 2
    assert "no such file" in capsys.readouterr().err


def test_garbled_gds_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream file")
    assert layout_rules.main([str(garbled)]) == 2
    assert "cannot read" in capsys.readouterr().err


def test_no_gds_given_fails(capsys):
    assert layout_rules.main([]) == 2


def test_one_bad_file_among_good_fails(tmp_path, capsys):
    good = write_gds(tmp_path / "good.gds", pair("Metal1", 0.5, 0.2, 0.25, 5))
    assert layout_rules.main([good, str(tmp_path / "absent.gds")]) == 2
