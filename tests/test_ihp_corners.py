"""sg13g2 corner samples against ngspice at the index less C_Z"""

from pathlib import Path

import pytest

from helpers import read_written
from test_ihp_library import check_z_between

ROOT = Path(__file__).resolve().parent.parent
HEADERS = {"slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}


@pytest.mark.parametrize("corner", sorted(HEADERS))
def test_ebufn_2_z_tables_between_points_at_corner(corner, tmp_path):
    path = (ROOT / "build" / "lib" / "sg13g2_stdcell" / f"{corner}_sample"
            / f"emrix_sg13g2_stdcell_{HEADERS[corner]}.lib")
    read_written(path, "run make ihp-corners")
    check_z_between(path, ROOT / "configs" / f"ihp_{corner}_sample.toml", tmp_path)
