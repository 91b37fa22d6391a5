# ----------------------------------------------------------------------------
# test_netlists.py  generated netlists match their generator
# ----------------------------------------------------------------------------
import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def load_generator():
    spec = importlib.util.spec_from_file_location("dac_array", ROOT / "scripts" / "dac_array.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_dac_array_is_generator_output():
    assert (ROOT / "circuits" / "gp_dac_array.sp").read_text() == load_generator().netlist()


def test_dac_array_has_binary_weights_and_one_dummy():
    text = load_generator().netlist()
    units = re.findall(r"^XU\d+\s+(\S+)\s+vc\s+(\S+)", text, flags=re.MULTILINE)
    assert len(units) == 64
    weights = {}
    for gate, steer in units:
        weights[steer] = weights.get(steer, 0) + 1
    assert weights.pop("vdd") == 1
    assert weights == {f"codeb{bit}": 2 ** bit for bit in range(6)}


def test_no_multiplier_on_project_subcircuits():
    own = set()
    for path in (ROOT / "circuits").glob("*.sp"):
        own |= {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", path.read_text(), flags=re.MULTILINE | re.IGNORECASE)}
    assert {"gp_csa", "gp_ota", "gp_dac_unit"} <= own
    for path in (ROOT / "circuits").glob("*.sp"):
        for line in path.read_text().splitlines():
            words = line.split()
            if words and words[0][0] in "Xx" and any(word.lower() in own for word in words):
                assert not any(word.lower().startswith("m=") for word in words), line
