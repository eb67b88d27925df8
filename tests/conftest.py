import pytest

from polar.run import corners, kit
from polar.library import liberty

CORNER = corners.corner("tt")


# The kit's Liberty takes about 6 s to parse, so the test modules share one reading
@pytest.fixture(scope="session")
def kit_tt_header(tmp_path_factory):
    return liberty.load(kit.KIT, CORNER, cells=kit.CELLS, cache_dir=tmp_path_factory.mktemp("kit_liberty"))
