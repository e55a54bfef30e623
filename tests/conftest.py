import pytest


@pytest.fixture
def printed(capsys):
    """Reads the figures that a post script printed as 'name = value'."""
    def figures():
        found = {}
        for line in capsys.readouterr().out.splitlines():
            name, value = line.split(" = ")
            found[name] = float(value)
        return found
    return figures
