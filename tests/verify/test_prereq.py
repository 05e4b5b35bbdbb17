"""The tool check that `make` runs first (stscl/verify/prereq.py): everything present is one
line on stdout and status 0; anything missing is one `error:` line naming it and how to get
it, and status 2, never a traceback.  apt-get is a stand-in here: the tests install nothing."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

from stscl.tech.paths import ROOT
from stscl.verify import prereq


def tools_dir(path, leave_out=()):
    """A folder of links to every program of prereq.TOOLS but leave_out (a PATH)."""
    path.mkdir(exist_ok=True)
    for name, _, _ in prereq.TOOLS:
        if name not in leave_out:
            (path / name).symlink_to(shutil.which(name))
    return path


def run(**env):
    """python -m stscl.verify.prereq --no-install with env changed (None: unset)."""
    e = {k: v for k, v in os.environ.items() if k not in env}
    e.update({k: v for k, v in env.items() if v is not None})
    return subprocess.run([sys.executable, "-m", "stscl.verify.prereq", "--no-install"], cwd=ROOT, env=e,
                          capture_output=True, text=True, timeout=120)


def one_line(p, *want):
    assert p.returncode == 2, (p.returncode, p.stdout, p.stderr)
    assert p.stdout == "" and p.stderr.count("\n") == 1 and p.stderr.startswith("error: "), p.stderr
    for w in want:
        assert w in p.stderr, p.stderr


def test_all_present_is_one_line():
    p = run()
    assert p.returncode == 0 and p.stderr == "", (p.returncode, p.stderr)
    assert p.stdout.count("\n") == 1 and p.stdout.startswith("prereq: "), p.stdout


def test_missing_debian_tool_is_one_line(tmp_path):
    one_line(run(PATH=str(tools_dir(tmp_path, ["verilator"]))),
             "missing verilator (apt-get install verilator, as root)")


def test_missing_tool_without_debian_package_is_one_line(tmp_path):
    one_line(run(PATH=str(tools_dir(tmp_path, ["magic", "vvp"]))),
             "missing magic (Magic 8.3 from opencircuitdesign.com/magic); vvp (apt-get install iverilog")


def test_unset_or_empty_pdk_root_is_one_line():
    for v in (None, ""):
        one_line(run(PDK_ROOT=v), "PDK_ROOT is not set")


def test_pdk_root_without_sky130a_is_one_line(tmp_path):
    one_line(run(PDK_ROOT=str(tmp_path)), f"PDK_ROOT={tmp_path} has no sky130A folder")


def test_missing_flow_home_is_one_line(tmp_path):
    one_line(run(FLOW_HOME=None), "FLOW_HOME is not set")
    one_line(run(FLOW_HOME=str(tmp_path)), f"FLOW_HOME={tmp_path}: no {tmp_path / 'Makefile'}")


def test_python_exe_without_yaml_is_one_line(tmp_path):
    py = tmp_path / "python3"  # a Python that cannot import yaml
    py.write_text("#!/bin/sh\nexit 1\n")
    py.chmod(0o755)
    one_line(run(PYTHON_EXE=str(py)), f"missing PyYAML in PYTHON_EXE={py}")


def fake_apt(path):
    """An apt-get that logs its arguments and, on install, links the missing programs into path."""
    (path / "apt-get").write_text(
        f"#!/bin/sh\necho \"$*\" >> {path / 'apt.log'}\n"
        f"[ \"$1\" = install ] && /bin/ln -s {shutil.which('verilator')} {path / 'verilator'}\nexit 0\n")
    (path / "apt-get").chmod(0o755)


def test_missing_debian_tool_is_installed_as_root(tmp_path, monkeypatch, capsys):
    fake_apt(tools_dir(tmp_path, ["verilator"]))
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setattr(os, "geteuid", lambda: 0)
    assert prereq.main([]) == 0
    assert (tmp_path / "apt.log").read_text().splitlines() == ["update -qq", "install -y -qq verilator"]
    assert capsys.readouterr().out.startswith("prereq: ")


def test_present_tools_install_nothing(tmp_path, monkeypatch):
    """Nothing missing: apt-get is not run (no network use); a package one of whose programs
    is present (vvp missing, iverilog there) is not installed over it; not root: nothing."""
    vvp = shutil.which("vvp")
    fake_apt(tools_dir(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setattr(os, "geteuid", lambda: 0)
    assert prereq.main([]) == 0
    (tmp_path / "vvp").unlink()
    assert prereq.main([]) == 2
    (tmp_path / "vvp").symlink_to(vvp)
    (tmp_path / "verilator").unlink()
    monkeypatch.setattr(os, "geteuid", lambda: 1000)
    assert prereq.main([]) == 2
    assert not (tmp_path / "apt.log").exists()


def test_tests_run_in_this_checkouts_venv(tmp_path):
    """The tests run build/venv's Python, whose `import stscl` is this checkout from any folder
    (a second checkout's `make` installs into its own build/venv and changes nothing here)."""
    assert Path(sys.prefix).resolve() == ROOT / "build" / "venv" and sys.prefix != sys.base_prefix, sys.prefix
    p = subprocess.run([sys.executable, "-c", "import stscl; print(stscl.__file__)"], cwd=tmp_path,
                       capture_output=True, text=True, timeout=60)
    assert p.stdout.strip() == str(ROOT / "stscl" / "__init__.py"), (p.stdout, p.stderr)
