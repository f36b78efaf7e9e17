#!/usr/bin/env bash
# known-answer tests of benches/glitch.awk on synthetic runs (tests/cases/glitch/synthetic.awk)
set -uo pipefail
source "$(dirname "$0")/deck_test_common.sh" test_glitch_meas "${1:-benches/glitch.awk}"
generator=$(realpath "$(dirname "$0")/../cases/glitch/synthetic.awk")

# The deck's sequence has 14 moves: 6-0, 0-1 ... 5-6, 6-5 ... 1-0, 0-6.
zeros="0 0 0 0 0 0 0 0 0 0 0 0 0 0"
extras="3 -7 0.5 12 -2 4 9 -11 6 1 -3 8 2 -5"
ntails="25 -3 4 6 -8 10 12 -30 5 -2 3 1 -4 40"
ptails="-12 2 -3 5 7 -9 11 13 -6 4 -2 1 3 -15"

# run NAME [-v option=value ...] -- LEVEL_OPTIONS...: a schedule and one trace a level
# Each level's options are one quoted word of -v settings.
header() {
  printf 'period 1e-08\nmove_phase 5e-09\ncz 2.5e-11\ncp 1e-12\n' > "$work/$1"
}
level() {
  local schedule=$1 number=$2 trace=$3
  shift 3
  awk -f "$generator" -v level="$number" -v schedule="$work/$schedule" "$@" > "$work/$trace"
}
measure() {
  local name=$1
  shift
  (cd "$work" && awk -f "$piece" "$@" > "$name.log" 2>&1)
}

# no glitch: a drift of 1.5 fC a period and a residue that relaxes with the new state's time
# constant after each move (4.3 mV at 6 to 0, 2.7 mV of excursion against the old trajectory)
header quiet.txt
for number in 1 2 3; do
  level quiet.txt $number quiet$number.txt -v glitches="$zeros" -v extras="$extras" -v ntails="$ntails" -v ptails="$ptails" -v drift=1.5
done
measure quiet quiet.txt quiet1.txt quiet2.txt quiet3.txt
check "quiet runs" $?
near quiet peak_mv 0 0.02
near quiet untrimmed 0 0
near quiet glitch_mv_160 0 0.02
near quiet glitch_mv_206 0 0.02
near quiet drift_fc_level2_state6 1.5 0.02
near quiet drift_fc_level3_state0 1.5 0.02
near quiet qfirst_fc_160 3 0.05
near quiet qfirst_fc_201 -7 0.05
near quiet qfirst_fc_365 -11 0.05
near quiet qfirst_fc_306 -5 0.05
near quiet ntail_mv_160 25 0.05
near quiet ntail_mv_206 40 0.05
near quiet ptail_mv_265 13 0.05
near quiet ntail_mv 40 0.05
near quiet ptail_mv 15 0.05

# glitches of known size and sign, worst at the middle level and negative, larger ones before
# and after it in time
header levels.txt
level levels.txt 1 low.txt -v glitches="1.5 -0.8 2.2 0.3 0 0 0 0 0 0 0 0 0 -1.1" -v drift=0.4
level levels.txt 2 middle.txt -v glitches="0.4 -1.0 3.9 0.2 0.1 -4.7 0.3 0 0 2.5 0 0 0 1.0" -v drift=-0.6
level levels.txt 3 high.txt -v glitches="-2.0 1.0 0.6 0 0 0 0 0 0 0 0 0 0 0.9"
measure middle_worst levels.txt low.txt middle.txt high.txt
near middle_worst peak_mv 4.7 0.02
near middle_worst peak_signed_mv -4.7 0.02
near middle_worst peak_case 245 0
near middle_worst peak_mv_level1 2.2 0.02
near middle_worst peak_mv_level3 2.0 0.02
near middle_worst glitch_mv_112 2.2 0.02
near middle_worst glitch_mv_360 -2.0 0.02
near middle_worst glitch_mv_106 -1.1 0.02

