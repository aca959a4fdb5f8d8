#!/bin/bash
# crossings: each block's shortest bench at the crossings that the specification's ranges allow
# tools/crossings.sh table prints the table from the runs already made
# RUNS: the folder of the run copies (default: runs/ beside the project); JOBS: runs at a time;
# ONLY: these crossings' runs alone (ONLY="sfcl sfch")
set -u
ROOT=$(cd "$(dirname "$0")/.." && pwd)
RUNS=${RUNS:-$(dirname "$ROOT")/runs}
JOBS=${JOBS:-3}
ONLY=${ONLY:-}

# bench, configuration at the specification's corners (mim: the kit's MIM, at the MIM crossings only)
BENCHES="col_rw13:signoff/dilstacksram.toml slice:signoff/dss_slice.toml lsh_up:signoff/dilstacksram.toml
lsh_down:signoff/dilstacksram.toml core_cells:signoff/dilstacksram.toml mim:-"

# crossing, corner, configuration (- for the bench's own), settings (signoff sim --at), heading;
# the MIM crossings' corners (res and cap low or high) are in the design-time benches/crossings.toml
CROSSINGS="ss85|ss|-|temp=85|ss, 85 C
ffm40|ff|-|temp=-40|ff, -40 C
ff3135|ff|-|vdd=3.135 temp=85|ff, 3.135 V, 85 C
sfcl|sf_cl|benches/crossings.toml||sf, MIM low
sfch|sf_ch|benches/crossings.toml||sf, MIM high
fscl|fs_cl|benches/crossings.toml||fs, MIM low
fsch|fs_ch|benches/crossings.toml||fs, MIM high"

run_one() {
	local bench=$1 config=$2 name=$3 corner=$4 at=$5 dir a args=()
	dir=$RUNS/xc_${bench}_$name
	rsync -a --delete --exclude .git --exclude build/signoff "$ROOT/" "$dir/"
	for a in $at; do args+=(--at "$a"); done
	(cd "$dir" && signoff sim "$config" "$bench" --corner "$corner" --samples 0 -j 1 \
		"${args[@]}" --out build/signoff/xc >xc.log 2>&1; echo $? >xc.rc)
}

# figure NAME from a run's log: the last value printed under it
fig() {
	awk -v n="$2" '$1 == n && $2 == "=" { v = $3 } END { if (v != "") print v }' "$1"
}

# a number to D decimals with its unit, or "no figure" where the run printed none
num() {
	[ -n "$2" ] && printf "%.${1}f %s" "$2" "$3" || echo "no figure"
}

worst() {
	local log=$1 n v m=""
	shift
	for n in "$@"; do
		v=$(fig "$log" "$n")
		[ -n "$v" ] && m=$(awk -v a="$v" -v b="$m" 'BEGIN { print (b == "" || a + 0 > b + 0) ? a + 0 : b }')
	done
	echo "$m"
}

cell() {
	local bench=$1 name=$2 dir log e d t n o
	dir=$RUNS/xc_${bench}_$name
	log=$(ls "$dir"/build/signoff/xc/spec/"$bench"/*/run.log 2>/dev/null | head -1)
	if [ -z "$log" ]; then echo "no run"; return; fi
	if [ "$(cat "$dir/xc.rc" 2>/dev/null)" != 0 ]; then echo "**run failed** (signoff sim exit $(cat "$dir/xc.rc" 2>/dev/null))"; return; fi
	if [ "$bench" = mim ]; then
		e=$(fig "$log" c_mim_ff)
		[ -z "$e" ] && { echo "no figure"; return; }
		num 1 "$e" fF; echo
		return
	fi
	if [ "$bench" = slice ]; then
		e=$(fig "$log" bit_errors)
		[ -z "$e" ] && { echo "no figure"; return; }
		[ "$e" = 0 ] && echo "bit_errors $e, slice_rw met" || echo "bit_errors $e, slice_rw **missed**"
		return
	fi
	e=$(fig "$log" errors)
	[ -z "$e" ] && { echo "no figure"; return; }
	e=$(printf '%.0f' "$e")
	n=$(fig "$log" nchk)
	[ -n "$n" ] && o="errors $e of $(printf '%.0f' "$n")" || o="errors $e"
	case $bench in
	col_rw13)
		d=$(fig "$log" disturb)
		[ -z "$d" ] && { echo "no figure disturb"; return; }
		d=$(printf '%.0f' "$d")
		t="errors $e, disturb $d, t_sa $(num 3 "$(fig "$log" t_sa_ns)" ns)"
		e=$((e + d)) ;;
	lsh_up)
		t="$o, slowest edge $(num 3 "$(worst "$log" tr_top_ns tf_top_ns tr_flr_ns tf_flr_ns \
			tr_bot_ns tf_bot_ns tr_hi_ns tf_hi_ns)" ns)" ;;
	lsh_down)
		t="$o, slowest edge $(num 3 "$(worst "$log" tf_top_ns tr_top_ns tf_flr_ns tr_flr_ns)" ns)" ;;
	core_cells)
		t="$o, clock to q $(num 3 "$(worst "$log" clk_to_q_rise_ns clk_to_q_fall_ns)" ns)" ;;
	esac
	[ "$e" = 0 ] && echo "$t" || echo "$t, **fails**"
}

table() {
	local b bench head sep line c name corner config at title
	head="| bench |"; sep="|---|"
	while IFS='|' read -r name corner config at title; do head="$head $title |"; sep="$sep---|"; done <<<"$CROSSINGS"
	echo "$head"; echo "$sep"
	for b in $BENCHES; do
		bench=${b%%:*}; line="| $bench |"
		while IFS='|' read -r name corner config at title; do
			if [ "${b#*:}" = - ] && [ "$config" = - ]; then c="not run (the corner's own cap)"
			else c="$(cell "$bench" "$name") (xc_${bench}_$name)"; fi
			line="$line $c |"
		done <<<"$CROSSINGS"
		echo "$line"
	done
	echo
	echo "run folders: $RUNS/xc_BENCH_CROSSING (crossings: $(cut -d'|' -f1 <<<"$CROSSINGS" | paste -sd' '))"
}

if [ "${1:-}" != table ]; then
	mkdir -p "$RUNS"
	n=0
	for b in $BENCHES; do
		while IFS='|' read -r name corner config at title; do
			[ "$config" = - ] && config=${b#*:}
			[ "$config" = - ] && continue
			[ -n "$ONLY" ] && [[ " $ONLY " != *" $name "* ]] && continue
			if [ "$n" -ge "$JOBS" ]; then wait -n; n=$((n - 1)); fi
			echo "run: ${b%%:*} at $title (xc_${b%%:*}_$name)"
			run_one "${b%%:*}" "$config" "$name" "$corner" "$at" &
			n=$((n + 1))
		done <<<"$CROSSINGS"
	done
	wait
fi
# a miss, a failed run or a missing figure fails the command
out=$(table)
echo "$out"
! grep -qE '\*\*|no run|no figure' <<<"$out"
