#!/usr/bin/env bash
# decoder_tb: compile the testbench with the decoder in Icarus and print its three figures
set -euo pipefail
cd "$(dirname "$0")/.."

out="${SIGNOFF_DIR:-build/verif}"
mkdir -p "$out"
rm -f "$out/decoder_tb.vvp" "$out/decoder_tb.log"

iverilog -g2012 -Wall -Wno-timescale -o "$out/decoder_tb.vvp" verif/decoder_tb.sv rtl/decoder.sv
vvp -n "$out/decoder_tb.vvp" >"$out/decoder_tb.log" 2>&1 || {
  cat "$out/decoder_tb.log" >&2
  echo "decoder_tb: vvp failed" >&2
  exit 1
}

# Each figure must appear exactly once, as a whole number, or the run fails.
figures=()
for name in failures checks reset_unknown; do
  lines=$(grep -cE "^$name = [0-9]+$" "$out/decoder_tb.log" || true)
  if [ "$lines" != 1 ]; then
    cat "$out/decoder_tb.log" >&2
    echo "decoder_tb: no single '$name' line in the log" >&2
    exit 1
  fi
  figures+=("$(grep -E "^$name = [0-9]+$" "$out/decoder_tb.log")")
done

grep -v -E '^(failures|checks|reset_unknown) = ' "$out/decoder_tb.log" || true
printf '%s\n' "${figures[@]}"
