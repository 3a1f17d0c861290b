# ----------------------------------------------------------------------
# wrong_devices.py    closed rings around M3 and M4 only
# ----------------------------------------------------------------------

from parts import Case

case = Case()

case.transistor("M1", "n", 0, 0)
case.transistor("M2", "p", 0, 5, fingers=4)

case.transistor("M3", "n", 10, 0, guard="p+")
case.transistor("M4", "p", 10, 5, fingers=4, guard="n+", well=True)

case.write()
