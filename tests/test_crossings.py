import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import crossings  # noqa: E402


def config(tmp_path):
    (tmp_path / "limits.toml").write_text(
        '[[corner]]\nname = "tt"\n\n'
        '[[spec]]\nname = "gain"\nfigure = "ac.z10_mohm"\nmin = 2.5\nmax = 6.5\n\n'
        '[[spec]]\nname = "typical"\nfigure = "ac.z10_mohm"\nmin = 3.4\nmax = 4.6\ncorners = ["tt"]\n')
    path = tmp_path / "crossings.toml"
    path.write_text(f'include = "{tmp_path / "limits.toml"}"\n\n'
                    '[[corner]]\nname = "x_hot"\n\n[[corner]]\nname = "x_cold"\n\n[[corner]]\nname = "x_dead"\n')
    return path


def test_margin_is_the_share_to_the_nearer_limit():
    row = {"min": 2.5, "max": 6.5}
    assert crossings.margin(2.75, row) == pytest.approx(0.10)
    assert crossings.margin(5.2, row) == pytest.approx(0.20)
    assert crossings.margin(7.15, row) == pytest.approx(-0.10)


def test_corners_are_the_crossings_only(tmp_path):
    assert crossings.crossing_corners(config(tmp_path)) == ["x_hot", "x_cold", "x_dead"]


def test_table_marks_near_and_past_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ac x_hot: z10_mohm=2.6, flat_db=0.2\nac x_cold: z10_mohm=7.0, flat_db=nan\nnoise\n"
                   "step x_hot: before=0.36..0.37, overshoot=2.0\n")
    text = crossings.table(log, config(tmp_path), "make crossings")
    assert "| x_hot | 0.2 | 2.6* |" in text
    assert "| x_cold | nan! | 7! |" in text
    assert "x_cold: ac.flat_db is nan" in text
    assert "x_cold: gain 7 (past its limit)" in text
    assert "| x_hot | 0.36 to 0.37 | 2 |" in text
    assert "typical" not in text
    assert "- x_dead" in text
    assert "x_dead: ac.z10_mohm has no figure" in text


def test_unreadable_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ac x_hot: z10_mohm=1..nan?\n")
    with pytest.raises(crossings.CrossingError, match="not a number"):
        crossings.read_log(log)


@pytest.mark.parametrize("text", [None, "nothing that signoff printed\n"])
def test_missing_or_empty_log_fails(tmp_path, text):
    log = tmp_path / "run.log"
    if text is not None:
        log.write_text(text)
    with pytest.raises(crossings.CrossingError):
        crossings.read_log(log)
    assert crossings.main(["table", str(log), str(config(tmp_path)), "--command", "x"]) == 1
