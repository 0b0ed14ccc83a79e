import pytest

from khasm import spice_session
from khasm.spice_session import NgspiceSession, SpiceError

DIVIDER = """divider
.param top=1k
v1 a 0 1
r1 a b {top}
r2 b 0 1k
.end
"""

# square law with kp = 100 uA/V^2 and W = L: 50 uA/V^2 * (vg - 0.5 V)^2 through 10 kohm
STAGE = """common source stage
.model nch nmos level=1 vto=0.5 kp=100u
vdd vdd 0 1.8
vg g 0 1.0
rl vdd out 10k
m1 out g 0 0 nch w=1u l=1u
it 0 t 1m
rt t 0 1k tc1=0.01
vs s 0 0
rs s 0 1k
.end
"""

OPEN_NODE = """current into an open node
vg g 0 1
rg g 0 1k
i1 0 open 1m
c1 open 0 1p
.end
"""


def stage_out(vg):
    return 1.8 - 10e3 * 50e-6 * (vg - 0.5) ** 2


@pytest.fixture
def stage(tmp_path):
    (tmp_path / "stage.sp").write_text(STAGE)
    log = open(tmp_path / "session.log", "w")
    with log, NgspiceSession("stage.sp", tmp_path, log) as session:
        yield session


def test_reads_a_known_divider_and_follows_alterparam(tmp_path):
    (tmp_path / "divider.sp").write_text(DIVIDER)
    with NgspiceSession("divider.sp", tmp_path) as session:
        session.command("op")
        assert session.value("v(b)") == pytest.approx(0.5, rel=1e-6)
        session.command("alterparam top=3k")
        session.command("reset")
        session.command("op")
        assert session.value("v(b)") == pytest.approx(0.25, rel=1e-6)


def test_operating_point_follows_the_sources(stage):
    stage.operating_point({"vg": 1.0, "temp": 27.0})
    assert stage.value("v(out)") == pytest.approx(stage_out(1.0), rel=1e-6)
    for vg in (1.2, 0.9, 1.1):
        stage.operating_point({"vg": vg, "temp": 27.0})
        assert stage.value("v(out)") == pytest.approx(stage_out(vg), rel=1e-6)


def test_the_first_solution_is_held_as_the_transistors_start(stage, tmp_path):
    stage.operating_point({"vg": 1.0, "temp": 27.0})
    stage.operating_point({"vg": 1.2, "temp": 27.0})
    assert stage.held == {"vg": 1.0, "temp": 27.0}
    assert "alter m1 ic = [ 1.675000e+00 1.000000e+00 0.000000e+00 ]" in (tmp_path / "hold.sp").read_text()
    stage.log.flush()
    # only the first op steps gmin; the second is Newton's method from the held solution
    assert (tmp_path / "session.log").read_text().count("Starting dynamic gmin stepping") == 1


def newton_within(session, reach, monkeypatch):
    """Make Newton's method fail, as ngspice does, on any step of vg longer than reach from the held solution."""
    solve = session.solve
    attempts = []

    def limited(method):
        if method == spice_session.NEWTON:
            attempts.append(dict(session.applied))
            if abs(session.applied["vg"] - session.held["vg"]) > reach + 1e-12:
                return ["Error: no convergence in this test"]
        return solve(method)

    monkeypatch.setattr(session, "solve", limited)
    return attempts


def test_a_long_step_is_halved_and_each_point_held(stage, monkeypatch):
    stage.operating_point({"vg": 1.0, "vs": 0.0, "temp": 27.0}, switches=["vs"])
    attempts = newton_within(stage, 0.1, monkeypatch)
    held = []
    hold = stage.hold
    monkeypatch.setattr(stage, "hold", lambda settings: (held.append(settings["vg"]), hold(settings)))
    stage.operating_point({"vg": 1.4, "vs": 1.8, "temp": 27.0}, switches=["vs"])
    assert stage.value("v(out)") == pytest.approx(stage_out(1.4), rel=1e-6)
    assert held == pytest.approx([1.1, 1.2, 1.3])
    assert [attempt["vg"] for attempt in attempts] == pytest.approx([1.4, 1.2, 1.1, 1.2, 1.4, 1.3, 1.4])
    # the switch takes its new level at the first step
    assert all(attempt["vs"] == 1.8 for attempt in attempts)


def test_a_step_that_halving_cannot_take_starts_from_nothing(stage, tmp_path, monkeypatch):
    stage.operating_point({"vg": 1.0, "temp": 27.0})
    newton_within(stage, 0.0, monkeypatch)
    stage.operating_point({"vg": 1.2, "temp": 27.0})
    assert stage.value("v(out)") == pytest.approx(stage_out(1.2), rel=1e-6)
    assert stage.held == {"vg": 1.2, "temp": 27.0}
    stage.log.flush()
    assert (tmp_path / "session.log").read_text().count("Starting dynamic gmin stepping") == 2


def test_temperature_takes_effect_without_a_reset(stage):
    stage.operating_point({"vg": 1.0, "temp": 27.0})
    assert stage.value("v(t)") == pytest.approx(1.0, rel=1e-6)
    stage.operating_point({"vg": 1.0, "temp": 77.0})
    assert stage.value("v(t)") == pytest.approx(1.5, rel=1e-6)
    stage.operating_point({"vg": 1.0, "temp": -23.0})
    assert stage.value("v(t)") == pytest.approx(0.5, rel=1e-6)


def test_another_family_starts_from_nothing(stage, tmp_path):
    stage.operating_point({"vg": 1.0, "temp": 27.0}, family="a")
    stage.operating_point({"vg": 1.2, "temp": 27.0}, family="b")
    assert stage.value("v(out)") == pytest.approx(stage_out(1.2), rel=1e-6)
    assert stage.held == {"vg": 1.2, "temp": 27.0}
    stage.log.flush()
    assert (tmp_path / "session.log").read_text().count("Starting dynamic gmin stepping") == 2


def test_settings_must_name_the_same_sources(stage):
    stage.operating_point({"vg": 1.0, "temp": 27.0})
    with pytest.raises(SpiceError):
        stage.operating_point({"vg": 1.0})


def test_an_operating_point_that_cannot_be_found_fails(tmp_path):
    (tmp_path / "open.sp").write_text(OPEN_NODE)
    with NgspiceSession("open.sp", tmp_path) as session:
        with pytest.raises(SpiceError):
            session.operating_point({"i1": 1e-3, "temp": 27.0})


def test_a_node_missing_from_the_solution_fails(stage, monkeypatch):
    stage.operating_point({"vg": 1.0, "temp": 27.0})
    monkeypatch.setattr(stage, "node_voltages", lambda: {"0": 0.0, "g": 1.0})
    with pytest.raises(SpiceError, match="out"):
        stage.hold({"vg": 1.0, "temp": 27.0})


def test_unknown_vector_fails(tmp_path):
    (tmp_path / "divider.sp").write_text(DIVIDER)
    with NgspiceSession("divider.sp", tmp_path) as session:
        session.command("op")
        with pytest.raises(SpiceError):
            session.value("v(nowhere)")


def test_unknown_source_fails(stage):
    with pytest.raises(SpiceError):
        stage.operating_point({"vnowhere": 1.0, "temp": 27.0})


def test_garbled_deck_fails(tmp_path):
    (tmp_path / "garbled.sp").write_text("garbled\nr1 a\n.end\n")
    with pytest.raises(SpiceError):
        with NgspiceSession("garbled.sp", tmp_path) as session:
            session.command("op")
            session.value("v(a)")
