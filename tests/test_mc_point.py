# ==============================================================================
# test_mc_point.py: x* margins of the extracted word against a DC trip
# ==============================================================================
import importlib.util
from pathlib import Path

import pytest

from isearchsizer import characterise
from isearchsizer.characterise import Job

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "signoff" / "carom" / "netlists" / "carom_word8.spice"
DECK = ROOT / "benches" / "mc.sp"
VDD = 1.2
TOLERANCE_MV = 1.2

pytestmark = pytest.mark.extracted


def post_module():
    spec = importlib.util.spec_from_file_location("mc_post", ROOT / "benches" / "mc_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def header():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} is missing: this test reads the word that signoff extracted (make signoff)")
    return [".lib cornerMOSlv.lib mos_tt", ".lib cornerCAP.lib cap_typ", ".temp 27", f".param vdd={VDD:g}",
            f".include {NETLIST}", ""]


def dc_deck():
    """SUM forced and swept with the detector enabled, every line low."""
    lines = ["* DC trip of the extracted carom_word8"] + header()
    lines += ["Xdut 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 0 vdd match vdd 0 carom_word8",
              "Vsupply vdd 0 {vdd}", "Vforce xdut.sum 0 0.5",
              ".control", "dc Vforce 0.3 0.9 0.0002", f"meas dc trip find v(xdut.sum) when v(xdut.mid)={VDD / 2:g}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mc_deck():
    body = DECK.read_text().splitlines()[1:]
    return "\n".join(["* mc bench on the extracted carom_word8 at tt"] + header() + body) + "\n.end\n"


def test_ramp_margins_against_lat_samples_and_dc_trip(tmp_path):
    post = post_module()
    spiceinit = characterise.kit_environment()
    searches = post.word_post.read_table(DECK)
    ramps = post.read_ramps(DECK, searches)
    names = tuple(sorted({f"{quantity}_{index}" for index in searches for quantity in post.word_post.MEASURES}
                         | {f"{quantity}_{index}" for index in ramps for quantity in post.RAMP_MEASURES}))

    values = characterise.run(Job(tmp_path / "mc", mc_deck(), names), spiceinit).values
    trip = characterise.run(Job(tmp_path / "dc", dc_deck(), ("trip",)), spiceinit).values["trip"]
    found = post.margins(ramps, values, VDD)[0]

    ramp = ramps[0]
    phi_0, phi_1 = values[f"sum_lat_{ramp['match']}"], values[f"sum_lat_{ramp['dh1']}"]
    hi, lo = (phi_0 - trip) * 1000, (trip - phi_1) * 1000
    assert hi > 0 and lo > 0
    assert found["hi"] == pytest.approx(hi, abs=TOLERANCE_MV)
    assert found["lo"] == pytest.approx(lo, abs=TOLERANCE_MV)

    # the two sides differ by more than the tolerance, so a swap would show
    assert abs(hi - lo) > 2 * TOLERANCE_MV
    assert values["ramp_sum_0"] == pytest.approx(trip, abs=1e-3)
