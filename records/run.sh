#!/bin/sh
# JUJAR recovery records

set -u
config=records/records.toml
out=build/records
corners="ss_cold tt"
# case name and its deck parameters
cases="power_up:lead=0 elp_p300:lead=1,step_mv=300 elp_m300:lead=1,step_mv=-300 eln_p300:lead=2,step_mv=300 eln_m300:lead=2,step_mv=-300"

# one record: signoff sim into OUT/CORNER/CASE/signoff, then its record and logs beside it
record() {
  corner=$1
  name=${2%%:*}
  params=${2#*:}
  dir="$out/$corner/$name"
  mkdir -p "$dir"
  set -- signoff sim "$config" recovery --corner "$corner" --samples 0 -j 1 --out "$dir/signoff"
  for p in $(echo "$params" | tr ',' ' '); do
    set -- "$@" --at "$p"
  done
  echo "$*" > "$dir/command.txt"
  start=$(date +%s)
  "$@" > "$dir/signoff.log" 2>&1
  rc=$?
  echo "$rc $(( $(date +%s) - start ))" > "$dir/exit.txt"
  run=$(ls -d "$dir"/signoff/spec/recovery/*/ 2>/dev/null | head -n 1)
  for f in record.txt run.log post.log; do
    if [ -n "$run" ] && [ -f "$run/$f" ]; then
      cp "$run/$f" "$dir/$f"
    fi
  done
  echo "-- $corner $name: signoff sim exit $rc after $(( $(date +%s) - start )) s"
}

# a figure printed as "name = number" in a record's logs
figure() {
  sed -n "s/^$2 = \([^ ]*\)$/\1/p" "$1/run.log" "$1/post.log" 2>/dev/null | tail -n 1
}

rm -rf "$out"
mkdir -p "$out"
begin=$(date +%s)
total=$(( $(echo $corners | wc -w) * $(echo $cases | wc -w) ))
n=0
pending=""
# two records at a time
for corner in $corners; do
  for c in $cases; do
    n=$((n + 1))
    echo "== record $n of $total: $corner ${c%%:*}"
    record "$corner" "$c" &
    pending="$pending $!"
    if [ "$(echo $pending | wc -w)" -ge 2 ]; then
      wait $pending
      pending=""
    fi
  done
done
[ -z "$pending" ] || wait $pending
elapsed=$(( $(date +%s) - begin ))

failed=0
missing=0
{
  echo "== Recovery of out - vref: time from the event until the output stays within the band of its final value"
  echo "   (extracted OTA and reference, schematic for the rest; waveforms in $out/CORNER/CASE/record.txt)"
  echo
  echo "| corner | case | tau_slow (s) | record (s) | op out - vref (mV) | final (mV) | final - op (mV) | peak (mV) | scatter (mV) | settle 10 mV (s) | settle 1 mV (s) | run |"
  echo "|---|---|---|---|---|---|---|---|---|---|---|---|"
  for corner in $corners; do
    for c in $cases; do
      name=${c%%:*}
      dir="$out/$corner/$name"
      rc=$(cut -d ' ' -f 1 "$dir/exit.txt" 2>/dev/null)
      # a run failed when it left no measured record: no final value
      if [ -z "$(figure "$dir" final_mv)" ]; then
        status="failed (signoff sim exit ${rc:-none})"
        failed=$((failed + 1))
      elif [ "${rc:-1}" != "0" ]; then
        status="recorded, a figure not measured"
      else
        status="recorded"
      fi
      s10=$(figure "$dir" settle_10mv_s)
      s1=$(figure "$dir" settle_1mv_s)
      [ -n "$s10" ] || missing=$((missing + 1))
      [ -n "$s1" ] || missing=$((missing + 1))
      echo "| $corner | $name | $(figure "$dir" tau_slow_s) | $(figure "$dir" rec_s) | $(figure "$dir" vout_op_mv) | $(figure "$dir" final_mv) | $(figure "$dir" op_offset_mv) | $(figure "$dir" peak_mv) | $(figure "$dir" scatter_mv) | ${s10:-not measured} | ${s1:-not measured} | $status |"
    done
  done

  echo
  echo "== Why a run failed or a figure was not measured"
  found=0
  for corner in $corners; do
    for c in $cases; do
      name=${c%%:*}
      dir="$out/$corner/$name"
      reasons=$( { grep -h -E '^recovery: |^dead|^out of window|^not live|^startup' "$dir/run.log" "$dir/post.log" 2>/dev/null; \
        grep -h "^recovery $corner" "$dir/signoff.log" 2>/dev/null | grep -v -E ': [A-Za-z_][A-Za-z0-9_]*=' ; } | awk '!seen[$0]++')
      if [ -n "$reasons" ]; then
        echo "$corner $name:"
        echo "$reasons" | sed 's/^/  /'
        found=1
      fi
    done
  done
  [ "$found" -eq 1 ] || echo "none"

  echo
  echo "== $total records in $elapsed s on at most two cores: $failed runs failed, $missing figures not measured"
} > "$out/recovery.txt"
cat "$out/recovery.txt"

[ "$failed" -eq 0 ] && [ "$missing" -eq 0 ]
