import klayout.db as kdb
import pytest

from asaku.layout.draw import Canvas


@pytest.fixture
def canvas():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return Canvas(layout, layout.create_cell("scratch"))


def test_box_on_grid(canvas):
    assert canvas.box("met1", 0, 0, 200, 100) == (0, 0, 200, 100)


@pytest.mark.parametrize("edges", [(0, 0, 202, 100), (3, 0, 200, 100), (0, 0, 200, 101), (0, -7, 200, 100)])
def test_box_off_grid(canvas, edges):
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        canvas.box("met1", *edges)


@pytest.mark.parametrize("edges", [(0, 0, 0, 100), (0, 0, 200, 0), (200, 0, 0, 100), (0, 100, 200, 0)])
def test_box_empty(canvas, edges):
    with pytest.raises(ValueError, match="empty"):
        canvas.box("met1", *edges)


def test_cuts_fit_one(canvas):
    assert canvas.cuts("licon", 0, 0, 170, 170, 170, 170) == (0, 0, 170, 170)


def test_cuts_centred(canvas):
    # two cuts in 600 nm leave 90 nm, split 45/45
    assert canvas.cuts("licon", 0, 0, 600, 170, 170, 170) == (45, 0, 555, 170)


@pytest.mark.parametrize("edges", [(0, 0, 165, 170), (0, 0, 170, 165)])
def test_cuts_no_room(canvas, edges):
    with pytest.raises(ValueError, match="no room"):
        canvas.cuts("licon", *edges, 170, 170)
