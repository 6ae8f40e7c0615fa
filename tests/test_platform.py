#------------------------------------------------------------------------------
# test_platform.py  Files that the fevrin platform hands to the flow
#------------------------------------------------------------------------------

import subprocess
from pathlib import Path

from conftest import ROOT

PLATFORM = ROOT / "platform" / "fevrin"


def make_variable(makefile, name, **settings):
    """A variable's value as make expands it after reading the makefile."""
    command = ["make", "-s", "--no-print-directory", "-f", str(makefile),
               "--eval", f"print-value: ; @echo $({name})",
               *[f"{key}={value}" for key, value in settings.items()], "print-value"]
    result = subprocess.run(command, cwd=ROOT, text=True, capture_output=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout.split()


def library_cells():
    cells = make_variable(ROOT / "Makefile", "CELLS")
    assert cells, "the Makefile lists no cells"
    return set(cells)


def platform_gds(build):
    return make_variable(PLATFORM / "config.mk", "GDS_FILES", PLATFORM_DIR=PLATFORM,
                         FEVRIN_BUILD=build)


def test_gds_list_holds_the_library_cells_only(tmp_path):
    folder = tmp_path / "gds"
    folder.mkdir()
    for name in ["fev_taprows", "fev_inv_2", "fev_scratch"]:
        (folder / f"{name}.gds").write_bytes(b"")

    files = [Path(path) for path in platform_gds(tmp_path)]
    assert all(path.parent == folder for path in files), files
    names = [path.stem for path in files]
    assert len(names) == len(set(names)), names
    assert set(names) == library_cells()


def test_gds_list_does_not_follow_the_build_folder(tmp_path):
    names = [Path(path).stem for path in platform_gds(tmp_path / "empty")]
    assert set(names) == library_cells()


def test_cell_lefs_are_the_library_cells():
    lefs = [Path(path) for path in make_variable(PLATFORM / "config.mk", "ADDITIONAL_LEFS",
                                                 PLATFORM_DIR=PLATFORM)]
    assert {path.stem for path in lefs} == library_cells()
