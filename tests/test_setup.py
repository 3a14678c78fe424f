import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MAKE = shutil.which("make")

REFUSED_311 = "need Python 3.12 or newer; python3 is 3.11.7"


def write_stub(folder, name, body):
    path = folder / name
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)


def python_stub(folder, name, version):
    write_stub(folder, name, f"echo {version}")


def broken_shim(folder, name):
    # what a pyenv shim prints when its version is not installed for the current setting
    write_stub(folder, name, f'echo "pyenv: {name}: command not found" >&2\nexit 127')


def make_env(path, home, **extra):
    # a parent make (make test) passes its flags and overrides down, so leave them out
    env = {key: value for key, value in os.environ.items()
           if key not in {"MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "VENV_PYTHON"}}
    env.update(PATH=str(path), HOME=str(home), **extra)
    return env


def python_version(env):
    assert MAKE, "make is not on PATH"
    return subprocess.run([MAKE, "--no-print-directory", "-s", "python-version"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


@pytest.fixture
def stubs(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    return folder


@pytest.fixture
def stub_path(stubs, tmp_path):
    # make runs a plain recipe line without a shell, so echo must be found on PATH
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "echo").symlink_to(shutil.which("echo"))
    return f"{stubs}:{tools}"


@pytest.fixture
def home(tmp_path):
    folder = tmp_path / "home"
    folder.mkdir()
    return folder


def chosen(path, home, **extra):
    run = python_version(make_env(path, home, **extra))
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""
    return run.stdout.split()


def refusal(path, home, **extra):
    run = python_version(make_env(path, home, **extra))
    assert run.returncode != 0
    assert run.stdout == ""
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    return lines[0]


# choice among stubs

def test_only_311_refused(stubs, stub_path, home):
    python_stub(stubs, "python3", "3.11.7")
    assert REFUSED_311 in refusal(stub_path, home)


def test_312_taken_over_311(stubs, stub_path, home):
    python_stub(stubs, "python3", "3.11.7")
    python_stub(stubs, "python3.12", "3.12.0")
    assert chosen(stub_path, home) == ["python3.12", "3.12.0"]


def test_313_taken_over_311(stubs, stub_path, home):
    python_stub(stubs, "python3", "3.11.7")
    python_stub(stubs, "python3.13", "3.13.5")
    assert chosen(stub_path, home) == ["python3.13", "3.13.5"]


def test_313_comes_before_312(stubs, stub_path, home):
    python_stub(stubs, "python3", "3.11.7")
    python_stub(stubs, "python3.12", "3.12.1")
    python_stub(stubs, "python3.13", "3.13.5")
    assert chosen(stub_path, home) == ["python3.13", "3.13.5"]


@pytest.mark.parametrize("version, taken", [
    ("3.11.7", False), ("3.12.0", True), ("3.13.5", True), ("3.9.18", False), ("2.7.18", False),
    ("4.0.0", True),
])
def test_python3_alone_against_the_floor(stubs, stub_path, home, version, taken):
    python_stub(stubs, "python3", version)
    if taken:
        assert chosen(stub_path, home) == ["python3", version]
    else:
        assert f"need Python 3.12 or newer; python3 is {version}" in refusal(stub_path, home)


def test_broken_shims_skipped(stubs, stub_path, home):
    python_stub(stubs, "python3", "3.11.7")
    broken_shim(stubs, "python3.12")
    broken_shim(stubs, "python3.13")
    assert REFUSED_311 in refusal(stub_path, home)


def test_broken_313_shim_falls_through_to_312(stubs, stub_path, home):
    python_stub(stubs, "python3", "3.11.7")
    python_stub(stubs, "python3.12", "3.12.1")
    broken_shim(stubs, "python3.13")
    assert chosen(stub_path, home) == ["python3.12", "3.12.1"]


@pytest.mark.parametrize("body", [
    "echo garbage", "echo 3", "echo", "echo 3.x.1", "echo 3.13.5\nexit 1",
])
def test_garbled_313_not_taken(stubs, stub_path, home, body):
    python_stub(stubs, "python3", "3.11.7")
    write_stub(stubs, "python3.13", body)
    assert REFUSED_311 in refusal(stub_path, home)


def test_no_python_at_all_refused(stub_path, home):
    assert "need Python 3.12 or newer; none of python3.13 python3.12 python3 runs" in refusal(stub_path, home)


# a given VENV_PYTHON wins but meets the same floor

def test_given_311_refused_though_313_is_there(stubs, stub_path, home):
    python_stub(stubs, "python3", "3.11.7")
    python_stub(stubs, "python3.13", "3.13.5")
    assert REFUSED_311 in refusal(stub_path, home, VENV_PYTHON="python3")


def test_given_312_taken_over_313(stubs, stub_path, home):
    python_stub(stubs, "python3.12", "3.12.0")
    python_stub(stubs, "python3.13", "3.13.5")
    assert chosen(stub_path, home, VENV_PYTHON="python3.12") == ["python3.12", "3.12.0"]


def test_given_on_the_command_line(stubs, stub_path, home):
    python_stub(stubs, "python3", "3.11.7")
    python_stub(stubs, "python3.13", "3.13.5")
    python_stub(stubs, "mypython", "3.12.4")
    run = subprocess.run([MAKE, "--no-print-directory", "-s", "python-version", "VENV_PYTHON=mypython"],
                         cwd=ROOT, env=make_env(stub_path, home), capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert run.stdout.split() == ["mypython", "3.12.4"]


# the machine's own choice, with an empty HOME

def test_machine_choice_runs_and_meets_the_floor(home):
    env = make_env(os.environ["PATH"], home)
    run = python_version(env)
    assert run.returncode == 0, run.stderr
    name, version = run.stdout.split()
    check = subprocess.run([name, "-c", "import sys; print('%d.%d.%d' % sys.version_info[:3])"],
                           env=env, capture_output=True, text=True, timeout=60)
    assert check.returncode == 0, check.stderr
    assert check.stdout.strip() == version
    assert tuple(int(part) for part in version.split(".")[:2]) >= (3, 12)
    assert not any(home.iterdir())


def test_pyproject_states_the_same_floor(stubs, stub_path, home):
    python_stub(stubs, "python3", "3.11.7")
    floor = re.search(r"need Python (\S+) or newer", refusal(stub_path, home)).group(1)
    project = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]
    assert project["requires-python"] == f">={floor}"
