# ------------------------------------------------------------------------------
# test_deps.py   make deps against stub pip, apt-get and python3
# ------------------------------------------------------------------------------
"""make deps (the Makefile's install step) run with PATH holding only stubs that record
their calls: no real package is installed or removed, and no registry is reached."""
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MAKEFILE = ROOT / "Makefile"
LIST = ROOT / "packages.txt"

# one program for every stub; its role is the name it is called by
STUB = r'''
import json, os, sys
from pathlib import Path
state_file = Path(STATE)
state = json.loads(state_file.read_text())
name, args = os.path.basename(sys.argv[0]), sys.argv[1:]
with open(state["log"], "a") as log:
    log.write(json.dumps([name] + args) + "\n")

def save():
    state_file.write_text(json.dumps(state))

if name == "python3" and args[:1] == ["-c"]:
    module = args[1].removeprefix("import ")
    if module in state["present"]:
        sys.exit(0)
    print(f"ModuleNotFoundError: No module named '{module}'", file=sys.stderr)
    sys.exit(1)
if name == "python3" and args[:3] == ["-m", "pip", "install"]:
    package = args[-1]
    if package in state["pip_fail"]:
        print(f"ERROR: No matching distribution found for {package}", file=sys.stderr)
        sys.exit(1)
    if package not in state["broken"]:
        state["present"].append(state["modules"].get(package, package))
        save()
    sys.exit(0)
if name == "apt-get" and args == ["update", "-qq"]:
    sys.exit(100 if state["update_fail"] else 0)
if name == "apt-get" and args[:1] == ["install"]:
    package = args[-1]
    if package in state["apt_fail"]:
        print(f"E: Unable to locate package {package}", file=sys.stderr)
        sys.exit(100)
    for command in state["provides"].get(package, [package]):
        tool = Path(state["bin"]) / command
        tool.write_text("#!/bin/sh\n")
        tool.chmod(0o755)
    sys.exit(0)
print(f"stub {name}: unexpected call {args}", file=sys.stderr)
sys.exit(2)
'''


class Stubs:
    """A bin folder of stubs, their shared state and the calls they recorded."""

    def __init__(self, root):
        self.root = root
        self.bin = root / "bin"
        self.bin.mkdir()
        self.state = root / "state.json"
        self.log = root / "calls.log"
        self.set(present=[], pip_fail=[], broken=[], apt_fail=[], update_fail=False,
                 modules={}, provides={}, commands=[])
        program = f"#!{sys.executable}\nSTATE = {str(self.state)!r}\n{STUB}"
        for name in ("python3", "pip", "apt-get"):
            (self.bin / name).write_text(program)
            (self.bin / name).chmod(0o755)
        for name in ("mkdir", "touch"):
            real = shutil.which(name)
            if real is None:
                pytest.fail(f"{name} is not on PATH: the install step cannot be run")
            (self.bin / name).symlink_to(real)

    def set(self, **values):
        state = json.loads(self.state.read_text()) if self.state.exists() else {}
        state.update(values, log=str(self.log), bin=str(self.bin))
        self.state.write_text(json.dumps(state))
        for command in values.get("commands", []):
            (self.bin / command).write_text("#!/bin/sh\n")
            (self.bin / command).chmod(0o755)

    def calls(self):
        if not self.log.exists():
            return []
        return [json.loads(l) for l in self.log.read_text().splitlines()]

    def installs(self):
        """(tool, package) for each pip or apt-get install, in order."""
        out = []
        for c in self.calls():
            if c[:4] == ["python3", "-m", "pip", "install"] or c[:2] == ["apt-get", "install"]:
                out.append((c[0], c[-1]))
        return out

    def make(self, packages, target="deps"):
        """make TARGET with the package list's text (None: no list file)."""
        listed = self.root / "packages.txt"
        if packages is not None:
            listed.write_text(packages)
        make = shutil.which("make")
        if make is None:
            pytest.fail("make is not on PATH: the install step cannot be run")
        return subprocess.run(
            [make, "--no-print-directory", "-f", str(MAKEFILE), target, f"DEPS_LIST={listed}"],
            cwd=self.root, env={"PATH": str(self.bin), "HOME": str(self.root)},
            capture_output=True, text=True)

    @property
    def stamp(self):
        return self.root / "build" / "deps.stamp"


