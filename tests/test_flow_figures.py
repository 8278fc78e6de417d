import pytest

from flow import figures

CORNERS = """\
slow setup_slack_ns = {slow_setup}
slow hold_slack_ns = {slow_hold}
fast setup_slack_ns = {fast_setup}
fast hold_slack_ns = {fast_hold}
typical power_uw = 202.5
typical area_um2 = 14861.8
"""


def combined(**slacks):
    return figures.combine(figures.read_corners(CORNERS.format(**slacks)), 0)


def test_worst_slack_is_taken_from_either_corner():
    result = combined(slow_setup=3.6, fast_setup=4.3, slow_hold=0.41, fast_hold=0.14)
    assert result["setup_slack_ns"] == 3.6
    assert result["hold_slack_ns"] == 0.14

    result = combined(slow_setup=4.3, fast_setup=3.6, slow_hold=0.14, fast_hold=0.41)
    assert result["setup_slack_ns"] == 3.6
    assert result["hold_slack_ns"] == 0.14


def test_negative_slack_keeps_its_sign():
    result = combined(slow_setup=-0.5, fast_setup=2.0, slow_hold=1.0, fast_hold=-0.02)
    assert result["setup_slack_ns"] == -0.5
    assert result["hold_slack_ns"] == -0.02


def test_typical_figures_pass_through():
    result = combined(slow_setup=1, fast_setup=1, slow_hold=1, fast_hold=1)
    assert result["power_uw"] == 202.5
    assert result["area_um2"] == 14861.8


def test_route_violations_from_the_metrics():
    assert figures.route_violations('{"detailedroute__route__drc_errors": 3}') == 3
    assert figures.route_violations('{"detailedroute__route__drc_errors": 0}') == 0


@pytest.mark.parametrize("metrics", [
    "{}",
    '{"detailedroute__route__drc_errors__iter:4": 0}',
    '{"detailedroute__route__drc_errors": "0"}',
    '{"detailedroute__route__drc_errors": true}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": 0',
    "",
])
def test_bad_route_metrics_fail(metrics):
    with pytest.raises(figures.FigureError):
        figures.route_violations(metrics)


@pytest.mark.parametrize("text", [
    "slow setup_slack_ns 3.6",
    "slow setup_slack_ns = fast",
    "slow setup_slack_ns = nan",
    "slow power_uw = 10",
    "tt setup_slack_ns = 1.0",
    "slow setup_slack_ns = 1.0\nslow setup_slack_ns = 2.0",
])
def test_garbled_corner_lines_fail(text):
    with pytest.raises(figures.FigureError):
        figures.read_corners(text)


def test_a_missing_corner_fails():
    text = CORNERS.format(slow_setup=1, fast_setup=1, slow_hold=1, fast_hold=1)
    text = "\n".join(line for line in text.splitlines() if not line.startswith("fast hold"))
    with pytest.raises(figures.FigureError, match="fast"):
        figures.combine(figures.read_corners(text), 0)


def test_zero_power_fails():
    text = CORNERS.format(slow_setup=1, fast_setup=1, slow_hold=1, fast_hold=1).replace("202.5", "0")
    with pytest.raises(figures.FigureError):
        figures.combine(figures.read_corners(text), 0)


def test_cases_give_the_five_figures(capsys):
    figures.main("tests/cases/flow_corners.txt", "tests/cases/flow_route.json")
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0",
        "setup_slack_ns = 3.6075",
        "hold_slack_ns = 0.1437",
        "area_um2 = 14861.8",
        "power_uw = 202.508",
    ]


def test_garbled_case_fails():
    with pytest.raises(figures.FigureError):
        figures.main("tests/cases/flow_corners_garbled.txt", "tests/cases/flow_route.json")
