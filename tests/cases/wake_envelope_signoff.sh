#!/bin/sh
corner=
out=
while [ $# -gt 0 ]; do
  case "$1" in
    --corner) corner=$2; shift ;;
    --out) out=$2; shift ;;
  esac
  shift
done
if [ -f "$WAKE_ENVELOPE_LOGS/$corner.sleep" ]; then
  sleep "$(cat "$WAKE_ENVELOPE_LOGS/$corner.sleep")"
fi
if [ ! -f "$WAKE_ENVELOPE_LOGS/$corner.log" ]; then
  echo "signoff: no corner $corner" >&2
  exit 2
fi
run="$out/spec/wake_envelope/$corner"
mkdir -p "$run"
printf '* The cells of bench wake_envelope\n* noolin_core, extracted by Magic\n' > "$run/cells.spice"
cp "$WAKE_ENVELOPE_LOGS/$corner.log" "$run/run.log"
echo "wake_envelope $corner: sum_in_phase=-6.5e-15..5.2e-13, sum_quadrature=-2.1e-14..1.9e-13"