@pytest.fixture
def stubs(tmp_path):
    return Stubs(tmp_path)


# ---- pip ---------------------------------------------------------------------------------
def test_missing_module_is_installed_present_one_is_not(stubs):
    stubs.set(present=["scipy"])
    r = stubs.make("pip numpy\npip scipy\n")
    assert r.returncode == 0, r.stderr
    assert stubs.installs() == [("python3", "numpy")]
    calls = stubs.calls()
    install = calls.index(["python3", "-m", "pip", "install", "-q",
                           "--disable-pip-version-check", "numpy"])
    assert ["python3", "-c", "import numpy"] in calls[install + 1:]   # checked again after
    assert not any(c[0] == "pip" for c in calls)                       # into python3's own pip
    assert not any(c[0] == "apt-get" for c in calls)
    assert stubs.stamp.exists()


def test_all_present_installs_nothing(stubs):
    stubs.set(present=["numpy", "scipy"])
    r = stubs.make("pip numpy\npip scipy\n")
    assert r.returncode == 0, r.stderr
    assert stubs.installs() == []
    assert [c for c in stubs.calls() if c[0] == "python3"] == [
        ["python3", "-c", "import numpy"], ["python3", "-c", "import scipy"]]


def test_module_name_other_than_package(stubs):
    stubs.set(modules={"PyYAML": "yaml"})
    r = stubs.make("pip PyYAML yaml   # comment after the fields\n")
    assert r.returncode == 0, r.stderr
    assert stubs.installs() == [("python3", "PyYAML")]
    assert ["python3", "-c", "import yaml"] in stubs.calls()


def test_pip_failure_stops_and_names_package(stubs):
    stubs.set(pip_fail=["numpy"])
    r = stubs.make("pip numpy\npip gdstk\n")
    assert r.returncode != 0
    assert "pip could not install numpy" in r.stderr
    assert stubs.installs() == [("python3", "numpy")]                  # gdstk not tried after
    assert not stubs.stamp.exists()


def test_installed_but_not_importable_fails(stubs):
    stubs.set(broken=["gdstk"])
    r = stubs.make("pip gdstk\n")
    assert r.returncode != 0
    assert "pip installed gdstk" in r.stderr and "cannot import gdstk" in r.stderr
    assert not stubs.stamp.exists()


# ---- apt ---------------------------------------------------------------------------------
def test_missing_command_is_installed_after_one_update(stubs):
    stubs.set(commands=["chrt"], provides={"iverilog": ["iverilog", "vvp"], "procps": ["pgrep"]})
    r = stubs.make("apt iverilog\napt iverilog vvp\napt util-linux chrt\napt procps pgrep\n")
    assert r.returncode == 0, r.stderr
    apt = [c for c in stubs.calls() if c[0] == "apt-get"]
    assert apt[0] == ["apt-get", "update", "-qq"]
    assert [c for c in apt if c[1] == "update"] == [apt[0]]
    assert stubs.installs() == [("apt-get", "iverilog"), ("apt-get", "procps")]
    assert stubs.stamp.exists()


def test_present_commands_need_no_apt(stubs):
    stubs.set(commands=["make", "chrt"])
    r = stubs.make("apt make\napt util-linux chrt\n")
    assert r.returncode == 0, r.stderr
    assert not any(c[0] == "apt-get" for c in stubs.calls())


