import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def make(target, **environment):
    env = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    env.update(environment)
    # -B so that the rule runs even where its output is up to date
    return subprocess.run(["make", "--no-print-directory", "-B", "-C", str(ROOT), target], env=env,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("target", ["synth", "flow"])
def test_flow_rules_name_flow_home_when_it_is_unset(target):
    result = make(target)
    assert result.returncode != 0
    assert "FLOW_HOME ('') must name the OpenROAD flow scripts' flow folder" in result.stderr
    assert "Makefile" in result.stderr
    assert "No such file" not in result.stderr


def test_flow_rule_names_a_flow_home_without_the_flow(tmp_path):
    result = make("synth", FLOW_HOME=str(tmp_path))
    assert result.returncode != 0
    assert f"FLOW_HOME ('{tmp_path}') must name" in result.stderr
