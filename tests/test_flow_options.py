import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import run  # noqa: E402


def config_value(config, name):
    found = re.findall(rf"(?m)^export {name} = (.*)$", config.read_text())
    assert len(found) == 1
    return found[0].strip()


def test_two_op_amps_by_default():
    config, nickname, folder = run.DESIGNS[run.parse_args([]).ops]
    assert (config.name, nickname, folder) == ("config.mk", "calib", "flow")


@pytest.mark.parametrize("ops", [2, 4])
def test_nickname_matches_the_config(ops):
    config, nickname, _ = run.DESIGNS[run.parse_args(["--ops", str(ops)]).ops]
    assert config_value(config, "DESIGN_NICKNAME") == nickname


def test_four_op_amps_have_their_own_design():
    config, nickname, folder = run.DESIGNS[run.parse_args(["--ops", "4"]).ops]
    assert (config_value(config, "DESIGN_NAME"), nickname, folder) == ("calib4", "calib4", "flow4")
    sdc = (config.parent / config_value(config, "SDC_FILE").replace("$(FLOW_CONFIG4_DIR)", "")).read_text()
    assert re.search(r"get_ports \{sign1 sign2 sign3 sign4\}", sdc)


@pytest.mark.parametrize("argv", [["--ops", "3"], ["--ops", "two"], ["--ops"]])
def test_other_counts_fail(argv):
    with pytest.raises(SystemExit):
        run.parse_args(argv)
