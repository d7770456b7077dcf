import pytest

# make builds into the repository's build/ and .venv, so every test that runs it shares one xdist worker
pytestmark = pytest.mark.xdist_group("make")


def test_make_test_fails_when_pytest_collects_nothing(make):
    result = make("test", "TESTS=tests/cases/no_tests")
    assert result.returncode != 0
    assert "no tests ran" in result.stdout
    assert "Error 5" in result.stderr


def test_make_test_passes_on_a_passing_test(make):
    result = make("test", "TESTS=tests/cases/one_test/passing.py")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "1 passed" in result.stdout
