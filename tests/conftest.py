from pathlib import Path

import pytest

from icspark.corners import build_corners
from icspark.flow import SAMPLES, write_kit_stage
from icspark.kit import Kit
from icspark.pool import Pool

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def kit():
    return Kit.from_environment()


@pytest.fixture(scope="session")
def corners(kit):
    return build_corners(kit)


@pytest.fixture(scope="session")
def pool(kit):
    return Pool(ROOT / "build", kit.osdi())


@pytest.fixture(scope="session")
def benches(kit, corners):
    stage = write_kit_stage(kit, corners, SAMPLES["ci"].cells, "R", ROOT / "build" / "kit")
    return {bench.corner.name: bench for bench in stage}
