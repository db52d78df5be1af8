#!/bin/sh
################################################################
# ngspice_stub.sh  stand-in ngspice for the run checks
################################################################

# deck lines pick the fault
deck=$2
echo "tdelay              =  6.931472e-10 targ=  6.936472e-10 trig=  5.000000e-13"
if grep -q '^\* stub no stderr' "$deck"; then
  rm -f stderr.txt
fi
status=$(sed -n 's/^\* stub exit \([0-9][0-9]*\)$/\1/p' "$deck")
exit "${status:-0}"
