# jelsa command line tests

import subprocess
import sys
import types

import pytest

from jelsa import cli

UNBUILT = [
    ("size comparator", ["size", "comparator", "--noise", "0.35m", "--tdec", "15n"]),
    ("size csa", ["size", "csa", "--cdet", "5p", "--tpeak", "1u"]),
    ("check", ["check"]),
]


def run_jelsa(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "jelsa", *arguments],
        capture_output=True,
        text=True,
        timeout=60,
    )


@pytest.mark.parametrize("name, arguments", UNBUILT, ids=[name for name, _ in UNBUILT])
def test_unbuilt_command_fails(name, arguments):
    result = run_jelsa(*arguments)
    assert result.returncode == 2
    assert f"jelsa {name}: not built yet" in result.stderr
    assert result.stdout == ""


def test_help_lists_commands():
    result = run_jelsa("--help")
    assert result.returncode == 0
    for command in ("tables", "size", "model", "check", "guardring", "noise-fit"):
        assert command in result.stdout


def test_unknown_command_fails():
    result = run_jelsa("nosuchcommand")
    assert result.returncode != 0
    assert "invalid choice" in result.stderr


def test_no_command_fails():
    result = run_jelsa()
    assert result.returncode != 0


def test_size_without_block_fails():
    result = run_jelsa("size")
    assert result.returncode != 0
    assert "not built yet" not in result.stderr


def test_garbled_option_fails():
    result = run_jelsa("size", "dac", "--bits", "twelve")
    assert result.returncode == 2
    assert "invalid int value" in result.stderr


@pytest.mark.parametrize("command, module_name", [
    ("guardring", "jelsa.guardring"),
    ("noise-fit", "jelsa.noisefit"),
])
def test_dispatch_passes_arguments(monkeypatch, command, module_name):
    received = []

    def fake_main(argv):
        received.append(argv)
        return 3

    module = types.ModuleType(module_name)
    module.main = fake_main
    monkeypatch.setitem(sys.modules, module_name, module)

    assert cli.main([command, "--help", "cell.gds"]) == 3
    assert received == [["--help", "cell.gds"]]


@pytest.mark.parametrize("command, module_name", [
    ("guardring", "jelsa.guardring"),
    ("noise-fit", "jelsa.noisefit"),
])
def test_dispatch_missing_module_fails(monkeypatch, capsys, command, module_name):
    # Block the import with a None entry, which Python reports as a missing module
    monkeypatch.setitem(sys.modules, module_name, None)

    assert cli.main([command]) == 2
    assert f"module {module_name} is missing" in capsys.readouterr().err


def test_dispatch_keeps_other_import_errors(monkeypatch):
    def failing_import(name):
        raise ModuleNotFoundError("No module named 'klayout'", name="klayout")

    monkeypatch.setattr(cli.importlib, "import_module", failing_import)
    with pytest.raises(ModuleNotFoundError):
        cli.main(["guardring"])
