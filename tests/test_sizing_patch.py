import importlib.util
import json

import pytest

from baflin import design

SPEC = importlib.util.spec_from_file_location("sizing_patch", design.ROOT / "benches" / "studies" / "sizing_patch.py")
sizing_patch = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sizing_patch)


def committed():
    return json.loads(design.SIZING.read_text())


def test_patch_sets_the_dotted_keys_and_leaves_the_rest():
    sizing = committed()
    found = sizing_patch.patched(sizing, {"bench.iref_ua": 24.0, "sizes.buffers.MB1.count": 4})
    assert found["bench"]["iref_ua"] == 24.0 and found["sizes"]["buffers"]["MB1"]["count"] == 4
    assert sizing == committed()
    assert found["sizes"]["attenuator"] == sizing["sizes"]["attenuator"]


@pytest.mark.parametrize("key", ["bench.iref", "sizes.buffers.MB9.count", "sizes.buffers.MB1.count.x"])
def test_patch_refuses_a_key_that_is_not_there(key):
    with pytest.raises(sizing_patch.PatchError):
        sizing_patch.patched(committed(), {key: 1})


def test_patch_refuses_lna_core_sizes():
    with pytest.raises(sizing_patch.PatchError, match="layout"):
        sizing_patch.patched(committed(), {"sizes.lna_core.RF.l": 2.5})
