import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / 'tests' / 'cases'
sys.path.insert(0, str(ROOT))

SPICEINIT = 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n'


@pytest.fixture
def cases():
    return CASES


def run_ngspice(deck, folder, *options):
    """Run one case deck in batch mode inside folder and return that folder."""
    if shutil.which('ngspice') is None:
        pytest.fail('ngspice is not on the path')
    shutil.copy(CASES / deck, folder / deck)
    (folder / '.spiceinit').write_text(SPICEINIT)
    result = subprocess.run(['ngspice', '-b', *options, deck], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return folder
