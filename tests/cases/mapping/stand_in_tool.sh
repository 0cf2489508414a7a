#!/bin/sh
# stands in for yosys or sta: a child of its own sleeps AMQUELL_STAND_IN_S seconds and the tool waits for it
echo "$$" >> "$AMQUELL_STAND_IN_CALLS"
sleep "$AMQUELL_STAND_IN_S" &
echo "$!" > "$AMQUELL_STAND_IN_CHILD"
echo "stand-in $*"
wait
