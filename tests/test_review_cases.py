import pytest

from kotsa import spice
from tests.simulate import model_section

# Second review of the plan, case 3: the level shifters may put an nfet_01v8_lvt pull-down
# under a native cascode. With the cascode gate at vdd and the latch node at vq, the off
# pull-down's drain settles above the 1.8 V rule at ff and 85 C, so the level shifters need
# their own bound on that drain (pending row kotsa:own-row:thin_oxide_drain_max).
CORNERS = [("ff", 85, 1.32, True), ("tt", 27, 1.2, False), ("ss", -20, 1.08, False)]


@pytest.mark.parametrize("process, temperature, vdd, above", CORNERS)
def test_off_pulldown_drain_against_rule(root, tmp_path, process, temperature, vdd, above):
    deck = (root / "tests/cases/pulldown_under_cascode.sp").read_text().format(
        model_section=model_section(process), temperature=temperature, vdd=vdd
    )
    values = spice.figures(spice.run(deck, tmp_path))
    if "drain_v" not in values:
        pytest.fail("ngspice printed no drain voltage")
    assert (values["drain_v"] > 1.8) is above