# the same runs in the other order of levels, so that the worst comes last
measure last_worst levels.txt high.txt low.txt middle.txt
near last_worst peak_mv 4.7 0.02
near last_worst peak_case 345 0
near last_worst peak_mv_level2 2.2 0.02

# the worst move first in its level, and last in it
header order.txt
level order.txt 1 early.txt -v glitches="3.1 -0.2 1.0 0 0 0 0 0 0 0 0 0 0 0.5"
level order.txt 2 late.txt -v glitches="0.3 0.5 0 0 0 0 0 0 0 0 0 0 0 -2.9"
level order.txt 3 other.txt -v glitches="$zeros"
measure early_worst order.txt early.txt late.txt other.txt
near early_worst peak_mv 3.1 0.02
near early_worst peak_signed_mv 3.1 0.02
near early_worst peak_case 160 0
near early_worst peak_mv_level2 2.9 0.02
measure late_worst order.txt late.txt other.txt early.txt
near late_worst peak_mv 3.1 0.02
near late_worst peak_case 360 0
near late_worst glitch_mv_106 -2.9 0.02

# new states whose first two pulses lead by 400 ps, so the window must close before them
header lead.txt
level lead.txt 1 lead1.txt -v glitches="$zeros" -v offset_error=400
level lead.txt 2 lead2.txt -v glitches="0 0 0 0 0 0 0 0 0 0 0 0 0 1.3" -v offset_error=-400 -v extras="$extras"
level lead.txt 3 lead3.txt -v glitches="$zeros" -v offset_error=400
measure lead lead.txt lead1.txt lead2.txt lead3.txt
near lead peak_mv 1.3 0.02
near lead peak_case 206 0
near lead qfirst_fc_201 -7 0.05

# state 0 with no time constant at the middle level: the one-step there takes state 0's time
# constant from the other two levels and reads no glitch
header borrowed.txt
level borrowed.txt 1 borrowed1.txt -v glitches="$zeros"
level borrowed.txt 2 borrowed2.txt -v glitches="$zeros" -v small_state=0
level borrowed.txt 3 borrowed3.txt -v glitches="$zeros"
measure borrowed borrowed.txt borrowed1.txt borrowed2.txt borrowed3.txt
near borrowed glitch_mv_260 0 0.02
near borrowed peak_mv 0 0.02

# with none at any level the one-step is not corrected and reads the residue's slower decay,
# 4.46 mV times cz / (cz + cp) times exp(-t / 24 ns) - exp(-t / 3 ns) at the window's end
# (t = 4.897 ns), 2.66 mV
header unborrowed.txt
for number in 1 2 3; do
  level unborrowed.txt $number unborrowed$number.txt -v glitches="$zeros" -v small_state=0
done
measure unborrowed unborrowed.txt unborrowed1.txt unborrowed2.txt unborrowed3.txt
near unborrowed glitch_mv_160 2.66 0.03
near unborrowed glitch_mv_260 2.66 0.03

# the array switching 0.3 ns after each move: the residue keeps its old time constant until
# then, which the measure must follow to read no glitch
header late.txt
for number in 1 2 3; do
  level late.txt $number late$number.txt -v glitches="$zeros" -v switch_delay=0.3
done
measure late late.txt late1.txt late2.txt late3.txt
near late glitch_mv_160 0 0.02
near late peak_mv 0 0.02

