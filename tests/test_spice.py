import pytest

from ratetrio import spice


def test_progress_steps_take_one_value_per_share():
    text = ''.join(f' Reference value :  {t:.5e}\r' for t in (1e-9, 2e-9, 2.5e-9, 6e-9, 9.9e-9))
    assert spice.progress_steps(text, 10e-9, every=0.25) == [2.5e-9, 6e-9, 9.9e-9]


def test_progress_steps_ignore_other_lines():
    assert spice.progress_steps('Doing analysis at TEMP = 27\n', 10e-9) == []


def test_run_reports_cpu_and_memory(tmp_path):
    deck = tmp_path / 'rc.sp'
    deck.write_text('* rc\nV1 1 0 PULSE(0 1 0 10p 10p 1n 2n)\nR1 1 2 1k\nC1 2 0 1p\n'
                    '.control\nset num_threads=1\ntran 1p 20n\n.endc\n.end\n')
    result = spice.run(deck, tmp_path / 'rc.log', stop=20e-9)
    assert result.cpu_s >= 0
    assert result.peak_mb > 1
    with open(tmp_path / 'rc.log', newline='') as log:
        assert log.read() == result.log


def test_run_fails_on_a_broken_deck(tmp_path):
    deck = tmp_path / 'broken.sp'
    deck.write_text('* broken\nX1 1 0 nothing_here\n.control\ntran 1p 1n\n.endc\n.end\n')
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path / 'broken.log')


def test_prepare_writes_the_kit_start_up_lines(tmp_path):
    spice.prepare(tmp_path)
    text = (tmp_path / '.spiceinit').read_text()
    assert 'ngbehavior=hsa' in text
    assert 'ng_nomodcheck' in text


def test_prepare_fails_without_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv('PDK_ROOT', str(tmp_path / 'nokit'))
    with pytest.raises(spice.SpiceError, match='no such file'):
        spice.prepare(tmp_path)
