import pathlib
import shutil
import subprocess

import pytest

from rangetrim import simulation, stimulus
from rangetrim.benches import dac
from rangetrim.spice import Session, SimulationError, section, values

ROOT = pathlib.Path(__file__).resolve().parents[1]
# the mismatch sample of make mc whose first operating point overflowed the nulling resistor's model
SEED = 68
NODES = ("v(out)", "v(xdut.bx)", "v(xdut.bcmid)")
# the start-up lines that signoff gives ngspice for this kit; without hsa the sample draws another mismatch
STARTUP = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


@pytest.fixture(scope="module")
def sample(tmp_path_factory):
    """(header of the sample at tt as signoff writes it, extracted rt_dac8, folder)."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed")
    folder = tmp_path_factory.mktemp("start")
    header = folder / "header.spice"
    header.write_text(section("tt_mm") + f".option seed={SEED}\n.temp 27\n.param vdd=1.8\n")
    done = subprocess.run(["signoff", "extract", "signoff/dac8.toml", "rt_dac8", "--out", str(folder / "extract"),
                           "--to", str(folder / "netlists")], cwd=ROOT, capture_output=True, text=True)
    netlist = folder / "netlists" / "rt_dac8.spice"
    assert done.returncode == 0 and netlist.is_file(), done.stdout + done.stderr
    return header, netlist, folder


def first_point(deck, folder):
    folder.mkdir()
    (folder / ".spiceinit").write_text(STARTUP)
    with Session(deck, folder) as session:
        found = values(session.send(["option temp=27", "op", "print " + " ".join(NODES)]), NODES)
        assert session.close() == 0
    return found


@pytest.mark.simulates
def test_the_bench_start_converges_on_the_sample(sample):
    header, netlist, folder = sample
    deck = dac.deck("tt", header, netlist)
    found = first_point(deck, folder / "start")
    assert all(-0.1 < value < 1.9 for value in found.values()), found
    assert found["v(xdut.bcmid)"] == pytest.approx(found["v(xdut.bx)"], abs=1e-6)


@pytest.mark.simulates
@pytest.mark.xfail(strict=True, reason="listed miss: with the six-bit offset array and C2 at 10.08 um the direct start "
                   "converges on sample 68 with KLU too (and on 86, where make mc also found the overflow), so this "
                   "test no longer shows that the start it guards is needed")
def test_the_direct_start_still_overflows_on_the_sample(sample):
    """Without the start the sample must still stop on the resistor's model, or the test above proves nothing. It
    stops there with the KLU solver at which make mc found it, while with the SPARSE solver of the kept setting
    the direct iteration happens to converge on this sample."""
    header, netlist, folder = sample
    deck = dac.deck("tt", header, netlist).replace(stimulus.START + "\n", "")
    deck = deck.replace(simulation.options_line(), ".options klu chgtol=1e-16")
    assert ".options klu" in deck
    with pytest.raises(SimulationError):
        first_point(deck, folder / "direct")
    assert "out of range for ^" in (folder / "direct" / "ngspice.log").read_text()
