# ----------------------------------------------------------------------
# both_rings.py       closed rings around M1 and a turned M2
# ----------------------------------------------------------------------

from parts import Case

case = Case()

extent = case.transistor("M1", "n", 0, 0)
case.ring(extent, "p+")

case.transistor("M2", "p", 0, 8, fingers=4, guard="n+", well=True, rotation=90, mirror=True)

case.transistor("M3", "n", 10, 0)

case.write()
