import pytest

from bulvgen import cells, template


@pytest.fixture(scope="session")
def inverter():
    return cells.build("bu_inv_1")


@pytest.fixture(scope="session")
def tap_cell():
    return cells.build("bu_tap")


@pytest.fixture(scope="session")
def tech():
    return template.tech_file()
