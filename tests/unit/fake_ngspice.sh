#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# fake_ngspice.sh -- stands in for ngspice in the pool and search tests
# ---------------------------------------------------------------------------
# The deck's title line says how to answer: "ok", "silent", "crash" or
# "fallback" (an operating point from ngspice's transient fallback); for a
# setup trial, a flip-flop that stores from 0.3 ns of setup on, with a
# clock-to-Q pushed out by 20 % below 0.4 ns; for a pulse trial, a latch whose
# passed node sBL settles as 0.5 + 0.3 (1 - pulse / 2.5 ns) of the supply,
# with its output right from 0.2 ns on. A cell named ixw_case_garbled prints
# a garbled node level.
title=$(head -n 1 "$2")
setting=$(echo "$title" | sed 's/.*trial at \([-0-9.e]*\) ns.*/\1/')
stored=$(echo "$title" | sed -n 's/.*storing \([01]\).*/\1/p')
case "$title" in
    *"setup trial at "*)
        awk -v s="$setting" 'BEGIN {
            if (s >= 0.4) { print "delay = 5e-10"; print "stored = 1" }
            else if (s >= 0.3) { print "delay = 6e-10"; print "stored = 1" }
            else print "stored = 0"
        }' ;;
    *ixw_case_garbled*"high trial at "*)
        echo "delay = 5e-10"; echo "stored = $stored"; echo "node_sb = $stored"; echo "node_sbl = 0.5.1" ;;
    *"high trial at "*)
        awk -v s="$setting" -v d="$stored" 'BEGIN {
            print "stored = " (s >= 0.2 ? d : 1 - d)
            print "delay = 5e-10"
            print "node_sb = " (s >= 0.2 ? d : 1 - d)
            printf "node_sbl = %.9f\n", 0.5 + 0.3 * (1 - s / 2.5)
        }' ;;
    *"low trial at "*)
        awk -v s="$setting" -v d="$stored" 'BEGIN {
            print "stored = " (s >= 0.2 ? d : 1 - d)
            print "delay = 5e-10"
            print "node_ma = " (s >= 0.2 ? d : 1 - d)
            print "node_mb = " (s >= 0.2 ? 1 - d : d)
        }' ;;
    *fallback*) echo "Note: Transient op started"; echo "leakage_w = -6.5e-06" ;;
    *ok*)     echo "delay_rise          =  2.5e-10 targ=1e-9 trig=7.5e-10"; echo "leakage_w = 3.2e-12" ;;
    *silent*) echo "delay_rise failed" ;;
    *crash*)  echo "Error: fatal"; exit 1 ;;
esac
