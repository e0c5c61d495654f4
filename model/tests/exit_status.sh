#!/bin/sh
# Test launcher that keeps the command's exit status and names a non-zero one
"$@"
status=$?
[ "$status" -eq 0 ] || echo "test command ended with exit status $status"
exit "$status"
