# ----------------------------------------------------------------------
# missing_device.py   no instance named XM2
# ----------------------------------------------------------------------

from parts import Case

case = Case()

case.transistor("M1", "n", 0, 0, guard="p+")
case.transistor("M2", "p", 0, 5, fingers=4, guard="n+", well=True, named=False)

case.write()
