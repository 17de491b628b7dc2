#!/bin/sh
# usage: expect_failure.sh PATTERN... -- COMMAND [ARGUMENTS]
# passes when COMMAND exits non-zero and its output holds every PATTERN
patterns=""
while [ "$#" -gt 0 ] && [ "$1" != "--" ]; do
    patterns="$patterns
$1"
    shift
done
if [ "$#" -lt 2 ]; then
    echo "expect_failure.sh: no command after --" >&2
    exit 2
fi
shift

output=$("$@" 2>&1)
status=$?
printf '%s\n' "$output"
if [ "$status" -eq 0 ]; then
    echo "expect_failure.sh: the command passed" >&2
    exit 1
fi
echo "$patterns" | while IFS= read -r pattern; do
    [ -z "$pattern" ] && continue
    if ! printf '%s\n' "$output" | grep -q -E -- "$pattern"; then
        echo "expect_failure.sh: no line matches $pattern" >&2
        exit 1
    fi
done
