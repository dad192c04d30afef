#!/bin/sh
# JUJAR crossings run

set -u
config=crossings/crossings.toml
out=build/crossings
# shortest bench of jujar_ref, jujar_ota, jujar_buf, jujar_pr, then jujar_caps with the channel
benches="startup follower buffer pr ac"
# convergence trouble in a run's log
trouble='Transient op|did not converge|Timestep too small|singular matrix|iteration limit'

crossings=$(sed -n 's/^name = "\(.*\)"$/\1/p' "$config")
total=$(echo $crossings | wc -w)
if [ "$total" -eq 0 ]; then
  echo "crossings: no corner named in $config"
  exit 1
fi

rm -rf "$out"
mkdir -p "$out"
begin=$(date +%s)
n=0
nonzero=""
for c in $crossings; do
  n=$((n + 1))
  echo "== crossing $n of $total: $c"
  set -- signoff sim "$config" $benches --corner "$c" --samples 0 -j 2 --out "$out/$c"
  echo "$*"
  start=$(date +%s)
  "$@" > "$out/$c.log" 2>&1
  rc=$?
  cat "$out/$c.log"
  # every figure that each run printed, post scripts included
  grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' "$out/$c"/spec/*/"$c"/run.log "$out/$c"/spec/*/"$c"/post.log \
    > "$out/$c.figures.txt" 2>/dev/null
  echo "-- $c: signoff sim exit $rc after $(( $(date +%s) - start )) s"
  [ "$rc" -eq 0 ] || nonzero="$nonzero $c"
done
elapsed=$(( $(date +%s) - begin ))

# one table: each crossing's spec/table.md, the crossing first
{
  echo "| Crossing | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
  echo "|---|---|---|---|---|---|---|---|---|"
  for c in $crossings; do
    if [ -f "$out/$c/spec/table.md" ]; then
      tail -n +3 "$out/$c/spec/table.md" | sed "s/^| /| $c | /"
    else
      echo "| $c | no table: signoff sim stopped before its rows, see $out/$c.log | | | | | | | failed |"
    fi
  done
} > "$out/table.md"

{
  echo
  echo "== Crossings: every row that the benches feed, with its limit ($out/table.md)"
  cat "$out/table.md"

  echo
  echo "== Every run's figures, liveness first (signoff's line for each run; all figures in $out/CROSSING.figures.txt)"
  failed=0
  broken=""
  for c in $crossings; do
    deck=$(ls "$out/$c"/spec/*/"$c"/run.sp 2>/dev/null | head -n 1)
    if [ -n "$deck" ]; then
      echo "$c: $(head -n 1 "$deck" | sed 's/^\* run at //')"
    else
      echo "$c: no run was made"
    fi
    for b in $benches; do
      line=$(grep "^$b $c: " "$out/$c.log")
      echo "  ${line:-$b $c: signoff sim printed no line for this run}"
      # a run that gave figures: its line starts with the first of them
      if ! echo "$line" | grep -q -E "^$b $c: [A-Za-z_][A-Za-z0-9_]*="; then
        failed=$((failed + 1))
        broken="$broken
${line:-$b $c: no run, see $out/$c.log}"
        log="$out/$c/spec/$b/$c/run.log"
        if [ -f "$log" ]; then
          echo "    printed before it stopped:"
          grep -E '^[A-Za-z_][A-Za-z0-9_]* = |^[a-z][a-z ]*: ' "$log" | sed 's/^/      /'
        fi
      fi
    done
  done

  echo
  echo "== Failed runs, with signoff's reason"
  if [ "$failed" -gt 0 ]; then
    echo "$broken" | tail -n +2
  else
    echo "none"
  fi

  echo
  echo "== Rows with no value"
  grep -h '^row .*, not measured' "$out"/*.log || echo "none"

  echo
  echo "== Rows missed"
  grep -h '^row .*, missed' "$out"/*.log || echo "none"

  echo
  echo "== Convergence trouble: an op reached only by ngspice's transient fallback, a singular matrix, a point not converged"
  echo "   (a figure of such a run may come from an unsettled or dead state)"
  found=0
  for c in $crossings; do
    for b in $benches; do
      log="$out/$c/spec/$b/$c/run.log"
      if [ -f "$log" ] && grep -q -E "$trouble" "$log"; then
        echo "$b at $c: $(grep -E "$trouble" "$log" | awk '!seen[$0]++' | tr '\n' ';' | sed 's/;$//; s/;/; /g')"
        found=1
      fi
    done
  done
  [ "$found" -eq 1 ] || echo "none"

  echo
  runs=$(( total * $(echo $benches | wc -w) ))
  missed=$(cat "$out"/*.log | grep -c '^row .*, missed')
  empty=$(cat "$out"/*.log | grep -c '^row .*, not measured')
  echo "== $total crossings, $runs runs in $elapsed s: $failed failed, $empty rows got no value, $missed rows missed"
  if [ -n "$nonzero" ]; then
    echo "signoff sim exited non-zero (it did not run, a run failed or a row was missed) at:$nonzero"
  else
    echo "every run ran and every row was met"
  fi
} | tee "$out/summary.txt"

[ -z "$nonzero" ]
