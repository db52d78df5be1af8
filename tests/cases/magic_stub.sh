#!/bin/sh
################################################################
# magic_stub.sh  stand-in Magic for the pool checks
################################################################

# the paint line of the script picks the outcome
for script; do :; done
cell=$(sed -n 's/^load \([^ ]*\) -silent$/\1/p' "$script")
sleep 0.5
if grep -q '^paint metal2$' "$script"; then
  echo "stub crash"
  exit 139
fi
if grep -q '^paint metal3$' "$script"; then
  echo "rcwdrv: magic script done"
  exit 0
fi
printf '.subckt %s A B\nR0 A B 100\nC0 B 0 1f\n.ends\n' "$cell" > "$cell.spice"
echo "rcwdrv: magic script done"
