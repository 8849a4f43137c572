#!/usr/bin/env bash
# Recorded runs outside CI
# Usage: benches/records.sh crossings|mismatch|model RECORD [CORES]
set -uo pipefail

kind=$1
record=$2
cores=${3:-$(nproc)}
config=signoff/offline/$kind.toml
[ "$kind" = model ] && config=signoff/ticquad.toml
status=0

# Run one signoff sim and keep all it prints
run() {
  local out=$1
  shift
  echo
  echo "## signoff sim $config $* --out $out"
  signoff sim "$config" "$@" -j "$cores" --out "$out" 2>&1
  local code=$?
  [ -s "$out/spec/table.md" ] && cat "$out/spec/table.md"
  # Every run's figure, one line a corner, point and sample
  [ -s "$out/spec/values.csv" ] && { echo; echo "values.csv:"; cat "$out/spec/values.csv"; }
  echo "exit status $code"
  [ "$code" -eq 0 ] || status=1
}

# Name the run that makes the record, before tee opens it: the record is a
# tracked file, so once it is truncated the tree would read as dirty
commit=$(git describe --always --dirty)
mkdir -p "$(dirname "$record")"
{
  target=$kind
  [ "$kind" = model ] && target=model-curves
  echo "# $kind runs of ticquad, commit $commit, $(date -u '+%Y-%m-%d %H:%M UTC'), by make $target"
  echo "# The QVCO core is its extraction, the other blocks their schematics. Every figure and row line is signoff's own output."

  case $kind in
  crossings)
    corners=ss_cold_rclow,ff_hot_lowv_rchigh,ff_cold_highv,ss_hot_highv,sf_typ,fs_typ,ff_hot_vdda_high,ff_hot_vddd_high

    # Block benches at every crossing: bias cell, power-down, interface and detector
    run build/signoff/crossings/blocks bias sleep noiref damped clock_gate det_offset --corner "$corners" --samples 0

    # Core and buffers at the top of the band, where the swing row is judged
    run build/signoff/crossings/quad quad --corner "$corners" --samples 0 --at vtune=-1

    # Whole macro once, at the crossing with the least bias and swing margin
    run build/signoff/crossings/wake wake --corner ss_cold_rclow

    # Late IREF once, at the crossing where BIAS_OK rises soonest
    run build/signoff/crossings/late_iref late_iref --corner ff_hot_vdda_high
    ;;
  model)
    # The model bench at the four corners, then the curves of the model fitted at each
    run build/signoff/model/curves model --corner tt,ss_cold,ss_hot,ff_hot --samples 0
    for corner in tt ss_cold ss_hot ff_hot; do
      curves=build/signoff/model/curves/spec/model/$corner/model_curves_mhz.txt
      echo
      if [ -s "$curves" ]; then cat "$curves"; else echo "records: no $curves"; status=1; fi
    done
    ;;
  mismatch)
    run build/signoff/mismatch/wake wake --corner ss_hot --samples 8
    run build/signoff/mismatch/quad_ends quad --corner ss_cold,ff_hot --samples 16 --at vtune=0,1.8
    run build/signoff/mismatch/quad_tt quad --corner tt --samples 64 --at vtune=0,1.8
    ;;
  *)
    echo "records: unknown kind $kind" >&2
    exit 2
    ;;
  esac
  exit "$status"
} | tee "$record"

exit "${PIPESTATUS[0]}"
