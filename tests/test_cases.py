import shutil
import subprocess

import numpy as np
import pytest

from helpers import CASES
from measure.spice import read_wrdata

NGSPICE = shutil.which("ngspice") or "/usr/local/bin/ngspice"


@pytest.mark.parametrize(
    "folder, outputs",
    [
        ("rc_sparams", ["port1.txt", "port2.txt"]),
        ("pad_noise", ["pad3db.txt", "pad6db.txt", "pad3db_noisy_source.txt", "pad6db_noisy_source.txt"]),
    ],
)
def test_cases_match_their_decks(tmp_path, folder, outputs):
    deck = f"{folder}.sp"
    shutil.copy(CASES / folder / deck, tmp_path)
    result = subprocess.run([NGSPICE, "-b", deck], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    for name in outputs:
        made = read_wrdata(tmp_path / name)
        kept = read_wrdata(CASES / folder / name)
        np.testing.assert_allclose(made.scale, kept.scale, rtol=1e-8)
        assert made.vectors.keys() == kept.vectors.keys()
        for vector in kept.vectors:
            np.testing.assert_allclose(made[vector], kept[vector], rtol=1e-7, err_msg=f"{name} {vector}")
