#!/bin/sh
# Runs tests/cases/seq_tran.sp (transistor-level check of build/seq/verda_seq.spice)
# from the repository root; `make seq-tran` builds what it needs first.
# Exit 0 only if the deck printed "seq_tran: PASS" and a t_ready_ns figure.
set -u
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=$root/build/seq/tran
mkdir -p "$out"
log=$out/seq_tran.log

for f in build/seq/verda_seq.spice build/seq/kit_cells.spice build/seq/kit_models/sky130.lib.spice; do
  if [ ! -e "$root/$f" ]; then
    echo "seq_tran: FAIL missing $f (run make seq-tran)" >&2
    exit 1
  fi
done

start=$(date +%s)
ngspice -b "$here/seq_tran.sp" > "$log" 2>&1
rc=$?
end=$(date +%s)

grep -E '^(edges after|  +(KICK|READY|last)|gated clock peak|t_ready_ns|seq_tran:)' "$log"
echo "seq_tran: ngspice run time $((end - start)) s (log: build/seq/tran/seq_tran.log)"
if [ $rc -ne 0 ]; then
  echo "seq_tran: FAIL ngspice exit code $rc" >&2
  exit 1
fi
if grep -qiE '^error|fatal|singular matrix|timestep too small' "$log"; then
  echo "seq_tran: FAIL ngspice reported an error" >&2
  exit 1
fi
grep -q '^t_ready_ns = [0-9]' "$log" || { echo "seq_tran: FAIL no t_ready_ns figure" >&2; exit 1; }
grep -q '^seq_tran: PASS$' "$log" || exit 1
exit 0
