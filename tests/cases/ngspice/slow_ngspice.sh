#!/bin/sh
# ----------------------------------------------------------------------
# slow_ngspice.sh     stand-in for ngspice that reports its run window
# ----------------------------------------------------------------------

echo "start = $(date +%s%N)"
sleep 0.4
echo "end = $(date +%s%N)"
