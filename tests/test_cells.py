"""DC checks of the cells on the kit's transistors."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def simulate(bench, folder):
    print(f"simulating {bench} at tt")
    done = subprocess.run(["signoff", "sim", "tests/cases/cells.toml", bench, "--corner", "tt",
                           "--out", str(folder), "-j", "1"],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, (done.stdout + done.stderr)[-2000:]
    log = (folder / "spec" / bench / "tt" / "run.log").read_text()
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", log, re.M)}


@pytest.fixture(scope="module")
def sign(tmp_path_factory):
    return simulate("ota_sign", tmp_path_factory.mktemp("sign"))


def test_outp_rises_with_inp(sign):
    # A positive input must push current into outp and pull it from outn
    for ota in ("full", "cmff"):
        assert sign[f"{ota}_p"] > 1e-6, sign
        assert sign[f"{ota}_n"] < -1e-6, sign


# A listed miss (signoff/pending, test-outputs-balanced): with a 10 mV step the outputs carry
# 1.4 to 1.7 uA, and the OTA's common-mode output current at vcm, 0.15 uA a side at tt with the
# 2.73/0.6 um PMOS fingers, shifts both by the same amount, 19.5% apart against the 10% allowed.
# test_outputs_balanced_differential measures the balance without that offset.
@pytest.mark.xfail(strict=True, reason="common-mode offset current at vcm takes 10% of the 10 mV step's output")
def test_outputs_balanced(sign):
    for ota in ("full", "cmff"):
        assert sign[f"{ota}_p"] == pytest.approx(-sign[f"{ota}_n"], rel=0.1), sign


@pytest.fixture(scope="module")
def balance(tmp_path_factory):
    return simulate("ota_balance", tmp_path_factory.mktemp("balance"))


def test_outputs_balanced_differential(balance):
    # The change of each output between a positive and a negative step, offsets cancelled
    for ota in ("full", "cmff"):
        assert balance[f"{ota}_p"] > 1e-6, balance
        assert balance[f"{ota}_p"] == pytest.approx(-balance[f"{ota}_n"], rel=0.02), balance
