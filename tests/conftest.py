import pytest

from blubuffersizer import tables

# lengths of the core devices, enough for the agreement check
CORE_LENGTHS = (0.2, 0.25, 1.0, 3.0)


@pytest.fixture(scope="session")
def tt_tables(tmp_path_factory):
    """Device and junction tables at tt, 27 C, built once for the session."""
    folder = tmp_path_factory.mktemp("tables") / "tables"
    tables.build(folder, corners=("tt",), temps=(27,), lengths=CORE_LENGTHS, log=lambda line: None)
    return folder
