# ----------------------------------------------------------------------
# ring_outside_well.py  n+ ring of M2 outside its n-well
# ----------------------------------------------------------------------

from parts import Case

case = Case()

case.transistor("M1", "n", 0, 0, guard="p+")
case.transistor("M2", "p", 0, 5, fingers=4, guard="n+")

case.write()
