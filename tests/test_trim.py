"""The ac bench's trim search against one code per ngspice run.

The ac bench sets each code with alter and runs the eight ac analyses in one session. Each must
read the response of a converged operating point of its own code, the same as a run that sets that
code alone from the netlist. The case is ff_hot_rchigh of the crossings, where a trim step was
found wider than the -3 dB window, at the two codes nearest 40 MHz there.
"""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from bessel import response, waves

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "tests/cases/trim.toml"
CORNER = "ff_hot_rchigh"
CODES = (2, 3)

# 100 ppm: the sweep and the interpolation are the same in both, so any difference is the
# operating point's
TOLERANCE = 1e-4


def start(bench, folder, *extra):
    return subprocess.Popen(["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--out", str(folder),
                             "-j", "1", *extra],
                            cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def finish(run):
    output, _ = run.communicate(timeout=600)
    assert run.returncode == 0, output[-2000:]


def only_folder(parent):
    folders = [path for path in parent.iterdir() if path.is_dir()]
    assert len(folders) == 1, f"{parent}: {len(folders)} run folders"
    return folders[0]


@pytest.fixture(scope="module")
def responses(tmp_path_factory):
    print(f"simulating the ac bench and codes {CODES} alone at {CORNER}")
    root = tmp_path_factory.mktemp("trim")
    runs = {"search": start("ac", root / "search")}
    runs |= {code: start("ac_code", root / f"code{code}", "--at", f"code={code}") for code in CODES}
    for run in runs.values():
        finish(run)
    search = root / "search" / "spec" / "ac" / CORNER
    return {code: (waves.read_complex(search / f"ac_code{code}.dat"),
                   waves.read_complex(only_folder(root / f"code{code}" / "spec" / "ac_code") / "ac_code.dat"))
            for code in CODES}


@pytest.mark.parametrize("code", CODES)
def test_search_reads_each_code_converged(responses, code):
    (frequency, searched), (alone_frequency, alone) = responses[code]
    assert np.array_equal(frequency, alone_frequency)
    searched_f3 = response.corner_frequency(frequency, searched)
    alone_f3 = response.corner_frequency(frequency, alone)
    print(f"code {code}: {searched_f3 / 1e6:.4f} MHz in the search, {alone_f3 / 1e6:.4f} MHz alone")
    assert searched_f3 == pytest.approx(alone_f3, rel=TOLERANCE)

    # the whole passband and transition, to 100 MHz
    band = frequency <= 100e6
    assert np.abs(searched[band] - alone[band]).max() <= TOLERANCE * np.abs(alone[band]).max()
