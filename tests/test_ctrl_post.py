from meas.benches import ctrl


def test_committed_deck_is_the_generators():
    assert ctrl.DECK.read_text() == ctrl.deck_text()


def test_reference_follows_the_wake_and_power_down_tables():
    edges = ctrl.reference(2)
    # A sees EN at edge 5 and B at edge 10
    for channel, wake in (("a", 5), ("b", 10)):
        assert edges[wake][channel]["bias_en"] == 1 and edges[wake - 1][channel]["bias_en"] == 0
        assert edges[wake + 7][channel]["buf_en"] == 0 and edges[wake + 8][channel]["buf_en"] == 1
        assert edges[wake + 17][channel]["clamp"] == 1 and edges[wake + 18][channel]["clamp"] == 0
        assert edges[wake + 19][channel]["code"] != edges[wake + 18][channel]["code"]
        assert edges[wake + 33][channel]["ready"] == 0 and edges[wake + 34][channel]["ready"] == 1
    # A's power-down from edge 70
    assert edges[70]["a"]["code"] == 0 and edges[70]["a"]["ready"] == 0
    assert [edges[70 + cycle]["a"]["clamp"] for cycle in (7, 8)] == [0, 1]
    assert [edges[70 + cycle]["a"]["buf_en"] for cycle in (10, 11)] == [1, 0]
    assert [edges[70 + cycle]["a"]["bias_en"] for cycle in (11, 12)] == [1, 0]


def test_trim_writes_store_nothing():
    edges = ctrl.reference(2)
    # the stored codes applied at wake are the ones written to addresses 0 and 1
    assert edges[24]["a"]["code"] == 128
    assert edges[29]["b"]["code"] == 37


def test_quiet_hold_opens_both_taps():
    edges = ctrl.reference(2)
    assert edges[50]["a"]["coarse_change"]
    assert edges[50]["b"]["tap_open"] and edges[51]["b"]["tap_open"]
    # A changes again at 52 and 54, so B's tap stays open until edge 56
    assert all(edges[cycle]["b"]["tap_open"] for cycle in range(51, 56))
    assert not edges[56]["b"]["tap_open"]
    # A's own change at 52 closes its tap at 53, two edges after B's change at 51
    assert edges[52]["a"]["tap_open"] and not edges[53]["a"]["tap_open"]
    # a channel that is Off keeps its tap
    assert edges[92]["b"]["coarse_change"] and not edges[92]["a"]["tap_open"]


def test_quiet_hold_is_read_from_the_rtl():
    assert ctrl.quiet_hold_cycles() >= 2
