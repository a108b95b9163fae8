#!/bin/sh
# ==============================================================
# listed_miss.sh -- run a check whose failure is a listed miss
# ==============================================================
# Usage: sh checks/listed_miss.sh PENDING_ROW COMMAND [ARGUMENT ...]
# Exit 1 from the command (it ran and missed) is printed as a listed miss
# and passes; any other failure (it could not run) fails.
[ $# -ge 2 ] || { echo "usage: sh checks/listed_miss.sh PENDING_ROW COMMAND [ARGUMENT ...]"; exit 2; }
row=$1
shift
grep -q "^$row " "$(dirname "$0")/../signoff/pending" || { echo "listed_miss: $row is not in signoff/pending"; exit 2; }
"$@"
status=$?
case $status in
    0) echo "listed_miss: $row passed; take it off signoff/pending and off this list"; exit 1 ;;
    1) echo "listed miss: $row ($*)"; exit 0 ;;
    *) exit $status ;;
esac
