import pytest

from aldlay import draw
from aldlay.tech import technology


@pytest.fixture(scope="session")
def tech():
    return technology()


@pytest.fixture
def cell():
    layout = draw.new_layout()
    yield layout.create_cell("probe")
    layout._destroy()
