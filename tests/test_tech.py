"""Rule values come from the installed kit, and every fault names its file or rule."""

import json
import re
import shutil

import pytest

from gd8 import tech
from gd8.tech import TechError

KIT_FILES = (tech.RULES_PATH, tech.LAYERS_PATH, tech.MAP_PATH, tech.TECH_LEF_PATH)


@pytest.fixture(scope="module")
def real_kit():
    return tech.kit_root()


@pytest.fixture
def fake_pdk(tmp_path, real_kit):
    for relative in KIT_FILES:
        target = tmp_path / tech.DEFAULT_KIT / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(real_kit / relative, target)
    return tmp_path


def kit_rules(root):
    return json.loads((root / tech.RULES_PATH).read_text())["drc_rules"]


def test_rules_match_kit_file(real_kit):
    rules = kit_rules(real_kit)
    loaded = tech.load()

    assert loaded.rule("M1.b") == round(rules["M1_b"] * 1000 / tech.UNIT_NM)
    assert loaded.rule("M2.b") == round(rules["Mn_b"] * 1000 / tech.UNIT_NM)
    assert tech.to_um(loaded.rule("M1.b")) == rules["M1_b"]


def test_fake_kit_loads(fake_pdk):
    assert tech.load(pdk_root=fake_pdk).rule("M1.b") == tech.load().rule("M1.b")


@pytest.mark.parametrize("relative", KIT_FILES)
def test_missing_file(fake_pdk, relative):
    path = fake_pdk / tech.DEFAULT_KIT / relative
    path.unlink()

    with pytest.raises(TechError, match=re.escape(str(path))):
        tech.load(pdk_root=fake_pdk)


@pytest.mark.parametrize("relative", KIT_FILES)
def test_garbled_file(fake_pdk, relative):
    path = fake_pdk / tech.DEFAULT_KIT / relative
    path.write_text('{"drc_rules": <layer')

    with pytest.raises(TechError, match=re.escape(str(path))):
        tech.load(pdk_root=fake_pdk)


def test_rule_missing_from_file():
    loaded = tech.load()

    with pytest.raises(TechError, match=r"M1\.zz") as error:
        loaded.rule("M1.zz")
    assert str(loaded.rules_file) in str(error.value)


def test_rule_off_grid(fake_pdk):
    path = fake_pdk / tech.DEFAULT_KIT / tech.RULES_PATH
    data = json.loads(path.read_text())
    data["drc_rules"]["M1_b"] = 0.183
    path.write_text(json.dumps(data))
    loaded = tech.load(pdk_root=fake_pdk)

    with pytest.raises(TechError, match=r"M1\.b.*not on the 5 nm grid"):
        loaded.rule("M1.b")


def test_wrong_kit_name(real_kit):
    with pytest.raises(TechError, match="nokit"):
        tech.load("nokit", pdk_root=real_kit.parent)


def test_map_and_layer_table_must_agree(fake_pdk):
    path = fake_pdk / tech.DEFAULT_KIT / tech.MAP_PATH
    text = path.read_text()
    path.write_text(re.sub(r"^(Metal1\s+NET\S*\s+)8(\s+0)", r"\g<1>9\2", text, count=1, flags=re.M))

    with pytest.raises(TechError, match="Metal1.drawing"):
        tech.load(pdk_root=fake_pdk)
