#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# seq_sim.sh: wake_seq's Icarus benches, RTL alone and around the model
# -----------------------------------------------------------------------------
# Prints checks and failures summed over both benches (bench seq_sim of
# signoff/sram.toml); exits non-zero when a bench does not build, run or report.
set -euo pipefail

out=${SIGNOFF_DIR:-build/seq_sim}
mkdir -p "$out"

iverilog -g2012 -o "$out/wake_seq_tb.vvp" benches/wake_seq_tb.sv rtl/wake_seq.sv
iverilog -g2012 -o "$out/seq_sim_tb.vvp" benches/seq_sim_tb.sv model/sccs_sram16x16.sv rtl/wake_seq.sv

checks=0
failures=0
for bench in wake_seq_tb seq_sim_tb; do
  vvp -n "$out/$bench.vvp" >"$out/$bench.log"
  bench_checks=$(sed -n 's/^checks = \([0-9]\+\)$/\1/p' "$out/$bench.log")
  bench_failures=$(sed -n 's/^failures = \([0-9]\+\)$/\1/p' "$out/$bench.log")
  if [[ -z $bench_checks || -z $bench_failures ]]; then
    echo "$bench reported no checks or failures (see $out/$bench.log)" >&2
    exit 1
  fi
  grep '^FAIL' "$out/$bench.log" >&2 || true
  checks=$((checks + bench_checks))
  failures=$((failures + bench_failures))
done

echo "checks = $checks"
echo "failures = $failures"
