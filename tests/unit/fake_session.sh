#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# fake_session.sh -- stands in for ngspice -p in the session tests
# ---------------------------------------------------------------------------
# Answers the measures of each step from closed forms. A setup trial stores
# from 0.3 ns on, with clock-to-Q 0.5 ns (1 + 0.1 exp((0.4 - setup) / 0.03)),
# so its limit at 10 % push-out is 0.4 ns. A pulse trial leaves the passed
# node sBL at 0.5 + 0.3 (1 - pulse / 2.5 ns) of the supply, with the output
# right from 0.2 ns on. Clock and arc rows get fixed figures. The cell in
# the circuit's title picks a failure: ixw_case_garbled prints a garbled
# level, ixw_case_silent leaves out the final level of its third step, and
# ixw_case_dies ends during its third step.
title=$(head -n 1 "$2")
echo "Note: No compatibility mode selected!"
echo "Circuit: $title"
vdd=3.3
stored=$(echo "$title" | sed -n 's/.*storing \([01]\).*/\1/p')
kind=""
setting=0
wanted=()
step=0
while IFS= read -r line; do
    case "$line" in
        "echo @@ixw-step "*)
            step=$((step + 1))
            if [[ "$title" == *ixw_case_dies* && $step -eq 3 ]]; then exit 3; fi
            for name in "${wanted[@]}"; do
                if [[ "$title" == *ixw_case_silent* && $step -eq 3 && "$name" == final* ]]; then
                    echo " meas tran $name failed!"
                    continue
                fi
                awk -v name="$name" -v kind="$kind" -v s="$setting" -v d="$stored" -v v="$vdd" -v title="$title" 'BEGIN {
                    if (kind == "setup") {
                        ok = s >= 0.3
                        if (name == "delay") { if (ok) printf "delay = %.9e\n", 0.5e-9 * (1 + 0.1 * exp((0.4 - s) / 0.03)); }
                        else if (name ~ /^final/) printf "%s = %.6f\n", name, (ok ? d : 1 - d) * v
                    } else if (kind == "high" || kind == "low") {
                        ok = s >= 0.2
                        if (name == "delay") printf "delay = 5e-10\n"
                        else if (name ~ /^final/) printf "%s = %.6f\n", name, (ok ? d : 1 - d) * v
                        else if (name == "level_sb") printf "level_sb = %.6f\n", (ok ? d : 1 - d) * v
                        else if (name == "level_sbl") {
                            if (title ~ /ixw_case_garbled/) print "level_sbl = 0.5.1"
                            else printf "level_sbl = %.9f\n", (0.5 + 0.3 * (1 - s / 2.5)) * v
                        }
                    } else if (name ~ /^delay|^slew/) printf "%s = 2.5e-10 targ=1e-9 trig=7.5e-10\n", name
                    else if (name ~ /^charge/) printf "%s = -1e-14\n", name
                }'
            done
            wanted=()
            echo "@@ixw-step $step" ;;
        "echo "*" trial at "*)
            kind=$(echo "$line" | awk '{print $2}')
            setting=$(echo "$line" | awk '{print $5}') ;;
        "meas tran "*)
            wanted+=("$(echo "$line" | awk '{print $3}')") ;;
        quit) exit 0 ;;
    esac
done