def test_apt_failure_stops_and_names_package(stubs):
    stubs.set(apt_fail=["iverilog"])
    r = stubs.make("apt iverilog\npip numpy\n")
    assert r.returncode != 0
    assert "apt-get could not install iverilog" in r.stderr
    assert stubs.installs() == [("apt-get", "iverilog")]
    assert not stubs.stamp.exists()


def test_apt_update_failure_stops(stubs):
    stubs.set(update_fail=True)
    r = stubs.make("apt iverilog\n")
    assert r.returncode != 0
    assert "apt-get update failed" in r.stderr and "iverilog" in r.stderr
    assert stubs.installs() == []


def test_apt_package_without_its_command_fails(stubs):
    stubs.set(provides={"iverilog": ["iverilog"]})
    r = stubs.make("apt iverilog vvp\n")
    assert r.returncode != 0
    assert "vvp is still not on PATH" in r.stderr


# ---- the list ----------------------------------------------------------------------------
def test_missing_list_fails(stubs):
    r = stubs.make(None)
    assert r.returncode != 0
    assert "no package list" in r.stderr and "packages.txt" in r.stderr
    assert stubs.calls() == []


@pytest.mark.parametrize("text, says", [
    ("pip numpy\nnpm left-pad\n", "line 2"),
    ("pip\n", "line 1"),
    ("pip numpy numpy extra\n", "line 1"),
    ("pip numpy;rm\n", "not a package"),
    ("pip -e\n", "not a package"),
    ("apt ../make\n", "not a package"),
    ("pip numpy\r\n", "not a package"),
    ("", "names no package"),
    ("# only a comment\n\n", "names no package"),
])
def test_garbled_list_fails_before_installing(stubs, text, says):
    r = stubs.make(text)
    assert r.returncode != 0
    assert "deps:" in r.stderr and says in r.stderr
    assert stubs.installs() == []
    assert not stubs.stamp.exists()


def test_stamp_runs_once_until_the_list_changes(stubs):
    assert stubs.make("pip numpy\n").returncode == 0
    n = len(stubs.calls())
    assert stubs.make(None).returncode == 0                           # list unchanged
    assert len(stubs.calls()) == n
    listed = stubs.root / "packages.txt"
    later = stubs.stamp.stat().st_mtime + 10
    os.utime(listed, (later, later))
    assert stubs.make(None).returncode == 0
    assert len(stubs.calls()) > n


def test_project_list_holds_what_the_project_uses(stubs):
    """The project's own list, everything present: each package checked, none installed."""
    modules = ["numpy", "scipy", "matplotlib", "pytest", "cocotb", "gdstk"]
    commands = ["make", "iverilog", "vvp", "pgrep"]
    stubs.set(present=modules, commands=commands)
    r = stubs.make(LIST.read_text())
    assert r.returncode == 0, r.stderr
    assert stubs.installs() == []
    checked = [c[2].removeprefix("import ") for c in stubs.calls() if c[:2] == ["python3", "-c"]]
    assert checked == modules
    assert f"all {len(modules) + len(commands)} present" in r.stdout


@pytest.mark.parametrize("target", [
    "loop", "check", "test", "vco", "ilfd", "ilfd_quad", "model", "pump", "bias", "bufdiv",
    "qcap", "plants", "plots", "layout", "logic", "flow", "tables", "crossings",
    "crossings-drift", "ring-load", "signoff", "layout-plot"])
def test_targets_install_first(tmp_path, target):
    """make -n TARGET in a folder with no stamp lists the install step first."""
    make = shutil.which("make")
    if make is None:
        pytest.fail("make is not on PATH: the targets cannot be listed")
    # run from make test too: the outer make's flags must not reach this one
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    r = subprocess.run([make, "-n", "--no-print-directory", "-f", str(MAKEFILE), target,
                        f"DEPS_LIST={LIST}"], cwd=tmp_path, env=env, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    first = r.stdout.splitlines()[0]
    assert first.startswith("list=") and str(LIST) in first
