# ----------------------------------------------------------------------
# garbled.py          GDS header followed by bytes of no record
# ----------------------------------------------------------------------

import sys

if len(sys.argv) != 2:
    sys.exit(f"usage: {sys.argv[0]} OUTPUT.gds")

with open(sys.argv[1], "wb") as stream:
    stream.write(b"\x00\x06\x00\x02\x02\x58")
    stream.write(bytes((7 * index + 3) % 256 for index in range(512)))
