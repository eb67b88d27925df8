import pytest

from polar import kit, liberty


# The kit's Liberty takes about 6 s to parse, so the test modules share one reading
@pytest.fixture(scope="session")
def kit_tt_header(tmp_path_factory):
    return liberty.load(kit.KIT, "tt", cells=kit.CELLS, cache_dir=tmp_path_factory.mktemp("kit_liberty"))
