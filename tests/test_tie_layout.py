"""Tie cell layout tests."""

import pytest

from corvane import tie_layout


def test_unknown_pin_fails(tmp_path):
    with pytest.raises(ValueError, match="pin must be 'low' or 'high', not 'middle'"):
        tie_layout.build("nokit_tie", "middle", tmp_path / "nokit_tie.gds")
    assert not (tmp_path / "nokit_tie.gds").exists()
    print("a tie pin other than low or high refused, and no GDS written")
