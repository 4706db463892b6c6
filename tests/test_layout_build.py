# ----------------------------------------------------------------------------
# test_layout_build.py  two core layout builds at once
# ----------------------------------------------------------------------------
import os
import pathlib
import subprocess

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def layout_build(folder):
    environment = dict(os.environ, MAKEFLAGS="")
    return subprocess.Popen(["make", "-s", "layout", f"LAYOUT_OUT={folder}"], cwd=ROOT, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


# Sign-off builds the planted faults' copies side by side, and the kit's PCell
# library writes and removes fixed-name files under the temporary directory.
# With a shared TMPDIR one pair in ten and one set of four in three failed
# here, so the pair is repeated and four builds are run as well.
@pytest.mark.parametrize("count", [2, 2, 2, 4])
def test_builds_at_once_draw_the_same_cell(tmp_path, count):
    folders = [tmp_path / f"build{k}" for k in range(count)]
    builds = [layout_build(folder) for folder in folders]
    results = [build.communicate(timeout=600) for build in builds]
    for build, (out, err) in zip(builds, results):
        assert build.returncode == 0, err
        assert "wealdo_core:" in out

    layouts = []
    for folder in folders:
        path = folder / "wealdo_core.gds"
        assert path.is_file()
        layout = db.Layout()
        layout.read(str(path))
        layouts.append(layout)
    for layout in layouts:
        assert [cell.name for cell in layout.top_cells()] == ["wealdo_core"]
        assert layout.top_cell().bbox() == layouts[0].top_cell().bbox()
        assert db.LayoutDiff().compare(layouts[0], layout, 0)
