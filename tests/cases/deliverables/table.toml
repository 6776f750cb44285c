# A planted deliverables table (tests/test_deliverables.py): one deliverable
# of each kind of evidence, built or not as the test's folder makes it.
[[deliverable]]
key = "frast_cellx"
group = "cell"
what = "a cell, built once its folder has a cell.py"
cell = "frast_cellx"

[[deliverable]]
key = "three views"
group = "view"
what = "three Liberty files"
path = "frast/cells/frast_cellx/*.lib"
count = 3

[[deliverable]]
key = "fault: V09 cut"
group = "fault"
what = "a damage the driving stage declares"
damage = ["frast_drvstage", "gate_cut", "V09"]

[[deliverable]]
key = "fault: none such"
group = "fault"
what = "a damage the driving stage does not declare"
damage = ["frast_drvstage", "gate_cut", "VG2"]

[[deliverable]]
key = "acceptance: stress"
group = "acceptance"
what = "a figure the driving stage has committed"
figure = ["frast_drvstage", "stress "]

[[deliverable]]
key = "acceptance: none such"
group = "acceptance"
what = "a figure nobody has committed"
figure = ["frast_drvstage", "data rate"]
