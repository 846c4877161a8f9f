import pytest

from records.sim_table import main, parse_figures, table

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


def test_table_keeps_corner_columns_apart():
    text = table(['tt', 'slow_cold'], {'tt': {'a': 1.0}, 'slow_cold': {'a': 2.0, 'b': 3.0}})
    assert '| a | 1 | 2 |' in text
    assert '| b | not printed | 3 |' in text


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        main(['records/records.toml', str(tmp_path / 'none'), str(tmp_path / 'out.md'),
              '--benches', 'records', '--corners', 'tt', '--title', 'x'])


def test_reads_run_logs(tmp_path):
    for corner, value in (('tt', '1.5'), ('fast_hot', '-2')):
        folder = tmp_path / 'records' / corner / 'spec' / 'records' / corner
        folder.mkdir(parents=True)
        (folder / 'run.log').write_text(f'headroom_ml7_mv = {value}\n')
    out = tmp_path / 'out.md'
    main(['records/records.toml', str(tmp_path), str(out), '--benches', 'records',
          '--corners', 'tt', 'fast_hot', '--schematic', '--title', 'Records'])
    text = out.read_text()
    assert '| headroom_ml7_mv | 1.5 | -2 |' in text
    assert '--corner fast_hot --schematic' in text
    assert text.index('| headroom_ml7_mv') > text.index('## records')


def test_garbled_run_log_fails(tmp_path):
    folder = tmp_path / 'records' / 'tt' / 'spec' / 'records' / 'tt'
    folder.mkdir(parents=True)
    (folder / 'run.log').write_text('headroom_ml7_mv = 1..5\n')
    with pytest.raises(SystemExit):
        main(['records/records.toml', str(tmp_path), str(tmp_path / 'out.md'), '--benches', 'records',
              '--corners', 'tt', '--title', 'x'])


def test_post_step_figures_are_read(tmp_path):
    folder = tmp_path / 'loop' / 'tt' / 'spec' / 'loop' / 'tt'
    folder.mkdir(parents=True)
    (folder / 'run.log').write_text('No. of Data Rows : 181\n')
    (folder / 'post.log').write_text('pm_min_deg = 50.8\n')
    out = tmp_path / 'out.md'
    main(['records/records.toml', str(tmp_path), str(out), '--benches', 'loop', '--corners', 'tt',
          '--schematic', '--title', 'Records'])
    assert '| pm_min_deg | 50.8 |' in out.read_text()
