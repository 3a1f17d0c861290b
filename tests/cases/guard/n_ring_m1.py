# ----------------------------------------------------------------------
# n_ring_m1.py        n+ tap ring around M1 in place of p+
# ----------------------------------------------------------------------

from parts import Case

case = Case()

case.transistor("M1", "n", 0, 0, guard="n+")
case.transistor("M2", "p", 0, 5, fingers=4, guard="n+", well=True)

case.write()
