#!/bin/sh
echo "stub in $(pwd): $*"
echo "stub error line" >&2
status=0
for word in "$@"; do
  case "$word" in
    sleep=*) sleep "${word#sleep=}" ;;
    exit=*) status="${word#exit=}" ;;
  esac
done
exit "$status"
