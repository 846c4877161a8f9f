import pytest

from records.sim_table import parse_figures, parse_rows

LOG = """
vout_0ma            =  1.204e+00 at=  0.0
err_max_pct = 1.35448
headroom_ml7_mv = -12.5
note: something else
"""


def test_echo_figures_only():
    figures = parse_figures(LOG)
    assert figures == {'err_max_pct': 1.35448, 'headroom_ml7_mv': -12.5}


def test_missing_figures_fail():
    with pytest.raises(ValueError):
        parse_figures('Circuit: nothing printed\n')


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        parse_figures('err_max_pct = 1.3x\n')


def test_rows_in_both_verdicts():
    text = ('row startup, met on the schematic: 15.57 us (at most 50) at slow_cold\n'
            'row pm_cg, missed on the schematic: 41 deg (at least 45) at xfast\n')
    assert parse_rows(text) == [
        ('startup', 'met', '15.57 us (at most 50) at slow_cold'),
        ('pm_cg', 'missed', '41 deg (at least 45) at xfast')]
