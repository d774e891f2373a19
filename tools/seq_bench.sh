#!/bin/sh
# Sequencer benches in Icarus on the RTL and the synthesised netlist: prints the seq bench's failures and reset_unknowns.
set -u

out=${SIGNOFF_DIR:-build/seq/bench}
rtl=rtl/verda_seq.sv
netlist=build/seq/verda_seq.v
cells=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$out"

die() {
  echo "seq_bench: $*" >&2
  exit 1
}

# inputs
for f in $rtl syn/verda_seq.ys $netlist tests/rtl/tb_verda_seq.sv tests/rtl/tb_verda_seq_reset.sv \
    "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"; do
  test -f "$f" || die "missing $f"
done
for f in $rtl syn/verda_seq.ys; do
  test "$f" -nt $netlist && die "$netlist is older than $f (make seq)"
done

# One run: compile, simulate, and read the summary line that the bench
# prints last. A bench that stops early has no such line, so it fails here.
failures=0
unknowns=0
run() {
  bench=$1 level=$2
  log=$out/${bench}_$level.log
  if [ "$level" = rtl ]; then
    set -- -DUNIT_DELAY= $rtl
  else
    set -- -DUNIT_DELAY=#1 -DSEQ_GATE_LEVEL $netlist
  fi
  iverilog -g2012 -DFUNCTIONAL -o "$out/${bench}_$level.vvp" "$@" tests/rtl/$bench.sv \
      "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" > "$out/${bench}_$level.build.log" 2>&1 ||
    die "$bench ($level) does not compile, see $out/${bench}_$level.build.log"
  vvp -N "$out/${bench}_$level.vvp" > "$log" 2>&1
  rc=$?
  summary=$(tail -n 1 "$log")
  failed=$(echo "$summary" | sed -n 's/^\([0-9][0-9]*\) passed, \([0-9][0-9]*\) failed$/\2/p')
  passed=$(echo "$summary" | sed -n 's/^\([0-9][0-9]*\) passed, \([0-9][0-9]*\) failed$/\1/p')
  test -n "$failed" || die "$bench ($level) did not finish: last line '$summary' in $log"
  test "$passed" -gt 0 || die "$bench ($level) ran no check"
  # vvp -N exits 1 at the bench's $stop; with nothing failed, any other code is a crash.
  if [ "$rc" -ne 0 ] && [ "$failed" -eq 0 ]; then
    die "$bench ($level) exited with $rc and no failed check"
  fi
  grep '^FAIL' "$log" | head -n 5 >&2
  echo "$bench ($level): $summary"
  failures=$((failures + failed))
}

run tb_verda_seq rtl
run tb_verda_seq gl
run tb_verda_seq_reset rtl
run tb_verda_seq_reset gl

# Unknown outputs after reset, from the reset test's own count.
for level in rtl gl; do
  log=$out/tb_verda_seq_reset_$level.log
  n=$(sed -n 's/^reset unknowns: \([0-9][0-9]*\)$/\1/p' "$log")
  test "$(echo "$n" | wc -w)" -eq 1 || die "no single 'reset unknowns' line in $log"
  grep '^X/Z' "$log" | head -n 5 >&2
  unknowns=$((unknowns + n))
done

echo "failures = $failures"
echo "reset_unknowns = $unknowns"
