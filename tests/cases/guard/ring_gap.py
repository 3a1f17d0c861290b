# ----------------------------------------------------------------------
# ring_gap.py         guard ring of M1 open on its top side
# ----------------------------------------------------------------------

from parts import Case

case = Case()

extent = case.transistor("M1", "n", 0, 0)
case.ring(extent, "p+", gap=True)

case.transistor("M2", "p", 0, 5, fingers=4, guard="n+", well=True)

case.write()
