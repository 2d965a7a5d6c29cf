import os

import pytest

from ratetrio import corners


def test_signoff_corners_come_from_the_limits():
    found = {corner.name: corner for corner in corners.signoff_corners()}
    assert sorted(found) == ['ff', 'ss', 'tt']
    assert (found['ss'].process, found['ss'].vdd, found['ss'].temp, found['ss'].res) == ('ss', 1.71, 85.0, 'high')
    assert (found['tt'].res, found['tt'].cap, found['tt'].rext_scale) == ('typical', 'typical', 1.0)


def test_by_name_finds_sign_off_corners_and_crossings():
    assert corners.by_name('ff').temp == -20.0
    assert corners.by_name('ss_cold').temp == -20
    with pytest.raises(KeyError, match='known: .*tt'):
        corners.by_name('sf')


@pytest.mark.skipif(not os.environ.get('PDK_ROOT'), reason='needs the kit')
def test_typical_passives_take_the_kit_file_names():
    text = corners.header(corners.by_name('tt'), os.environ['PDK_ROOT'])
    assert 'continuous/parameters_res_nom.spice' in text
    assert 'continuous/parameters_cap_nom.spice' in text
    assert 'rescap/res_typical__cap_typical.spice' in text
    assert '.temp 27\n' in text


@pytest.mark.parametrize('body,match', [
    ('', 'no corner'),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n', 'incomplete'),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = "high"\ntemp = 27\nparams = {rext_scale = 1.0}\n',
     'incomplete'),
])
def test_signoff_corners_refuse_a_broken_limits_file(tmp_path, body, match):
    limits = tmp_path / 'limits.toml'
    limits.write_text(body)
    with pytest.raises(ValueError, match=match):
        corners.signoff_corners(limits)
