# ------------------------------------------------------------------------------
# cases.sh - case folders and checks shared by test runners
# ------------------------------------------------------------------------------

# Sourced by a runner, which prints "$passed passed, $failed failed" at the
# end. An expect file holds the exit code, then lines that must appear in the
# output. A line "last TEXT" must equal the last line printed, "absent TEXT"
# must not appear. The functions set plain shell variables (output, code,
# folder, problems and others), so a runner must not keep its own values in
# those names across a call.

# ------------------------------------------------------------------------------
# Tally
# ------------------------------------------------------------------------------

passed=0
failed=0

# tally NAME PROBLEMS [OUTPUT]: count one case, print its line
tally() {
    if [ -z "$2" ]; then
        passed=$((passed + 1))
        echo "ok    $1"
    else
        failed=$((failed + 1))
        echo "FAIL  $1:$2"
        [ $# -lt 3 ] || printf '%s\n' "$3" | sed 's/^/      /'
    fi
}

# check GOT WANTED NAME
check() {
    if [ "$1" = "$2" ]; then
        tally "$3" ""
    else
        tally "$3" " got '$1', wanted '$2'"
    fi
}

# ------------------------------------------------------------------------------
# Case folders
# ------------------------------------------------------------------------------

# verdict NAME FOLDER CODE OUTPUT: one run against FOLDER's expect
verdict() {
    problems=""

    expected=$(head -n 1 "${2}expect")
    [ "$3" = "$expected" ] || problems="$problems exit $3, wanted $expected;"

    last=$(printf '%s\n' "$4" | tail -n 1)
    while IFS= read -r line; do
        case "$line" in
            "last "*)
                [ "$last" = "${line#last }" ] || problems="$problems last line '$last';" ;;
            "absent "*)
                printf '%s\n' "$4" | grep -qF -- "${line#absent }" \
                    && problems="$problems unwanted '${line#absent }';" ;;
            *)
                printf '%s\n' "$4" | grep -qF -- "$line" \
                    || problems="$problems missing '$line';" ;;
        esac
    done <<LINES
$(tail -n +2 "${2}expect")
LINES

    tally "$1" "$problems" "$4"
}

# run_cases CASES COMMAND [ARGUMENT ...]: COMMAND in each folder of CASES
run_cases() {
    case_root=$1
    shift
    for folder in "$case_root"/*/; do
        output=$(cd "$folder" && "$@" 2>&1)
        code=$?
        verdict "$(basename "$folder")" "$folder" "$code" "$output"
    done
}

# ------------------------------------------------------------------------------
# Post scripts
# ------------------------------------------------------------------------------

# post_failures PYTHON SCRIPT CASE: no log, then no tclsh on PATH
post_failures() {
    SIGNOFF_DIR= "$1" "$2" > /dev/null 2>&1
    check "$?" 2 "no log and no SIGNOFF_DIR"

    # Without tclsh on PATH the tool cannot run, and the check must fail.
    interpreter=$("$1" -c 'import sys; print(sys.executable)')
    output=$(cd "$3" && PATH=/nonexistent SIGNOFF_DIR= "$interpreter" "$2" log.txt 2>&1)
    check "$?" 2 "no tclsh on PATH"
    case "$output" in
        *"kagtune flatness did not run"*) check named named "no tclsh: the message names the tool" ;;
        *) check "$output" "kagtune flatness did not run" "no tclsh: the message names the tool" ;;
    esac
}
