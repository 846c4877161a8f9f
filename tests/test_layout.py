import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def copy_project(tmp_path):
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "core.py", tmp_path / "layout" / "core.py")
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    return tmp_path


def draw(project, *cells):
    return subprocess.run([PYTHON_EXE, str(project / "layout" / "core.py"), *cells],
                          capture_output=True, text=True)


def edit_err(project, old, new):
    path = project / "cells" / "err.spice"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_draws_every_cell(tmp_path):
    project = copy_project(tmp_path)
    result = draw(project)
    assert result.returncode == 0, result.stderr
    for cell in ("err", "ota_t", "ota_b", "dynbias"):
        assert (project / "build" / "gds" / f"{cell}.gds").stat().st_size > 1000


def test_added_instance_must_be_placed(tmp_path):
    project = copy_project(tmp_path)
    edit_err(project, ".ends err",
             "XM3_8 x ibn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1\n.ends err")
    result = draw(project, "err")
    assert result.returncode != 0
    assert "XM3_8" in result.stderr
    assert not (project / "build" / "gds" / "err.gds").exists()


def test_renamed_instance_is_reported_both_ways(tmp_path):
    project = copy_project(tmp_path)
    edit_err(project, "XM4B pullup", "XM4C pullup")
    result = draw(project, "err")
    assert result.returncode != 0
    assert "XM4C" in result.stderr and "xm4b" in result.stderr


def test_device_it_cannot_draw_fails(tmp_path):
    project = copy_project(tmp_path)
    edit_err(project, ".ends err",
             "XR1 x vss vss sky130_fd_pr__res_high_po w=0.35 l=10\n.ends err")
    result = draw(project, "err")
    assert result.returncode != 0
    assert "res_high_po" in result.stderr


def test_split_that_does_not_divide_fails(tmp_path):
    project = copy_project(tmp_path)
    edit_err(project, "XM1 x vset vout vout sky130_fd_pr__pfet_01v8_lvt w=6 l=4 nf=1",
             "XM1 x vset vout vout sky130_fd_pr__pfet_01v8_lvt w=6 l=4 nf=3")
    result = draw(project, "err")
    assert result.returncode != 0
    assert "XM1" in result.stderr


def edit_layout(project, old, new):
    path = project / "layout" / "core.py"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def label_y(project, cell, net):
    script = ("import sys, klayout.db as db\n"
              "layout = db.Layout()\n"
              "layout.read(sys.argv[1])\n"
              "top = layout.top_cell()\n"
              "for index in layout.layer_indexes():\n"
              "    for shape in top.shapes(index).each():\n"
              "        if shape.is_text() and shape.text.string == sys.argv[2]:\n"
              "            print(shape.text.trans.disp.y * layout.dbu)\n")
    result = subprocess.run([PYTHON_EXE, "-c", script, str(project / "build" / "gds" / f"{cell}.gds"), net],
                            capture_output=True, text=True, check=True)
    (value,) = {float(line) for line in result.stdout.split()}
    return value


DYNBIAS_ORDER = '["diode", "vin", "vdyn"]'


def test_track_order_sets_the_channel(tmp_path):
    project = copy_project(tmp_path)
    assert draw(project, "dynbias").returncode == 0
    middle = label_y(project, "dynbias", "vin")
    edit_layout(project, DYNBIAS_ORDER, '["vin", "diode", "vdyn"]')
    assert draw(project, "dynbias").returncode == 0
    assert abs(middle - label_y(project, "dynbias", "vin") - 0.6) < 1e-6
    edit_layout(project, '["vin", "diode", "vdyn"]', '["diode", "vdyn", "vin"]')
    assert draw(project, "dynbias").returncode == 0
    assert abs(label_y(project, "dynbias", "vin") - middle - 0.6) < 1e-6


def test_track_order_with_a_net_the_row_lacks_fails(tmp_path):
    project = copy_project(tmp_path)
    edit_layout(project, DYNBIAS_ORDER, '["diode", "vin", "vdyn", "vbn"]')
    result = draw(project, "dynbias")
    assert result.returncode != 0
    assert "vbn" in result.stderr
    assert not (project / "build" / "gds" / "dynbias.gds").exists()
