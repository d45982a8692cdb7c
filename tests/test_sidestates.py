import pytest

from ubdiff.characterise import sidestates


def record(delay, transition=0.2):
    table = [[0.0, 0.0], [0.0, delay]]
    slews = [[0.0, 0.0], [0.0, transition]]
    return {"cell": "ubdiff_made_1", "corner": "typ", "slews_ns": [0.02, 0.06], "loads_pf": [0.001, 0.006],
            "arcs": [{"output": "PP", "edge": "fall", "delay_ns": table, "transition_ns": slews}]}


MEASURED = [("P=0001", 0.293, 0.341), ("P=0111", 0.398, 0.4915), ("P=0011", 0.350, 0.40)]


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_in_either_order(order):
    assert "(P=0111)" in sidestates.compare(record(0.398, 0.4915), "PP", "fall", (1, 1), MEASURED[::order])[1][0]


@pytest.mark.parametrize("delay, passed", [(0.398 * 1.049, True), (0.398 * 1.051, False),
                                           (0.398 * 0.951, True), (0.398 * 0.949, False), (0.293, False)])
def test_table_against_the_slowest(delay, passed):
    assert sidestates.compare(record(delay, 0.4915), "PP", "fall", (1, 1), MEASURED)[0] is passed


def test_two_picoseconds_on_a_short_delay():
    short = [("P=0111", 0.010, 0.010)]
    assert sidestates.compare(record(0.0119, 0.010), "PP", "fall", (1, 1), short)[0]
    assert not sidestates.compare(record(0.0121, 0.010), "PP", "fall", (1, 1), short)[0]


def test_transition_is_compared_too():
    assert not sidestates.compare(record(0.398, 0.341), "PP", "fall", (1, 1), MEASURED)[0]


def test_missing_arc():
    with pytest.raises(sidestates.SideStateError, match="0 arcs for PP_N fall"):
        sidestates.compare(record(0.398), "PP_N", "fall", (1, 1), MEASURED)


def test_nothing_measured():
    with pytest.raises(sidestates.SideStateError, match="no vector"):
        sidestates.compare(record(0.398), "PP", "fall", (1, 1), [])


@pytest.mark.parametrize("arc", ["PP/fall/1", "PP/sideways/1/1", "PP/fall/x/1"])
def test_without_a_record_fails(arc, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert sidestates.main(["ubdiff_pg8_1", "--corner", "typ", "--arc", arc]) == 1
    assert "ubdiff.characterise.sidestates" in capsys.readouterr().err
