# ======================================================================
# test_parasitics.py   configuration of the parasitics study
# ======================================================================

import importlib.util

import pytest

from atitune import ROOT

SPEC = importlib.util.spec_from_file_location("parasitics", ROOT / "runs/parasitics/run.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

CELL = '''[[cell]]
name       = "{name}"
schematic  = "build/cells/{name}.spice"
parasitics = "{kind}"
'''


def config(*cells):
    return 'include = "signoff/pd12t.limits.toml"\n\n' + "\n".join(
        CELL.format(name=name, kind=kind) for name, kind in cells) + '\n[[bench]]\nname = "snm"\n'


@pytest.mark.parametrize("order", [(("pd12t", "rc"), ("pd12t_pair", "rc")),
                                   (("pd12t_pair", "rc"), ("pd12t", "rc"))])
def test_only_the_bitcell_changes(order):
    changed = study.with_c(config(*order))
    assert changed == config(*[(name, "c" if name == "pd12t" else kind) for name, kind in order])


def test_project_configuration_has_one_bitcell_with_rc():
    text = (ROOT / "signoff/pd12t.toml").read_text()
    assert study.with_c(text).count('parasitics = "c"') == text.count('parasitics = "c"') + 1


@pytest.mark.parametrize("cells, message", [
    ((("pd12t_pair", "rc"),), "0 cells named pd12t"),
    ((("pd12t", "rc"), ("pd12t", "rc")), "2 cells named pd12t"),
    ((("pd12t", "c"),), "expected one"),
])
def test_other_configurations_fail(cells, message):
    with pytest.raises(study.ParasiticsError, match=message):
        study.with_c(config(*cells))
