# ----------------------------------------------------------------------------
# test_approx.py    Absolute tolerance on every pytest.approx
# ----------------------------------------------------------------------------

import ast
from pathlib import Path

import pytest

TESTS = Path(__file__).parent


def _is_approx(function):
    if isinstance(function, ast.Attribute):
        return function.attr == "approx" and isinstance(function.value, ast.Name) and function.value.id == "pytest"
    return isinstance(function, ast.Name) and function.id == "approx"


def loose_approx_calls(folder):
    """Every approx call of the test files in folder without abs=, as file:line. A file that does not
    parse fails, since its calls cannot be read."""
    loose = []
    for path in sorted(Path(folder).glob("*.py")):
        try:
            tree = ast.parse(path.read_text(), str(path))
        except SyntaxError as error:
            raise AssertionError(f"{path.name} does not parse: {error}") from None
        for node in ast.walk(tree):
            if isinstance(node, ast.Call) and _is_approx(node.func):
                if not any(keyword.arg == "abs" for keyword in node.keywords):
                    loose.append((path.name, node.lineno))
    return [f"{name}:{line}" for name, line in sorted(loose)]


# pytest.approx with no abs= keeps an absolute tolerance of 1e-12, which passes any two values in
# seconds or farads
def test_every_approx_of_the_tests_has_an_absolute_tolerance():
    assert len(list(TESTS.glob("test_*.py"))) > 30
    assert loose_approx_calls(TESTS) == []


# ----------------------------------------------------------------------------
# The checker itself
# ----------------------------------------------------------------------------

def _folder(tmp_path, text):
    (tmp_path / "test_probe.py").write_text(text)
    return tmp_path


def test_an_approx_with_abs_passes(tmp_path):
    text = "import pytest\n\nassert 2e-12 == pytest.approx(2e-12, abs=1e-15)\n"
    assert loose_approx_calls(_folder(tmp_path, text)) == []


def test_an_approx_without_abs_fails(tmp_path):
    text = ("import pytest\nfrom pytest import approx\n\nassert 2e-12 == pytest.approx(1e-12, rel=1e-9)\n"
            "assert 2e-12 == approx(1e-12)\n")
    assert loose_approx_calls(_folder(tmp_path, text)) == ["test_probe.py:4", "test_probe.py:5"]


def test_an_approx_over_several_lines_with_abs_on_the_next_passes(tmp_path):
    text = ("import pytest\n\nassert [1e-12, 2e-12] == pytest.approx(\n    [1e-12, 2e-12],\n"
            "    abs=1e-15)\nassert 3e-12 == pytest.approx(3e-12,\n                                rel=1e-9)\n")
    assert loose_approx_calls(_folder(tmp_path, text)) == ["test_probe.py:6"]


def test_a_garbled_test_file_fails(tmp_path):
    text = "import pytest\n\nassert 1e-12 == pytest.approx(1e-12, abs=1e-15\n"
    with pytest.raises(AssertionError, match="test_probe.py does not parse"):
        loose_approx_calls(_folder(tmp_path, text))
