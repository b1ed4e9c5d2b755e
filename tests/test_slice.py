from pathlib import Path

import pytest

from dovetail import kit, slice as template


@pytest.fixture(scope="module")
def library():
    return kit.io_library()


def small_lef(pad_size="80.000 BY 180.000", end="END sg13g2_IOPadOut16mA\n"):
    return f"""\
VERSION 5.7 ;
SITE sg13g2_ioSite
    CLASS PAD ;
    SYMMETRY R90 ;
    SIZE 1.00 BY 180.00 ;
END sg13g2_ioSite
MACRO sg13g2_Filler200
    CLASS PAD SPACER ;
    SIZE 1.000 BY 180.000 ;
END sg13g2_Filler200
MACRO sg13g2_IOPadOut16mA
    CLASS PAD OUTPUT ;
    ORIGIN 0.000 0.000 ;
    SIZE {pad_size} ;
    SITE sg13g2_ioSite ;
  PIN c2p
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 38.145 167.000 41.855 180.000 ;
    END
  END c2p
{end}"""


def write(folder, text):
    path = Path(folder) / "sg13g2_io.lef"
    path.write_text(text)
    return path


# the kit as installed

def test_slice_is_as_wide_as_every_pad(library):
    pads = library.pads()
    assert len(pads) >= 10
    assert "sg13g2_IOPadOut16mA" in {pad.name for pad in pads}
    assert not any(pad.kind[1] == "SPACER" for pad in pads)
    for pad in pads:
        assert pad.width == pytest.approx(template.SLICE_WIDTH, abs=kit.TOLERANCE), pad.name
    kit.check_slice(library)


def test_slice_is_whole_sites():
    assert template.sites(template.SLICE_WIDTH) == template.SLICE_SITES


def test_site_divides_the_io_site(library):
    site = library.sites[kit.IO_SITE]
    count = site.width / template.SITE_WIDTH
    assert count == pytest.approx(round(count)) and round(count) >= 1


def test_c2p_sits_at_the_top_edge_on_metal2(library):
    x1, y1, x2, y2 = kit.c2p(library)
    pad = library.macros[kit.OUTPUT_PAD]
    assert (x1, x2) == pytest.approx((38.145, 41.855))
    assert y2 == pytest.approx(pad.height)
    assert (x1 + x2) / 2 == pytest.approx(template.SLICE_WIDTH / 2)


def test_small_lef_passes(tmp_path):
    library = kit.read_lef(write(tmp_path, small_lef()))
    assert [pad.name for pad in library.pads()] == ["sg13g2_IOPadOut16mA"]
    kit.check_slice(library)


# failures

def test_wider_pad_fails(tmp_path):
    library = kit.read_lef(write(tmp_path, small_lef(pad_size="80.500 BY 180.000")))
    with pytest.raises(kit.KitError, match="pad sg13g2_IOPadOut16mA is 80.500 um wide, the slice is 80.000 um"):
        kit.check_slice(library)


def test_io_site_not_whole_sites_fails(tmp_path):
    text = small_lef().replace("SIZE 1.00 BY 180.00", "SIZE 1.25 BY 180.00")
    library = kit.read_lef(write(tmp_path, text))
    with pytest.raises(kit.KitError, match="does not divide sg13g2_ioSite width 1.250"):
        kit.check_slice(library)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(kit.KitError, match="no such LEF file"):
        kit.read_lef(tmp_path / "sg13g2_io.lef")


def test_kit_without_io_lef_fails(tmp_path):
    (tmp_path / kit.KIT).mkdir()
    with pytest.raises(kit.KitError, match="has no I/O LEF"):
        kit.io_lef_path(kit.KIT, tmp_path)


def test_word_for_a_size_fails(tmp_path):
    path = write(tmp_path, small_lef(pad_size="eighty BY 180.000"))
    with pytest.raises(kit.KitError, match="line 14: SIZE of MACRO sg13g2_IOPadOut16mA needs a number, found 'eighty'"):
        kit.read_lef(path)


def test_truncated_macro_fails(tmp_path):
    path = write(tmp_path, small_lef(end=""))
    with pytest.raises(kit.KitError, match="MACRO sg13g2_IOPadOut16mA is not closed"):
        kit.read_lef(path)


def test_truncated_pin_fails(tmp_path):
    text = small_lef().split("  END c2p")[0]
    with pytest.raises(kit.KitError, match="PIN c2p of MACRO sg13g2_IOPadOut16mA is not closed"):
        kit.read_lef(write(tmp_path, text))


def test_mismatched_end_fails(tmp_path):
    path = write(tmp_path, small_lef(end="END sg13g2_IOPadOut4mA\n"))
    with pytest.raises(kit.KitError, match="ends with END sg13g2_IOPadOut4mA"):
        kit.read_lef(path)


def test_lef_without_pads_fails(tmp_path):
    text = small_lef().replace("CLASS PAD OUTPUT", "CLASS PAD SPACER")
    with pytest.raises(kit.KitError, match="no pad cells"):
        kit.check_slice(kit.read_lef(write(tmp_path, text)))


def test_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="kit nokit is not installed under"):
        kit.io_lef_path("nokit")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.io_lef_path()
