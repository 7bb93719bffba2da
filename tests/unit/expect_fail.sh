#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# expect_fail.sh -- a command must exit non-zero and say why
# ---------------------------------------------------------------------------
# usage: expect_fail.sh MESSAGE COMMAND [ARGUMENT ...]
set -u
message=$1
shift
output=$("$@" 2>&1)
status=$?
if [ "$status" -eq 0 ]; then
    echo "exited 0, expected a failure: $*"
    exit 1
fi
if [ "$status" -gt 2 ]; then
    echo "exit $status looks like a crash: $*"
    echo "$output"
    exit 1
fi
case "$output" in
    *"$message"*) echo "failed as expected: $message"; exit 0 ;;
    *) echo "failed without '$message':"; echo "$output"; exit 1 ;;
esac
