# ----------------------------------------------------------------------
# missing_ring.py     M1 drawn without its guard ring
# ----------------------------------------------------------------------

from parts import Case

case = Case()

case.transistor("M11", "n", 0, -4, guard="p+")
case.transistor("M1", "n", 0, 0)
case.transistor("M2", "p", 0, 5, fingers=4, guard="n+", well=True)

case.write()
