import pytest

from dunstrobe import spice
from dunstrobe.corner import Corner


def chain_deck(corner, difference):
    return "receiver polarity\n" + corner.preamble() + f"""
vdd VDD 0 {{vdd}}
vss VSS 0 0
ibias_preamp VDD ibias_preamp 20u
ibias_gain VDD ibias_gain 20u
vinp inp 0 {0.21 + difference / 2}
vinn inn 0 {0.21 - difference / 2}
Xpreamp VDD VSS inp inn ibias_preamp middlep middlen rx_preamp
Xgain VDD VSS middlep middlen ibias_gain outp outn rx_gain
.control
op
let preamp_difference = v(middlep)-v(middlen)
let gain_difference = v(outp)-v(outn)
let gain_common = (v(outp)+v(outn))/2
print preamp_difference gain_difference gain_common
echo {spice.END_MARK}
.endc
.end
"""


@pytest.mark.spice
@pytest.mark.parametrize("difference", [0.01, -0.01])
def test_chain_follows_input_sign(tmp_path, difference):
    corner = Corner("tt", folder=tmp_path)
    log = spice.run(chain_deck(corner, difference), tmp_path, "polarity")
    found = spice.measures(log, ["preamp_difference", "gain_difference", "gain_common"])
    assert found["preamp_difference"] * difference > 0
    assert found["gain_difference"] * difference > 0
    assert abs(found["gain_difference"]) > 4 * abs(difference)
    assert 0.38 < found["gain_common"] < 0.5
