import pytest

from umkeep.rules import LANDING_HALF, VIA_PAD_HALF, row_width, rule, template


def test_rows_keep_the_endcaps_off_the_cell_edge():
    assert template("n_row_bottom") - rule("poly_endcap") == pytest.approx(template("edge_poly"))
    assert template("height") - template("p_row_top") - rule("poly_endcap") == pytest.approx(template("edge_poly"))


def test_rows_stay_inside_their_implants():
    assert template("n_row_top") + rule("nsdm_diff_enclosure") <= template("nsdm_top") + 1e-9
    assert template("p_row_bottom") - rule("psdm_diff_enclosure") >= template("psdm_bottom") - 1e-9


def test_strap_licon_keeps_clear_of_both_rows():
    bottom = template("strap_licon_bottom")
    assert bottom - template("n_row_top") >= rule("poly_licon_diff_space") - 1e-9
    assert template("p_row_bottom") - (bottom + rule("licon_size")) >= rule("poly_licon_pdiff_space") - 1e-9
    assert (template("npc_bottom"), template("npc_top")) == pytest.approx((0.975, 1.345))


def test_row_widths_and_pads():
    assert (row_width("n"), row_width("p")) == pytest.approx((0.65, 1.0))
    assert (LANDING_HALF, VIA_PAD_HALF) == pytest.approx((0.165, 0.145))