# inputs that must fail
measure missing_trace quiet.txt quiet1.txt quiet2.txt
check "missing trace fails" $((! $?))
measure absent_file quiet.txt quiet1.txt quiet2.txt absent.txt
check "absent file fails" $((! $?))
head -n 13000 "$work/quiet3.txt" > "$work/short.txt"
measure short_trace quiet.txt quiet1.txt quiet2.txt short.txt
check "short trace fails" $((! $?))
sed '200s/.*/2.0e-09 0.6 garbage 0.5 0.7/' "$work/quiet1.txt" > "$work/garbled.txt"
measure garbled quiet.txt garbled.txt quiet2.txt quiet3.txt
check "garbled trace line fails" $((! $?))
sed '300s/ [^ ]*$//' "$work/quiet1.txt" > "$work/column.txt"
measure column quiet.txt column.txt quiet2.txt quiet3.txt
check "missing column fails" $((! $?))
sed '300d' "$work/quiet1.txt" | awk 'NR == 400 { print prev } { prev = $0; print }' > "$work/backwards.txt"
measure backwards quiet.txt backwards.txt quiet2.txt quiet3.txt
check "time going back fails" $((! $?))
grep -v period "$work/quiet.txt" > "$work/no_period.txt"
measure no_period no_period.txt quiet1.txt quiet2.txt quiet3.txt
check "schedule without period fails" $((! $?))
sed '0,/^move 2 /s/^move 2 \([^ ]*\) \([0-6]\) \([0-6]\)$/move 2 \1 \2 \2/' "$work/quiet.txt" > "$work/same_state.txt"
measure same_state same_state.txt quiet1.txt quiet2.txt quiet3.txt
check "move to the same state fails" $((! $?))
awk '!/^switch 2 / || done++' "$work/quiet.txt" > "$work/no_switch.txt"
measure no_switch no_switch.txt quiet1.txt quiet2.txt quiet3.txt
check "move without a switch time fails" $((! $?))
awk '/^switch 2 / && !done++ { print; print } !/^switch 2 / || done > 1' "$work/quiet.txt" > "$work/two_switches.txt"
measure two_switches two_switches.txt quiet1.txt quiet2.txt quiet3.txt
check "second switch time for a move fails" $((! $?))
awk '/^switch 3 / && !done++ { $3 = "6e-09" } { print }' "$work/quiet.txt" > "$work/switch_late.txt"
measure switch_late switch_late.txt quiet1.txt quiet2.txt quiet3.txt
check "switch time after the window fails" $((! $?))
awk '/^switch 1 / && !done++ { $3 = "-1e-10" } { print }' "$work/quiet.txt" > "$work/switch_early.txt"
measure switch_early switch_early.txt quiet1.txt quiet2.txt quiet3.txt
check "switch time before its move fails" $((! $?))

# states the deck left untrimmed or unsettled: counted up to 10 fC and 1 mV, failed beyond
header loose.txt
level loose.txt 1 loose1.txt -v glitches="$zeros"
level loose.txt 2 loose2.txt -v glitches="$zeros" -v drift=2.4
level loose.txt 3 loose3.txt -v glitches="$zeros" -v kick=0.8 -v kick_move=5
measure loose loose.txt loose1.txt loose2.txt loose3.txt
near loose untrimmed 15 0
near loose drift_fc_level2_state4 2.4 0.02
header drift.txt
level drift.txt 1 drift1.txt -v glitches="$zeros"
level drift.txt 2 drift2.txt -v glitches="$zeros" -v drift=12
level drift.txt 3 drift3.txt -v glitches="$zeros"
measure drift drift.txt drift1.txt drift2.txt drift3.txt
check "drift over 10 fC fails" $((! $?))
header kick.txt
level kick.txt 1 kick1.txt -v glitches="$zeros"
level kick.txt 2 kick2.txt -v glitches="$zeros" -v kick=3 -v kick_move=5
level kick.txt 3 kick3.txt -v glitches="$zeros"
measure kick kick.txt kick1.txt kick2.txt kick3.txt
check "unsettled state fails" $((! $?))
awk '{ line[NR] = $0 } /^move 3 / && !found { found = NR }
  END { split(line[found - 1], f, " "); line[found - 1] = f[1] " " f[2] " " f[3] " " f[4] " " f[5] + 1e-12
        for (i = 1; i <= NR; i++) print line[i] }' "$work/quiet.txt" > "$work/offset_change.txt"
measure offset_change offset_change.txt quiet1.txt quiet2.txt quiet3.txt
check "offset changed before a move fails" $((! $?))
for name in missing_trace short_trace garbled column backwards no_period same_state no_switch two_switches switch_late switch_early drift kick offset_change; do
  grep -q "peak_mv =" "$work/$name.log" && check "$name printed a figure" 1
done

echo "test_glitch_meas: $passed passed, $failed failed"
[ "$failed" = 0 ]
