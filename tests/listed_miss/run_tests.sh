#!/bin/sh
# ==============================================================
# run_tests.sh -- cases for checks/listed_miss.sh
# ==============================================================
root=$(cd "$(dirname "$0")/../.." && pwd)
script=$root/checks/listed_miss.sh
row=$(sed -n 's/^\(project:[a-z_]*\) .*/\1/p' "$root/signoff/pending" | head -n 1)
failed=0

expect() {
    want=$1
    shift
    sh "$script" "$@" > /dev/null 2>&1
    got=$?
    if [ "$got" -ne "$want" ]; then
        echo "FAIL listed_miss $*: exit $got, wanted $want"
        failed=$((failed + 1))
    fi
}

# a miss passes, a pass and a crash fail, an unlisted row fails
expect 0 "$row" sh -c 'exit 1'
expect 1 "$row" true
expect 2 "$row" sh -c 'exit 2'
expect 3 "$row" sh -c 'exit 3'
expect 2 project:not_on_the_list sh -c 'exit 1'
expect 2 "$row"
expect 2

echo "listed_miss: 7 cases, $failed failed"
[ "$failed" -eq 0 ]
