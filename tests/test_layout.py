import klayout.db as db
import pytest

from sibrailsizer import primitives
from sibrailsizer.layout import Channel, LayoutError


@pytest.fixture
def channel():
    layout = db.Layout()
    layout.dbu = 0.001
    canvas = primitives.Canvas(layout, layout.create_cell("top"))
    return Channel(canvas, 0.0, 50.0, 0.0)


def test_met2_columns_of_two_nets_just_apart(channel):
    channel.met2("VGSO", 10.0, 30.0)
    channel.met2("VBP", 10.5, 30.0)


@pytest.mark.parametrize("first, second", [("VGSO", "VBP"), ("VBP", "VGSO")])
def test_met2_columns_of_two_nets_just_too_close(channel, first, second):
    channel.met2(first, 10.0, 30.0)
    with pytest.raises(LayoutError, match=second):
        channel.met2(second, 10.49, 30.0)


def test_met2_columns_of_one_net_merge(channel):
    channel.met2("VSS", 10.0, 30.0)
    channel.met2("VSS", 10.2, 30.0)


def test_met2_columns_apart_in_height_may_share_x(channel):
    channel.met2("VSS", 10.0, -10.0)
    channel.met2("VGSO", 10.0, 30.0)


def test_met4_columns_of_two_nets_just_apart(channel):
    channel.met4("VDD_1V2", 10.0, -20.0)
    channel.met4("VSS", 10.9, -20.0)


@pytest.mark.parametrize("first, second", [("VDD_1V2", "VSS"), ("VSS", "VDD_1V2")])
def test_met4_columns_of_two_nets_just_too_close(channel, first, second):
    channel.met4(first, 10.0, -20.0)
    with pytest.raises(LayoutError, match=second):
        channel.met4(second, 10.89, -20.0)


def test_unknown_net_has_no_track(channel):
    with pytest.raises(KeyError):
        channel.met2("NONET", 10.0, 30.0)
