from pathlib import Path

import pytest

from dibsize import tables
from dibsize.params import read_params

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def folder(root):
    folder = root / "build" / "tables"
    for name, corner in tables.BLOCK_SET:
        if not tables.table_path(folder, name, corner).is_file():
            pytest.fail(f"{tables.table_path(folder, name, corner)} is missing: run make tables first")
    return str(folder)


@pytest.fixture(scope="session")
def drawn(root):
    params = read_params(root / "xschem" / "ldo_params.spice")
    params.update(read_params(root / "xschem" / "ldo_erroramp_params.spice"))
    return params
